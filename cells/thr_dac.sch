v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
thr_dac.sch : sign-magnitude threshold current DAC
============================================================} -300 -620 0 0 0.3 0.3 {}
C {iopin.sym} -300 -500 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -480 0 0 {name=p_vss lab=vss}
C {iopin.sym} -300 -460 0 0 {name=p_iref lab=iref}
C {ipin.sym} -300 -440 0 0 {name=p_sign lab=sign}
C {ipin.sym} -300 -420 0 0 {name=p_mag7 lab=mag7}
C {ipin.sym} -300 -400 0 0 {name=p_mag6 lab=mag6}
C {ipin.sym} -300 -380 0 0 {name=p_mag5 lab=mag5}
C {ipin.sym} -300 -360 0 0 {name=p_mag4 lab=mag4}
C {ipin.sym} -300 -340 0 0 {name=p_mag3 lab=mag3}
C {ipin.sym} -300 -320 0 0 {name=p_mag2 lab=mag2}
C {ipin.sym} -300 -300 0 0 {name=p_mag1 lab=mag1}
C {ipin.sym} -300 -280 0 0 {name=p_mag0 lab=mag0}
C {iopin.sym} -300 -260 0 0 {name=p_ioutp lab=ioutp}
C {iopin.sym} -300 -240 0 0 {name=p_ioutn lab=ioutn}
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
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M10 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=cell0}
C {lab_pin.sym} 320 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 320 30 0 1 {name=l12 lab=mid0}
T {bit 0 cascode, 1 unit} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M20 L=4 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 320 70 0 1 {name=l14 lab=mid0}
C {lab_pin.sym} 320 100 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 130 0 1 {name=l16 lab=vss}
T {bit 0 mirror, 1 unit} 360 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l17 lab=mag0}
C {lab_pin.sym} 320 -180 0 1 {name=l18 lab=steer}
C {lab_pin.sym} 320 -150 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 -120 0 1 {name=l20 lab=cell0}
T {bit switch, narrow to keep the summer source light} 360 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M11 L=0.5 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 620 -30 0 1 {name=l22 lab=cell1}
C {lab_pin.sym} 620 0 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l24 lab=mid1}
T {bit 1 cascode, 2 units} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M21 L=4 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l25 lab=iref}
C {lab_pin.sym} 620 70 0 1 {name=l26 lab=mid1}
C {lab_pin.sym} 620 100 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=l28 lab=vss}
T {bit 1 mirror, 2 units} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l29 lab=mag1}
C {lab_pin.sym} 620 -180 0 1 {name=l30 lab=steer}
C {lab_pin.sym} 620 -150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 620 -120 0 1 {name=l32 lab=cell1}
T {bit switch, narrow to keep the summer source light} 660 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M12 L=0.5 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l33 lab=iref}
C {lab_pin.sym} 920 -30 0 1 {name=l34 lab=cell2}
C {lab_pin.sym} 920 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 30 0 1 {name=l36 lab=mid2}
T {bit 2 cascode, 4 units} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M22 L=4 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 920 70 0 1 {name=l38 lab=mid2}
C {lab_pin.sym} 920 100 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 130 0 1 {name=l40 lab=vss}
T {bit 2 mirror, 4 units} 960 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -150 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -150 0 0 {name=l41 lab=mag2}
C {lab_pin.sym} 920 -180 0 1 {name=l42 lab=steer}
C {lab_pin.sym} 920 -150 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 -120 0 1 {name=l44 lab=cell2}
T {bit switch, narrow to keep the summer source light} 960 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M13 L=0.5 W=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 1220 -30 0 1 {name=l46 lab=cell3}
C {lab_pin.sym} 1220 0 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l48 lab=mid3}
T {bit 3 cascode, 8 units} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M23 L=4 W=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 1220 70 0 1 {name=l50 lab=mid3}
C {lab_pin.sym} 1220 100 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 130 0 1 {name=l52 lab=vss}
T {bit 3 mirror, 8 units} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l53 lab=mag3}
C {lab_pin.sym} 1220 -180 0 1 {name=l54 lab=steer}
C {lab_pin.sym} 1220 -150 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 -120 0 1 {name=l56 lab=cell3}
T {bit switch, narrow to keep the summer source light} 1260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M14 L=0.5 W=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l57 lab=iref}
C {lab_pin.sym} 1520 -30 0 1 {name=l58 lab=cell4}
C {lab_pin.sym} 1520 0 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1520 30 0 1 {name=l60 lab=mid4}
T {bit 4 cascode, 16 units} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M24 L=4 W=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l61 lab=iref}
C {lab_pin.sym} 1520 70 0 1 {name=l62 lab=mid4}
C {lab_pin.sym} 1520 100 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1520 130 0 1 {name=l64 lab=vss}
T {bit 4 mirror, 16 units} 1560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 0 {name=l65 lab=mag4}
C {lab_pin.sym} 1520 -180 0 1 {name=l66 lab=steer}
C {lab_pin.sym} 1520 -150 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1520 -120 0 1 {name=l68 lab=cell4}
T {bit switch, narrow to keep the summer source light} 1560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M15 L=0.5 W=0.5 nf=1 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l69 lab=iref}
C {lab_pin.sym} 1820 -30 0 1 {name=l70 lab=cell5}
C {lab_pin.sym} 1820 0 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1820 30 0 1 {name=l72 lab=mid5}
T {bit 5 cascode, 32 units} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M25 L=4 W=0.5 nf=1 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 100 0 0 {name=l73 lab=iref}
C {lab_pin.sym} 1820 70 0 1 {name=l74 lab=mid5}
C {lab_pin.sym} 1820 100 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 130 0 1 {name=l76 lab=vss}
T {bit 5 mirror, 32 units} 1860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l77 lab=mag5}
C {lab_pin.sym} 1820 -180 0 1 {name=l78 lab=steer}
C {lab_pin.sym} 1820 -150 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1820 -120 0 1 {name=l80 lab=cell5}
T {bit switch, narrow to keep the summer source light} 1860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M16 L=0.5 W=0.5 nf=1 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l81 lab=iref}
C {lab_pin.sym} 2120 -30 0 1 {name=l82 lab=cell6}
C {lab_pin.sym} 2120 0 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2120 30 0 1 {name=l84 lab=mid6}
T {bit 6 cascode, 64 units} 2160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M26 L=4 W=0.5 nf=1 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 100 0 0 {name=l85 lab=iref}
C {lab_pin.sym} 2120 70 0 1 {name=l86 lab=mid6}
C {lab_pin.sym} 2120 100 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2120 130 0 1 {name=l88 lab=vss}
T {bit 6 mirror, 64 units} 2160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -150 0 0 {name=l89 lab=mag6}
C {lab_pin.sym} 2120 -180 0 1 {name=l90 lab=steer}
C {lab_pin.sym} 2120 -150 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2120 -120 0 1 {name=l92 lab=cell6}
T {bit switch, narrow to keep the summer source light} 2160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M17 L=0.5 W=0.5 nf=1 mult=128 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l93 lab=iref}
C {lab_pin.sym} 2420 -30 0 1 {name=l94 lab=cell7}
C {lab_pin.sym} 2420 0 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2420 30 0 1 {name=l96 lab=mid7}
T {bit 7 cascode, 128 units} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M27 L=4 W=0.5 nf=1 mult=128 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 100 0 0 {name=l97 lab=iref}
C {lab_pin.sym} 2420 70 0 1 {name=l98 lab=mid7}
C {lab_pin.sym} 2420 100 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2420 130 0 1 {name=l100 lab=vss}
T {bit 7 mirror, 128 units} 2460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -150 0 0 {name=l101 lab=mag7}
C {lab_pin.sym} 2420 -180 0 1 {name=l102 lab=steer}
C {lab_pin.sym} 2420 -150 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2420 -120 0 1 {name=l104 lab=cell7}
T {bit switch, wider for the largest current} 2460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -350 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -350 0 0 {name=l105 lab=sign_b}
C {lab_pin.sym} 320 -380 0 1 {name=l106 lab=ioutp}
C {lab_pin.sym} 320 -350 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 320 -320 0 1 {name=l108 lab=steer}
T {sign low raises the threshold, narrow for low capacitance} 360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -350 0 0 {name=l109 lab=sign}
C {lab_pin.sym} 620 -380 0 1 {name=l110 lab=ioutn}
C {lab_pin.sym} 620 -350 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 620 -320 0 1 {name=l112 lab=steer}
T {sign high lowers the threshold} 660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l113 lab=sign}
C {lab_pin.sym} 920 -430 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 920 -400 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 920 -370 0 1 {name=l116 lab=sign_b}
T {sign inverter} 960 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l117 lab=sign}
C {lab_pin.sym} 920 -330 0 1 {name=l118 lab=sign_b}
C {lab_pin.sym} 920 -300 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 920 -270 0 1 {name=l120 lab=vss}
T {sign inverter} 960 -310 0 0 0.2 0.2 {}
