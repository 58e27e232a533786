v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dqs_rx.sch : differential DQS receiver with CMOS restorer
============================================================} -400 -760 0 0 0.3 0.3 {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -620 0 0 {name=p2 lab=vss}
C {ipin.sym} 560 140 0 0 {name=p3 lab=inp}
C {ipin.sym} 1000 140 0 1 {name=p4 lab=inn}
C {ipin.sym} 680 300 0 0 {name=p5 lab=nbias}
C {opin.sym} 2840 -410 0 0 {name=p6 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 760 300 0 0 {name=MT L=1 W=1 nf=1 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=M1 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 920 140 0 1 {name=M2 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 1 {name=M4 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M5t L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 1 {name=M6t L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 140 0 1 {name=M7t L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 140 0 0 {name=M8t L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 1 {name=M5c L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M6c L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M7c L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 140 0 1 {name=M8c L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -480 0 0 {name=MP9t L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -340 0 0 {name=MN9t L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1820 0 0 0 {name=MP9c L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 140 0 0 {name=MN9c L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -240 0 0 {name=MP10t L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -100 0 0 {name=MN10t L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -240 0 0 {name=MP10c L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -100 0 0 {name=MN10c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2720 0 0 0 {name=MP11t L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 140 0 0 {name=MN11t L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -480 0 0 {name=MP11c L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -340 0 0 {name=MN11c L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3020 0 0 0 {name=MP12 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3020 140 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 340 170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 340 140 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 660 0 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 660 140 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 900 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 900 140 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1220 170 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1220 140 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1540 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1540 0 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1540 170 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1540 140 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 780 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 300 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1840 -510 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1840 -480 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1840 -310 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1840 -340 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1840 0 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1840 170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1840 140 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 2140 -270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2140 -240 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2140 -70 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2140 -100 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2440 -270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2440 -240 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2440 -70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2440 -100 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2740 -510 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2740 -480 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2740 -310 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2740 -340 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2740 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2740 0 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 2740 170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2740 140 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 3040 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 3040 0 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 3040 170 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 3040 140 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 260 -410 0 0 {name=l53 lab=xt}
T {input amplifier with mirrored outputs} 320 -220 0 0 0.3 0.3 {}
T {mirror of the load, feeds M7} -40 -100 0 0 0.2 0.2 {}
T {mirror of the load, pulls up} 280 -100 0 0 0.2 0.2 {}
T {diode load, keeps M1 saturated} 600 -100 0 0 0.2 0.2 {}
T {diode load, matched to M3} 880 -100 0 0 0.2 0.2 {}
T {mirror of the load, feeds M7} 1200 -100 0 0 0.2 0.2 {}
T {mirror of the load, pulls up} 1520 -100 0 0 0.2 0.2 {}
T {diode of the pull-down mirror} 0 200 0 0 0.2 0.2 {}
T {pull-down, matched to M7} 330 200 0 0 0.2 0.2 {}
T {input pair, switches fully at 200 mV} 520 210 0 0 0.2 0.2 {}
T {input pair, matched to M1} 800 210 0 0 0.2 0.2 {}
T {tail, 200 uA from the 10 uA unit} 890 290 0 0 0.2 0.2 {}
T {diode of the pull-down mirror} 1040 200 0 0 0.2 0.2 {}
T {pull-down, matched to M7} 1380 200 0 0 0.2 0.2 {}
T {CMOS restorer} 1780 -670 0 0 0.3 0.3 {}
T {restorer, small load on xt} 1780 -570 0 0 0.2 0.2 {}
T {restorer, matched to the other side} 1780 -90 0 0 0.2 0.2 {}
T {cross coupling, weak, evens the crossings} 2080 -330 0 0 0.2 0.2 {}
T {output, drives the first delay cell} 2680 -570 0 0 0.2 0.2 {}
T {second restorer stage} 2680 -90 0 0 0.2 0.2 {}
T {dummy load, keeps both sides equal} 2980 -90 0 0 0.2 0.2 {}
N 20 30 20 70 {}
N 20 70 20 110 {}
N 340 30 340 70 {}
N 340 70 340 110 {}
N 660 30 660 70 {}
N 660 70 660 110 {}
N 900 30 900 70 {}
N 900 70 900 110 {}
N 1220 30 1220 70 {}
N 1220 70 1220 110 {}
N 1540 30 1540 70 {}
N 1540 70 1540 110 {}
N -20 0 -20 -50 {}
N 300 0 300 -50 {}
N 620 0 620 -50 {}
N -20 -50 300 -50 {}
N 300 -50 620 -50 {}
N 940 0 940 -50 {}
N 1260 0 1260 -50 {}
N 1580 0 1580 -50 {}
N 940 -50 1260 -50 {}
N 1260 -50 1580 -50 {}
N 620 0 620 70 {}
N 620 70 660 70 {}
N 940 0 940 70 {}
N 940 70 900 70 {}
N -20 140 -20 70 {}
N -20 70 20 70 {}
N 1260 140 1260 70 {}
N 1260 70 1220 70 {}
N 300 140 300 400 {}
N 300 400 1260 400 {}
N 1260 400 1260 140 {}
N -20 140 -20 460 {}
N -20 460 1580 460 {}
N 1580 460 1580 140 {}
N 660 170 660 190 {}
N 660 190 900 190 {}
N 900 190 900 170 {}
N 780 270 780 190 {}
N 680 300 740 300 {}
N 560 140 620 140 {}
N 940 140 1000 140 {}
N 1800 -480 1800 -410 {}
N 1800 -410 1800 -340 {}
N 1840 -450 1840 -410 {}
N 1840 -410 1840 -370 {}
N 1800 0 1800 70 {}
N 1800 70 1800 140 {}
N 1840 30 1840 70 {}
N 1840 70 1840 110 {}
N 2100 -240 2100 -170 {}
N 2100 -170 2100 -100 {}
N 2140 -210 2140 -170 {}
N 2140 -170 2140 -130 {}
N 2400 -240 2400 -170 {}
N 2400 -170 2400 -100 {}
N 2440 -210 2440 -170 {}
N 2440 -170 2440 -130 {}
N 2700 -480 2700 -410 {}
N 2700 -410 2700 -340 {}
N 2740 -450 2740 -410 {}
N 2740 -410 2740 -370 {}
N 2700 0 2700 70 {}
N 2700 70 2700 140 {}
N 2740 30 2740 70 {}
N 2740 70 2740 110 {}
N 3000 0 3000 70 {}
N 3000 70 3000 140 {}
N 3040 30 3040 70 {}
N 3040 70 3040 110 {}
N 340 70 260 70 {}
N 260 70 260 -410 {}
N 260 -410 1800 -410 {}
N 1540 70 1800 70 {}
N 1840 -410 2060 -410 {}
N 2060 -410 2560 -410 {}
N 2560 -410 2700 -410 {}
N 2060 -410 2060 -170 {}
N 2060 -170 2100 -170 {}
N 2440 -170 2560 -170 {}
N 2560 -170 2560 -410 {}
N 1840 70 2280 70 {}
N 2280 70 2700 70 {}
N 2140 -170 2280 -170 {}
N 2280 -170 2400 -170 {}
N 2280 -170 2280 70 {}
N 2740 70 3000 70 {}
N 2740 -410 2840 -410 {}
