v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
thr_dac.sch : sign-magnitude threshold current DAC
============================================================} -300 -1020 0 0 0.3 0.3 {}
C {iopin.sym} -300 -900 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -880 0 0 {name=p_vss lab=vss}
C {iopin.sym} -300 -860 0 0 {name=p_iref lab=iref}
C {ipin.sym} -300 -840 0 0 {name=p_inp lab=inp}
C {ipin.sym} -300 -820 0 0 {name=p_inn lab=inn}
C {ipin.sym} -300 -800 0 0 {name=p_sign lab=sign}
C {ipin.sym} -300 -780 0 0 {name=p_mag7 lab=mag7}
C {ipin.sym} -300 -760 0 0 {name=p_mag6 lab=mag6}
C {ipin.sym} -300 -740 0 0 {name=p_mag5 lab=mag5}
C {ipin.sym} -300 -720 0 0 {name=p_mag4 lab=mag4}
C {ipin.sym} -300 -700 0 0 {name=p_mag3 lab=mag3}
C {ipin.sym} -300 -680 0 0 {name=p_mag2 lab=mag2}
C {ipin.sym} -300 -660 0 0 {name=p_mag1 lab=mag1}
C {ipin.sym} -300 -640 0 0 {name=p_mag0 lab=mag0}
C {iopin.sym} -300 -620 0 0 {name=p_ioutp lab=ioutp}
C {iopin.sym} -300 -600 0 0 {name=p_ioutn lab=ioutn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.5 nf=1 mult=30 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=ref}
T {reference cascode, 30 units share iref} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=4 W=0.5 nf=1 mult=30 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=ref}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=vss}
T {long, in triode, sets the cascode source} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=M80 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -250 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 20 -280 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -220 0 1 {name=l12 lab=dump}
T {half of a summer input device, holds dump at the summer source level} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M81 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 20 -430 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 -370 0 1 {name=l16 lab=dump}
T {the other half, on the other input} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M10 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 320 -30 0 1 {name=l18 lab=cell0}
C {lab_pin.sym} 320 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l20 lab=mid0}
T {bit 0 cascode, 1 unit} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M20 L=4 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 320 70 0 1 {name=l22 lab=mid0}
C {lab_pin.sym} 320 100 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 130 0 1 {name=l24 lab=vss}
T {bit 0 mirror, 1 unit} 360 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l25 lab=mag0}
C {lab_pin.sym} 320 -180 0 1 {name=l26 lab=steer}
C {lab_pin.sym} 320 -150 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 -120 0 1 {name=l28 lab=cell0}
T {bit on, to the summer} 360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -250 0 0 {name=l29 lab=magb0}
C {lab_pin.sym} 320 -280 0 1 {name=l30 lab=dump}
C {lab_pin.sym} 320 -250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 320 -220 0 1 {name=l32 lab=cell0}
T {bit off, keeps the cell conducting} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l33 lab=mag0}
C {lab_pin.sym} 320 -430 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 320 -400 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 320 -370 0 1 {name=l36 lab=magb0}
T {bit inverter} 360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -320 0 0 {name=l37 lab=mag0}
C {lab_pin.sym} 320 -350 0 1 {name=l38 lab=magb0}
C {lab_pin.sym} 320 -320 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 320 -290 0 1 {name=l40 lab=vss}
T {bit inverter} 360 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M11 L=0.5 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l41 lab=iref}
C {lab_pin.sym} 620 -30 0 1 {name=l42 lab=cell1}
C {lab_pin.sym} 620 0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l44 lab=mid1}
T {bit 1 cascode, 2 units} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M21 L=4 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 620 70 0 1 {name=l46 lab=mid1}
C {lab_pin.sym} 620 100 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l48 lab=vss}
T {bit 1 mirror, 2 units} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l49 lab=mag1}
C {lab_pin.sym} 620 -180 0 1 {name=l50 lab=steer}
C {lab_pin.sym} 620 -150 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l52 lab=cell1}
T {bit on, to the summer} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -250 0 0 {name=l53 lab=magb1}
C {lab_pin.sym} 620 -280 0 1 {name=l54 lab=dump}
C {lab_pin.sym} 620 -250 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 -220 0 1 {name=l56 lab=cell1}
T {bit off, keeps the cell conducting} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l57 lab=mag1}
C {lab_pin.sym} 620 -430 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 620 -400 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=l60 lab=magb1}
T {bit inverter} 660 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -320 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -320 0 0 {name=l61 lab=mag1}
C {lab_pin.sym} 620 -350 0 1 {name=l62 lab=magb1}
C {lab_pin.sym} 620 -320 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 620 -290 0 1 {name=l64 lab=vss}
T {bit inverter} 660 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M12 L=0.5 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l65 lab=iref}
C {lab_pin.sym} 920 -30 0 1 {name=l66 lab=cell2}
C {lab_pin.sym} 920 0 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l68 lab=mid2}
T {bit 2 cascode, 4 units} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M22 L=4 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l69 lab=iref}
C {lab_pin.sym} 920 70 0 1 {name=l70 lab=mid2}
C {lab_pin.sym} 920 100 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l72 lab=vss}
T {bit 2 mirror, 4 units} 960 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -150 0 0 {name=l73 lab=mag2}
C {lab_pin.sym} 920 -180 0 1 {name=l74 lab=steer}
C {lab_pin.sym} 920 -150 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 920 -120 0 1 {name=l76 lab=cell2}
T {bit on, to the summer} 960 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -250 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -250 0 0 {name=l77 lab=magb2}
C {lab_pin.sym} 920 -280 0 1 {name=l78 lab=dump}
C {lab_pin.sym} 920 -250 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 -220 0 1 {name=l80 lab=cell2}
T {bit off, keeps the cell conducting} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l81 lab=mag2}
C {lab_pin.sym} 920 -430 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 920 -370 0 1 {name=l84 lab=magb2}
T {bit inverter} 960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -320 0 0 {name=l85 lab=mag2}
C {lab_pin.sym} 920 -350 0 1 {name=l86 lab=magb2}
C {lab_pin.sym} 920 -320 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 -290 0 1 {name=l88 lab=vss}
T {bit inverter} 960 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M13 L=0.5 W=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l89 lab=iref}
C {lab_pin.sym} 1220 -30 0 1 {name=l90 lab=cell3}
C {lab_pin.sym} 1220 0 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l92 lab=mid3}
T {bit 3 cascode, 8 units} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M23 L=4 W=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l93 lab=iref}
C {lab_pin.sym} 1220 70 0 1 {name=l94 lab=mid3}
C {lab_pin.sym} 1220 100 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l96 lab=vss}
T {bit 3 mirror, 8 units} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l97 lab=mag3}
C {lab_pin.sym} 1220 -180 0 1 {name=l98 lab=steer}
C {lab_pin.sym} 1220 -150 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1220 -120 0 1 {name=l100 lab=cell3}
T {bit on, to the summer} 1260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -250 0 0 {name=l101 lab=magb3}
C {lab_pin.sym} 1220 -280 0 1 {name=l102 lab=dump}
C {lab_pin.sym} 1220 -250 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1220 -220 0 1 {name=l104 lab=cell3}
T {bit off, keeps the cell conducting} 1260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l105 lab=mag3}
C {lab_pin.sym} 1220 -430 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1220 -400 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 -370 0 1 {name=l108 lab=magb3}
T {bit inverter} 1260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -320 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -320 0 0 {name=l109 lab=mag3}
C {lab_pin.sym} 1220 -350 0 1 {name=l110 lab=magb3}
C {lab_pin.sym} 1220 -320 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 -290 0 1 {name=l112 lab=vss}
T {bit inverter} 1260 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M14 L=0.5 W=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l113 lab=iref}
C {lab_pin.sym} 1520 -30 0 1 {name=l114 lab=cell4}
C {lab_pin.sym} 1520 0 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1520 30 0 1 {name=l116 lab=mid4}
T {bit 4 cascode, 16 units} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M24 L=4 W=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l117 lab=iref}
C {lab_pin.sym} 1520 70 0 1 {name=l118 lab=mid4}
C {lab_pin.sym} 1520 100 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1520 130 0 1 {name=l120 lab=vss}
T {bit 4 mirror, 16 units} 1560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 0 {name=l121 lab=mag4}
C {lab_pin.sym} 1520 -180 0 1 {name=l122 lab=steer}
C {lab_pin.sym} 1520 -150 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1520 -120 0 1 {name=l124 lab=cell4}
T {bit on, to the summer} 1560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -250 0 0 {name=l125 lab=magb4}
C {lab_pin.sym} 1520 -280 0 1 {name=l126 lab=dump}
C {lab_pin.sym} 1520 -250 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1520 -220 0 1 {name=l128 lab=cell4}
T {bit off, keeps the cell conducting} 1560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l129 lab=mag4}
C {lab_pin.sym} 1520 -430 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1520 -400 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1520 -370 0 1 {name=l132 lab=magb4}
T {bit inverter} 1560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -320 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -320 0 0 {name=l133 lab=mag4}
C {lab_pin.sym} 1520 -350 0 1 {name=l134 lab=magb4}
C {lab_pin.sym} 1520 -320 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1520 -290 0 1 {name=l136 lab=vss}
T {bit inverter} 1560 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M15 L=0.5 W=0.5 nf=1 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l137 lab=iref}
C {lab_pin.sym} 1820 -30 0 1 {name=l138 lab=cell5}
C {lab_pin.sym} 1820 0 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1820 30 0 1 {name=l140 lab=mid5}
T {bit 5 cascode, 32 units} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M25 L=4 W=0.5 nf=1 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l141 lab=iref}
C {lab_pin.sym} 1820 70 0 1 {name=l142 lab=mid5}
C {lab_pin.sym} 1820 100 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1820 130 0 1 {name=l144 lab=vss}
T {bit 5 mirror, 32 units} 1860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l145 lab=mag5}
C {lab_pin.sym} 1820 -180 0 1 {name=l146 lab=steer}
C {lab_pin.sym} 1820 -150 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1820 -120 0 1 {name=l148 lab=cell5}
T {bit on, to the summer} 1860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -250 0 0 {name=l149 lab=magb5}
C {lab_pin.sym} 1820 -280 0 1 {name=l150 lab=dump}
C {lab_pin.sym} 1820 -250 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1820 -220 0 1 {name=l152 lab=cell5}
T {bit off, keeps the cell conducting} 1860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l153 lab=mag5}
C {lab_pin.sym} 1820 -430 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 1820 -400 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1820 -370 0 1 {name=l156 lab=magb5}
T {bit inverter} 1860 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -320 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -320 0 0 {name=l157 lab=mag5}
C {lab_pin.sym} 1820 -350 0 1 {name=l158 lab=magb5}
C {lab_pin.sym} 1820 -320 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1820 -290 0 1 {name=l160 lab=vss}
T {bit inverter} 1860 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M16 L=0.5 W=0.5 nf=1 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l161 lab=iref}
C {lab_pin.sym} 2120 -30 0 1 {name=l162 lab=cell6}
C {lab_pin.sym} 2120 0 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2120 30 0 1 {name=l164 lab=mid6}
T {bit 6 cascode, 64 units} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M26 L=4 W=0.5 nf=1 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l165 lab=iref}
C {lab_pin.sym} 2120 70 0 1 {name=l166 lab=mid6}
C {lab_pin.sym} 2120 100 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2120 130 0 1 {name=l168 lab=vss}
T {bit 6 mirror, 64 units} 2160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=l169 lab=mag6}
C {lab_pin.sym} 2120 -180 0 1 {name=l170 lab=steer}
C {lab_pin.sym} 2120 -150 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2120 -120 0 1 {name=l172 lab=cell6}
T {bit on, to the summer} 2160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -250 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -250 0 0 {name=l173 lab=magb6}
C {lab_pin.sym} 2120 -280 0 1 {name=l174 lab=dump}
C {lab_pin.sym} 2120 -250 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2120 -220 0 1 {name=l176 lab=cell6}
T {bit off, keeps the cell conducting} 2160 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -400 0 0 {name=l177 lab=mag6}
C {lab_pin.sym} 2120 -430 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 2120 -400 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 2120 -370 0 1 {name=l180 lab=magb6}
T {bit inverter} 2160 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -320 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -320 0 0 {name=l181 lab=mag6}
C {lab_pin.sym} 2120 -350 0 1 {name=l182 lab=magb6}
C {lab_pin.sym} 2120 -320 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 2120 -290 0 1 {name=l184 lab=vss}
T {bit inverter} 2160 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M17 L=0.5 W=0.5 nf=1 mult=128 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l185 lab=iref}
C {lab_pin.sym} 2420 -30 0 1 {name=l186 lab=cell7}
C {lab_pin.sym} 2420 0 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2420 30 0 1 {name=l188 lab=mid7}
T {bit 7 cascode, 128 units} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M27 L=4 W=0.5 nf=1 mult=128 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l189 lab=iref}
C {lab_pin.sym} 2420 70 0 1 {name=l190 lab=mid7}
C {lab_pin.sym} 2420 100 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2420 130 0 1 {name=l192 lab=vss}
T {bit 7 mirror, 128 units} 2460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -150 0 0 {name=l193 lab=mag7}
C {lab_pin.sym} 2420 -180 0 1 {name=l194 lab=steer}
C {lab_pin.sym} 2420 -150 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 2420 -120 0 1 {name=l196 lab=cell7}
T {bit on, wider for the largest current} 2460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -250 0 0 {name=M57 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -250 0 0 {name=l197 lab=magb7}
C {lab_pin.sym} 2420 -280 0 1 {name=l198 lab=dump}
C {lab_pin.sym} 2420 -250 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 2420 -220 0 1 {name=l200 lab=cell7}
T {bit off, keeps the cell conducting} 2460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -400 0 0 {name=l201 lab=mag7}
C {lab_pin.sym} 2420 -430 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} 2420 -400 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2420 -370 0 1 {name=l204 lab=magb7}
T {bit inverter} 2460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -320 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -320 0 0 {name=l205 lab=mag7}
C {lab_pin.sym} 2420 -350 0 1 {name=l206 lab=magb7}
C {lab_pin.sym} 2420 -320 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2420 -290 0 1 {name=l208 lab=vss}
T {bit inverter} 2460 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -650 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -650 0 0 {name=l209 lab=sign_b}
C {lab_pin.sym} 320 -680 0 1 {name=l210 lab=ioutp}
C {lab_pin.sym} 320 -650 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 320 -620 0 1 {name=l212 lab=steer}
T {sign low raises the threshold} 360 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -650 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -650 0 0 {name=l213 lab=sign}
C {lab_pin.sym} 620 -680 0 1 {name=l214 lab=ioutn}
C {lab_pin.sym} 620 -650 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 620 -620 0 1 {name=l216 lab=steer}
T {sign high lowers the threshold} 660 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -700 0 0 {name=l217 lab=sign}
C {lab_pin.sym} 920 -730 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 920 -700 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 920 -670 0 1 {name=l220 lab=sign_b}
T {sign inverter} 960 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -600 0 0 {name=l221 lab=sign}
C {lab_pin.sym} 920 -630 0 1 {name=l222 lab=sign_b}
C {lab_pin.sym} 920 -600 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 920 -570 0 1 {name=l224 lab=vss}
T {sign inverter} 960 -610 0 0 0.2 0.2 {}
