v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
thr_dac.sch : sign-magnitude threshold current DAC
============================================================} -1200 -760 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -640 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1200 -620 0 0 {name=p_vss lab=vss}
C {iopin.sym} -1200 -600 0 0 {name=p_iref lab=iref}
C {ipin.sym} -1200 -580 0 0 {name=p_inp lab=inp}
C {ipin.sym} -1200 -560 0 0 {name=p_inn lab=inn}
C {ipin.sym} -1200 -540 0 0 {name=p_sign lab=sign}
C {ipin.sym} -1200 -520 0 0 {name=p_mag7 lab=mag7}
C {ipin.sym} -1200 -500 0 0 {name=p_mag6 lab=mag6}
C {ipin.sym} -1200 -480 0 0 {name=p_mag5 lab=mag5}
C {ipin.sym} -1200 -460 0 0 {name=p_mag4 lab=mag4}
C {ipin.sym} -1200 -440 0 0 {name=p_mag3 lab=mag3}
C {ipin.sym} -1200 -420 0 0 {name=p_mag2 lab=mag2}
C {ipin.sym} -1200 -400 0 0 {name=p_mag1 lab=mag1}
C {ipin.sym} -1200 -380 0 0 {name=p_mag0 lab=mag0}
C {iopin.sym} -1200 -360 0 0 {name=p_ioutp lab=ioutp}
C {iopin.sym} -1200 -340 0 0 {name=p_ioutn lab=ioutn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 0 0 0 {name=M80 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 0 0 0 {name=M81 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {half of a summer input device, holds dump at the summer source level} -940 -110 0 0 0.2 0.2 {}
T {the other half, on the other input} -450 -10 0 0 0.2 0.2 {}
N -880 -30 -880 -60 {}
C {lab_pin.sym} -880 -60 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -880 0 0 1 {name=l2 lab=vss}
N -580 -30 -580 -60 {}
C {lab_pin.sym} -580 -60 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -580 0 0 1 {name=l4 lab=vss}
N -920 0 -960 0 {}
C {lab_pin.sym} -960 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} -620 0 0 0 {name=l6 lab=inn}
N -880 30 -880 60 {}
N -880 60 -730 60 {}
N -730 60 -580 60 {}
N -580 60 -580 30 {}
N -730 60 -730 90 {}
C {lab_pin.sym} -730 90 0 1 {name=l7 lab=dump}
C {sky130_fd_pr/nfet_01v8.sym} -500 160 0 0 {name=M1 L=0.5 W=0.5 nf=1 mult=30 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 280 0 0 {name=M2 L=4 W=0.5 nf=1 mult=30 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reference cascode, 30 units share iref} -350 150 0 0 0.2 0.2 {}
T {long, in triode, sets the cascode source} -350 270 0 0 0.2 0.2 {}
N -480 130 -480 100 {}
N -520 160 -520 100 {}
N -520 100 -480 100 {}
N -480 100 -480 40 {}
C {lab_pin.sym} -480 40 0 0 {name=l8 lab=iref}
N -520 160 -520 280 {}
N -520 280 -520 400 {}
N -480 190 -480 250 {}
N -480 310 -480 330 {}
C {lab_pin.sym} -480 330 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -480 160 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -480 280 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M70 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit inverter} 150 -70 0 0 0.2 0.2 {}
T {bit inverter} 150 50 0 0 0.2 0.2 {}
N -20 -60 -20 0 {}
N -20 0 -20 60 {}
N -20 0 -60 0 {}
C {lab_pin.sym} -60 0 0 0 {name=l12 lab=mag0}
N 20 -30 20 0 {}
N 20 0 20 30 {}
N 20 -90 20 -110 {}
C {lab_pin.sym} 20 -110 0 1 {name=l13 lab=vdd}
N 20 90 20 110 {}
C {lab_pin.sym} 20 110 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 -60 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 60 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit off, keeps the cell conducting} 330 -60 0 0 0.2 0.2 {}
T {bit on, to the summer} 630 -60 0 0 0.2 0.2 {}
N 20 0 280 0 {}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=mag0}
N 320 -30 320 -80 {}
C {lab_pin.sym} 320 -80 0 0 {name=l18 lab=dump}
N 620 -30 620 -260 {}
C {lab_pin.sym} 320 0 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l20 lab=vss}
N 320 30 320 60 {}
N 320 60 470 60 {}
N 470 60 620 60 {}
N 620 60 620 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 160 0 0 {name=M10 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 280 0 0 {name=M20 L=4 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 0 cascode, 1 unit} 600 150 0 0 0.2 0.2 {}
T {bit 0 mirror, 1 unit} 600 270 0 0 0.2 0.2 {}
N 470 60 470 130 {}
N 470 190 470 250 {}
N 430 160 430 280 {}
N 430 280 430 400 {}
N 470 310 470 330 {}
C {lab_pin.sym} 470 330 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 470 160 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 470 280 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit inverter} 1050 -70 0 0 0.2 0.2 {}
T {bit inverter} 1050 50 0 0 0.2 0.2 {}
N 880 -60 880 0 {}
N 880 0 880 60 {}
N 880 0 840 0 {}
C {lab_pin.sym} 840 0 0 0 {name=l24 lab=mag1}
N 920 -30 920 0 {}
N 920 0 920 30 {}
N 920 -90 920 -110 {}
C {lab_pin.sym} 920 -110 0 1 {name=l25 lab=vdd}
N 920 90 920 110 {}
C {lab_pin.sym} 920 110 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 920 -60 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 60 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit off, keeps the cell conducting} 1230 -60 0 0 0.2 0.2 {}
T {bit on, to the summer} 1530 -60 0 0 0.2 0.2 {}
N 920 0 1180 0 {}
C {lab_pin.sym} 1480 0 0 0 {name=l29 lab=mag1}
N 1220 -30 1220 -80 {}
C {lab_pin.sym} 1220 -80 0 0 {name=l30 lab=dump}
N 1520 -30 1520 -260 {}
C {lab_pin.sym} 1220 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l32 lab=vss}
N 1220 30 1220 60 {}
N 1220 60 1370 60 {}
N 1370 60 1520 60 {}
N 1520 60 1520 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 160 0 0 {name=M11 L=0.5 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1350 280 0 0 {name=M21 L=4 W=0.5 nf=1 mult=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 1 cascode, 2 units} 1500 150 0 0 0.2 0.2 {}
T {bit 1 mirror, 2 units} 1500 270 0 0 0.2 0.2 {}
N 1370 60 1370 130 {}
N 1370 190 1370 250 {}
N 1330 160 1330 280 {}
N 1330 280 1330 400 {}
N 1370 310 1370 330 {}
C {lab_pin.sym} 1370 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1370 160 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1370 280 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -60 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 60 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit inverter} 1950 -70 0 0 0.2 0.2 {}
T {bit inverter} 1950 50 0 0 0.2 0.2 {}
N 1780 -60 1780 0 {}
N 1780 0 1780 60 {}
N 1780 0 1740 0 {}
C {lab_pin.sym} 1740 0 0 0 {name=l36 lab=mag2}
N 1820 -30 1820 0 {}
N 1820 0 1820 30 {}
N 1820 -90 1820 -110 {}
C {lab_pin.sym} 1820 -110 0 1 {name=l37 lab=vdd}
N 1820 90 1820 110 {}
C {lab_pin.sym} 1820 110 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1820 -60 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1820 60 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit off, keeps the cell conducting} 2130 -60 0 0 0.2 0.2 {}
T {bit on, to the summer} 2430 -60 0 0 0.2 0.2 {}
N 1820 0 2080 0 {}
C {lab_pin.sym} 2380 0 0 0 {name=l41 lab=mag2}
N 2120 -30 2120 -80 {}
C {lab_pin.sym} 2120 -80 0 0 {name=l42 lab=dump}
N 2420 -30 2420 -260 {}
C {lab_pin.sym} 2120 0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l44 lab=vss}
N 2120 30 2120 60 {}
N 2120 60 2270 60 {}
N 2270 60 2420 60 {}
N 2420 60 2420 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 160 0 0 {name=M12 L=0.5 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2250 280 0 0 {name=M22 L=4 W=0.5 nf=1 mult=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 2 cascode, 4 units} 2400 150 0 0 0.2 0.2 {}
T {bit 2 mirror, 4 units} 2400 270 0 0 0.2 0.2 {}
N 2270 60 2270 130 {}
N 2270 190 2270 250 {}
N 2230 160 2230 280 {}
N 2230 280 2230 400 {}
N 2270 310 2270 330 {}
C {lab_pin.sym} 2270 330 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2270 160 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2270 280 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -60 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 60 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit inverter} 2850 -70 0 0 0.2 0.2 {}
T {bit inverter} 2850 50 0 0 0.2 0.2 {}
N 2680 -60 2680 0 {}
N 2680 0 2680 60 {}
N 2680 0 2640 0 {}
C {lab_pin.sym} 2640 0 0 0 {name=l48 lab=mag3}
N 2720 -30 2720 0 {}
N 2720 0 2720 30 {}
N 2720 -90 2720 -110 {}
C {lab_pin.sym} 2720 -110 0 1 {name=l49 lab=vdd}
N 2720 90 2720 110 {}
C {lab_pin.sym} 2720 110 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2720 -60 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2720 60 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit off, keeps the cell conducting} 3030 -60 0 0 0.2 0.2 {}
T {bit on, to the summer} 3330 -60 0 0 0.2 0.2 {}
N 2720 0 2980 0 {}
C {lab_pin.sym} 3280 0 0 0 {name=l53 lab=mag3}
N 3020 -30 3020 -80 {}
C {lab_pin.sym} 3020 -80 0 0 {name=l54 lab=dump}
N 3320 -30 3320 -260 {}
C {lab_pin.sym} 3020 0 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 3320 0 0 1 {name=l56 lab=vss}
N 3020 30 3020 60 {}
N 3020 60 3170 60 {}
N 3170 60 3320 60 {}
N 3320 60 3320 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 160 0 0 {name=M13 L=0.5 W=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3150 280 0 0 {name=M23 L=4 W=0.5 nf=1 mult=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 3 cascode, 8 units} 3300 150 0 0 0.2 0.2 {}
T {bit 3 mirror, 8 units} 3300 270 0 0 0.2 0.2 {}
N 3170 60 3170 130 {}
N 3170 190 3170 250 {}
N 3130 160 3130 280 {}
N 3130 280 3130 400 {}
N 3170 310 3170 330 {}
C {lab_pin.sym} 3170 330 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 3170 160 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 3170 280 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -60 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3600 60 0 0 {name=M74 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit inverter} 3750 -70 0 0 0.2 0.2 {}
T {bit inverter} 3750 50 0 0 0.2 0.2 {}
N 3580 -60 3580 0 {}
N 3580 0 3580 60 {}
N 3580 0 3540 0 {}
C {lab_pin.sym} 3540 0 0 0 {name=l60 lab=mag4}
N 3620 -30 3620 0 {}
N 3620 0 3620 30 {}
N 3620 -90 3620 -110 {}
C {lab_pin.sym} 3620 -110 0 1 {name=l61 lab=vdd}
N 3620 90 3620 110 {}
C {lab_pin.sym} 3620 110 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 3620 -60 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3620 60 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit off, keeps the cell conducting} 3930 -60 0 0 0.2 0.2 {}
T {bit on, to the summer} 4230 -60 0 0 0.2 0.2 {}
N 3620 0 3880 0 {}
C {lab_pin.sym} 4180 0 0 0 {name=l65 lab=mag4}
N 3920 -30 3920 -80 {}
C {lab_pin.sym} 3920 -80 0 0 {name=l66 lab=dump}
N 4220 -30 4220 -260 {}
C {lab_pin.sym} 3920 0 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 4220 0 0 1 {name=l68 lab=vss}
N 3920 30 3920 60 {}
N 3920 60 4070 60 {}
N 4070 60 4220 60 {}
N 4220 60 4220 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 4050 160 0 0 {name=M14 L=0.5 W=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4050 280 0 0 {name=M24 L=4 W=0.5 nf=1 mult=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 4 cascode, 16 units} 4200 150 0 0 0.2 0.2 {}
T {bit 4 mirror, 16 units} 4200 270 0 0 0.2 0.2 {}
N 4070 60 4070 130 {}
N 4070 190 4070 250 {}
N 4030 160 4030 280 {}
N 4030 280 4030 400 {}
N 4070 310 4070 330 {}
C {lab_pin.sym} 4070 330 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 4070 160 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 4070 280 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -60 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4500 60 0 0 {name=M75 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit inverter} 4650 -70 0 0 0.2 0.2 {}
T {bit inverter} 4650 50 0 0 0.2 0.2 {}
N 4480 -60 4480 0 {}
N 4480 0 4480 60 {}
N 4480 0 4440 0 {}
C {lab_pin.sym} 4440 0 0 0 {name=l72 lab=mag5}
N 4520 -30 4520 0 {}
N 4520 0 4520 30 {}
N 4520 -90 4520 -110 {}
C {lab_pin.sym} 4520 -110 0 1 {name=l73 lab=vdd}
N 4520 90 4520 110 {}
C {lab_pin.sym} 4520 110 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 4520 -60 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 4520 60 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4800 0 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5100 0 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit off, keeps the cell conducting} 4830 -60 0 0 0.2 0.2 {}
T {bit on, to the summer} 5130 -60 0 0 0.2 0.2 {}
N 4520 0 4780 0 {}
C {lab_pin.sym} 5080 0 0 0 {name=l77 lab=mag5}
N 4820 -30 4820 -80 {}
C {lab_pin.sym} 4820 -80 0 0 {name=l78 lab=dump}
N 5120 -30 5120 -260 {}
C {lab_pin.sym} 4820 0 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 5120 0 0 1 {name=l80 lab=vss}
N 4820 30 4820 60 {}
N 4820 60 4970 60 {}
N 4970 60 5120 60 {}
N 5120 60 5120 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 4950 160 0 0 {name=M15 L=0.5 W=0.5 nf=1 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4950 280 0 0 {name=M25 L=4 W=0.5 nf=1 mult=32 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 5 cascode, 32 units} 5100 150 0 0 0.2 0.2 {}
T {bit 5 mirror, 32 units} 5100 270 0 0 0.2 0.2 {}
N 4970 60 4970 130 {}
N 4970 190 4970 250 {}
N 4930 160 4930 280 {}
N 4930 280 4930 400 {}
N 4970 310 4970 330 {}
C {lab_pin.sym} 4970 330 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 4970 160 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 4970 280 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -60 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5400 60 0 0 {name=M76 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit inverter} 5550 -70 0 0 0.2 0.2 {}
T {bit inverter} 5550 50 0 0 0.2 0.2 {}
N 5380 -60 5380 0 {}
N 5380 0 5380 60 {}
N 5380 0 5340 0 {}
C {lab_pin.sym} 5340 0 0 0 {name=l84 lab=mag6}
N 5420 -30 5420 0 {}
N 5420 0 5420 30 {}
N 5420 -90 5420 -110 {}
C {lab_pin.sym} 5420 -110 0 1 {name=l85 lab=vdd}
N 5420 90 5420 110 {}
C {lab_pin.sym} 5420 110 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 5420 -60 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 5420 60 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5700 0 0 0 {name=M56 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6000 0 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit off, keeps the cell conducting} 5730 -60 0 0 0.2 0.2 {}
T {bit on, to the summer} 6030 -60 0 0 0.2 0.2 {}
N 5420 0 5680 0 {}
C {lab_pin.sym} 5980 0 0 0 {name=l89 lab=mag6}
N 5720 -30 5720 -80 {}
C {lab_pin.sym} 5720 -80 0 0 {name=l90 lab=dump}
N 6020 -30 6020 -260 {}
C {lab_pin.sym} 5720 0 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 6020 0 0 1 {name=l92 lab=vss}
N 5720 30 5720 60 {}
N 5720 60 5870 60 {}
N 5870 60 6020 60 {}
N 6020 60 6020 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 5850 160 0 0 {name=M16 L=0.5 W=0.5 nf=1 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5850 280 0 0 {name=M26 L=4 W=0.5 nf=1 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 6 cascode, 64 units} 6000 150 0 0 0.2 0.2 {}
T {bit 6 mirror, 64 units} 6000 270 0 0 0.2 0.2 {}
N 5870 60 5870 130 {}
N 5870 190 5870 250 {}
N 5830 160 5830 280 {}
N 5830 280 5830 400 {}
N 5870 310 5870 330 {}
C {lab_pin.sym} 5870 330 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 5870 160 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 5870 280 0 1 {name=l95 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6300 -60 0 0 {name=M67 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6300 60 0 0 {name=M77 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit inverter} 6450 -70 0 0 0.2 0.2 {}
T {bit inverter} 6450 50 0 0 0.2 0.2 {}
N 6280 -60 6280 0 {}
N 6280 0 6280 60 {}
N 6280 0 6240 0 {}
C {lab_pin.sym} 6240 0 0 0 {name=l96 lab=mag7}
N 6320 -30 6320 0 {}
N 6320 0 6320 30 {}
N 6320 -90 6320 -110 {}
C {lab_pin.sym} 6320 -110 0 1 {name=l97 lab=vdd}
N 6320 90 6320 110 {}
C {lab_pin.sym} 6320 110 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 6320 -60 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 6320 60 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6600 0 0 0 {name=M57 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6900 0 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit off, keeps the cell conducting} 6630 -60 0 0 0.2 0.2 {}
T {bit on, wider for the largest current} 6930 -60 0 0 0.2 0.2 {}
N 6320 0 6580 0 {}
C {lab_pin.sym} 6880 0 0 0 {name=l101 lab=mag7}
N 6620 -30 6620 -80 {}
C {lab_pin.sym} 6620 -80 0 0 {name=l102 lab=dump}
N 6920 -30 6920 -260 {}
C {lab_pin.sym} 6620 0 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 6920 0 0 1 {name=l104 lab=vss}
N 6620 30 6620 60 {}
N 6620 60 6770 60 {}
N 6770 60 6920 60 {}
N 6920 60 6920 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 6750 160 0 0 {name=M17 L=0.5 W=0.5 nf=1 mult=128 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6750 280 0 0 {name=M27 L=4 W=0.5 nf=1 mult=128 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {bit 7 cascode, 128 units} 6900 150 0 0 0.2 0.2 {}
T {bit 7 mirror, 128 units} 6900 270 0 0 0.2 0.2 {}
N 6770 60 6770 130 {}
N 6770 190 6770 250 {}
N 6730 160 6730 280 {}
N 6730 280 6730 400 {}
N 6770 310 6770 330 {}
C {lab_pin.sym} 6770 330 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 6770 160 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 6770 280 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 6600 -560 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6600 -440 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sign inverter} 6750 -570 0 0 0.2 0.2 {}
T {sign inverter} 6750 -450 0 0 0.2 0.2 {}
N 6580 -560 6580 -500 {}
N 6580 -500 6580 -440 {}
N 6580 -500 6540 -500 {}
C {lab_pin.sym} 6540 -500 0 0 {name=l108 lab=sign}
N 6620 -530 6620 -500 {}
N 6620 -500 6620 -470 {}
N 6620 -590 6620 -610 {}
C {lab_pin.sym} 6620 -610 0 1 {name=l109 lab=vdd}
N 6620 -410 6620 -390 {}
C {lab_pin.sym} 6620 -390 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 6620 -560 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 6620 -440 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6900 -500 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7350 -500 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sign low raises the threshold} 7050 -510 0 0 0.2 0.2 {}
T {sign high lowers the threshold} 7500 -510 0 0 0.2 0.2 {}
N 6620 -500 6750 -500 {}
N 6750 -500 6880 -500 {}
C {lab_pin.sym} 6750 -500 0 0 {name=l118 lab=sign_b}
C {lab_pin.sym} 7330 -500 0 0 {name=l113 lab=sign}
N 6920 -530 6920 -570 {}
C {lab_pin.sym} 6920 -570 0 1 {name=l114 lab=ioutp}
C {lab_pin.sym} 6920 -500 0 1 {name=l115 lab=vss}
N 7370 -530 7370 -570 {}
C {lab_pin.sym} 7370 -570 0 1 {name=l116 lab=ioutn}
C {lab_pin.sym} 7370 -500 0 1 {name=l117 lab=vss}
N 6920 -470 6920 -430 {}
N 6920 -430 7140 -430 {}
N 7140 -430 7370 -430 {}
N 7370 -430 7370 -470 {}
N 7140 -430 7140 -260 {}
N 620 -260 1520 -260 {}
N 1520 -260 2420 -260 {}
N 2420 -260 3320 -260 {}
N 3320 -260 4220 -260 {}
N 4220 -260 5120 -260 {}
N 5120 -260 6020 -260 {}
N 6020 -260 6920 -260 {}
N 6920 -260 7140 -260 {}
N -520 400 430 400 {}
N 430 400 1330 400 {}
N 1330 400 2230 400 {}
N 2230 400 3130 400 {}
N 3130 400 4030 400 {}
N 4030 400 4930 400 {}
N 4930 400 5830 400 {}
N 5830 400 6730 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 7950 -500 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8400 -500 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummy sign pair, twin of steer on the other output} 8100 -510 0 0 0.2 0.2 {}
T {so that both summer sources carry equal switch capacitance} 8100 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 7930 -500 0 0 {name=l119 lab=sign_b}
N 7970 -530 7970 -570 {}
C {lab_pin.sym} 7970 -570 0 1 {name=l120 lab=ioutn}
C {lab_pin.sym} 7970 -500 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 8380 -500 0 0 {name=l122 lab=sign}
N 8420 -530 8420 -570 {}
C {lab_pin.sym} 8420 -570 0 1 {name=l123 lab=ioutp}
C {lab_pin.sym} 8420 -500 0 1 {name=l124 lab=vss}
N 7970 -470 7970 -430 {}
N 7970 -430 8070 -430 {}
N 8070 -430 8270 -430 {}
N 8270 -430 8420 -430 {}
N 8420 -430 8420 -470 {}
C {sky130_fd_pr/nfet_01v8.sym} 8050 -300 0 0 {name=M46 L=0.15 W=1 nf=1 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 8250 -300 0 0 {name=M47 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {steer twin, off copies of the bit switches} 8400 -310 0 0 0.2 0.2 {}
N 8070 -430 8070 -330 {}
N 8270 -430 8270 -330 {}
N 8030 -300 8010 -300 {}
C {lab_pin.sym} 8010 -300 0 0 {name=l125 lab=vss}
N 8230 -300 8210 -300 {}
C {lab_pin.sym} 8210 -300 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 8070 -300 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 8270 -300 0 1 {name=l128 lab=vss}
N 8070 -270 8070 -250 {}
C {lab_pin.sym} 8070 -250 0 1 {name=l129 lab=vss}
N 8270 -270 8270 -250 {}
C {lab_pin.sym} 8270 -250 0 1 {name=l130 lab=vss}
