v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
dqs_rx.sch : differential DQS receiver with CMOS restorer
============================================================} -400 -520 0 0 0.3 0.3 {}

C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=nbias}
C {opin.sym} -400 -300 0 0 {name=p6 lab=clk}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT L=1 W=1 nf=1 mult=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {tail, 200 uA from the 10 uA unit} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M1 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=na}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {input pair, switches fully at 200 mV} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M2 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=nb}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {input pair, matched to M1} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=na}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=na}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdd}
T {diode load, keeps M1 saturated} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 2020 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vdd}
T {diode load, matched to M3} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=M5t L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l21 lab=na}
C {lab_pin.sym} 2520 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=xt}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vdd}
T {mirror of the load, pulls up} 2560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M6t L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 3020 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l27 lab=mt}
C {lab_pin.sym} 3020 0 0 1 {name=l28 lab=vdd}
T {mirror of the load, feeds M7} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=M7t L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l29 lab=mt}
C {lab_pin.sym} 3520 -30 0 1 {name=l30 lab=mt}
C {lab_pin.sym} 3520 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l32 lab=vss}
T {diode of the pull-down mirror} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M8t L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=mt}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=xt}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {pull-down, matched to M7} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M5c L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 520 170 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 520 230 0 1 {name=l39 lab=xc}
C {lab_pin.sym} 520 200 0 1 {name=l40 lab=vdd}
T {mirror of the load, pulls up} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M6c L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l41 lab=na}
C {lab_pin.sym} 1020 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=mc}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vdd}
T {mirror of the load, feeds M7} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M7c L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l45 lab=mc}
C {lab_pin.sym} 1520 170 0 1 {name=l46 lab=mc}
C {lab_pin.sym} 1520 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=vss}
T {diode of the pull-down mirror} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M8c L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l49 lab=mc}
C {lab_pin.sym} 2020 170 0 1 {name=l50 lab=xc}
C {lab_pin.sym} 2020 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l52 lab=vss}
T {pull-down, matched to M7} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MP9t L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l53 lab=xt}
C {lab_pin.sym} 2520 170 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2520 230 0 1 {name=l55 lab=yc}
C {lab_pin.sym} 2520 200 0 1 {name=l56 lab=vdd}
T {restorer, small load on xt} 2560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MN9t L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l57 lab=xt}
C {lab_pin.sym} 3020 170 0 1 {name=l58 lab=yc}
C {lab_pin.sym} 3020 230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 3020 200 0 1 {name=l60 lab=vss}
T {restorer, small load on xt} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 200 0 0 {name=MP9c L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 200 0 0 {name=l61 lab=xc}
C {lab_pin.sym} 3520 170 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 3520 230 0 1 {name=l63 lab=yt}
C {lab_pin.sym} 3520 200 0 1 {name=l64 lab=vdd}
T {restorer, matched to the other side} 3560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN9c L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l65 lab=xc}
C {lab_pin.sym} 20 370 0 1 {name=l66 lab=yt}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
T {restorer, matched to the other side} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MP10t L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l69 lab=yc}
C {lab_pin.sym} 520 370 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 520 430 0 1 {name=l71 lab=yt}
C {lab_pin.sym} 520 400 0 1 {name=l72 lab=vdd}
T {cross coupling, weak, evens the crossings} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN10t L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l73 lab=yc}
C {lab_pin.sym} 1020 370 0 1 {name=l74 lab=yt}
C {lab_pin.sym} 1020 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l76 lab=vss}
T {cross coupling, weak, evens the crossings} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MP10c L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l77 lab=yt}
C {lab_pin.sym} 1520 370 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1520 430 0 1 {name=l79 lab=yc}
C {lab_pin.sym} 1520 400 0 1 {name=l80 lab=vdd}
T {cross coupling, weak, evens the crossings} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MN10c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l81 lab=yt}
C {lab_pin.sym} 2020 370 0 1 {name=l82 lab=yc}
C {lab_pin.sym} 2020 430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l84 lab=vss}
T {cross coupling, weak, evens the crossings} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=MP11t L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 400 0 0 {name=l85 lab=yt}
C {lab_pin.sym} 2520 370 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 2520 430 0 1 {name=l87 lab=clkb}
C {lab_pin.sym} 2520 400 0 1 {name=l88 lab=vdd}
T {second restorer stage} 2560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MN11t L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 400 0 0 {name=l89 lab=yt}
C {lab_pin.sym} 3020 370 0 1 {name=l90 lab=clkb}
C {lab_pin.sym} 3020 430 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3020 400 0 1 {name=l92 lab=vss}
T {second restorer stage} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=MP11c L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 400 0 0 {name=l93 lab=yc}
C {lab_pin.sym} 3520 370 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 3520 430 0 1 {name=l95 lab=clk}
C {lab_pin.sym} 3520 400 0 1 {name=l96 lab=vdd}
T {output, drives the first delay cell} 3560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN11c L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l97 lab=yc}
C {lab_pin.sym} 20 570 0 1 {name=l98 lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
T {output, drives the first delay cell} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MP12 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l101 lab=clkb}
C {lab_pin.sym} 520 570 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 520 630 0 1 {name=l103 lab=dummy}
C {lab_pin.sym} 520 600 0 1 {name=l104 lab=vdd}
T {dummy load, keeps both sides equal} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l105 lab=clkb}
C {lab_pin.sym} 1020 570 0 1 {name=l106 lab=dummy}
C {lab_pin.sym} 1020 630 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1020 600 0 1 {name=l108 lab=vss}
T {dummy load, keeps both sides equal} 1060 590 0 0 0.2 0.2 {}
