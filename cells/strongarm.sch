v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
strongarm.sch : StrongARM slicer with NAND SR latch
============================================================} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -300 0 0 {name=p6 lab=q}
C {opin.sym} -400 -280 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 220 -330 0 1 {name=l2 lab=tail}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=vss}
T {tail switch, sized for 80 ps regeneration at ss} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 -300 0 0 {name=M2 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -300 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 780 -330 0 1 {name=l6 lab=xn}
C {lab_pin.sym} 780 -270 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 780 -300 0 1 {name=l8 lab=vss}
T {lvt pair keeps headroom at 1.0 V input} 820 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 -300 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -300 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 1340 -330 0 1 {name=l10 lab=xp}
C {lab_pin.sym} 1340 -270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 1340 -300 0 1 {name=l12 lab=vss}
T {matched to M2} 1380 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 -300 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1860 -300 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1900 -330 0 1 {name=l14 lab=outn}
C {lab_pin.sym} 1900 -270 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 1900 -300 0 1 {name=l16 lab=vss}
T {lvt cross pair for early regeneration} 1940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 220 -130 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 220 -70 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 220 -100 0 1 {name=l20 lab=vss}
T {matched to M4} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -100 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -100 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 780 -130 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 780 -70 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 780 -100 0 1 {name=l24 lab=vdd}
T {cross-coupled pfet} 820 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -100 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -100 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1340 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1340 -70 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1340 -100 0 1 {name=l28 lab=vdd}
T {cross-coupled pfet} 1380 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -100 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -100 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 1900 -130 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1900 -70 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 1900 -100 0 1 {name=l32 lab=vdd}
T {precharge settles within 2 mV in half a period} 1940 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 220 70 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 220 130 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 220 100 0 1 {name=l36 lab=vdd}
T {matched to M8} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 100 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 100 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 780 70 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 780 130 0 1 {name=l39 lab=xn}
C {lab_pin.sym} 780 100 0 1 {name=l40 lab=vdd}
T {clears the pair drains against memory} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 100 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 100 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 1340 70 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1340 130 0 1 {name=l43 lab=xp}
C {lab_pin.sym} 1340 100 0 1 {name=l44 lab=vdd}
T {matched to M10} 1380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 100 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1900 70 0 1 {name=l46 lab=bn}
C {lab_pin.sym} 1900 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1900 100 0 1 {name=l48 lab=vss}
T {buffer skewed high, keeps latch load off outn} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 220 270 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 220 330 0 1 {name=l51 lab=bn}
C {lab_pin.sym} 220 300 0 1 {name=l52 lab=vdd}
T {strong pull-up trips early on a falling outn} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 300 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 300 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 780 270 0 1 {name=l54 lab=bp}
C {lab_pin.sym} 780 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 780 300 0 1 {name=l56 lab=vss}
T {matched to M12} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 300 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 300 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 1340 270 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1340 330 0 1 {name=l59 lab=bp}
C {lab_pin.sym} 1340 300 0 1 {name=l60 lab=vdd}
T {matched to M13} 1380 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 300 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 300 0 0 {name=l61 lab=bn}
C {lab_pin.sym} 1900 270 0 1 {name=l62 lab=sn}
C {lab_pin.sym} 1900 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1900 300 0 1 {name=l64 lab=vss}
T {second buffer skewed low} 1940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l65 lab=bn}
C {lab_pin.sym} 220 470 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 220 530 0 1 {name=l67 lab=sn}
C {lab_pin.sym} 220 500 0 1 {name=l68 lab=vdd}
T {weak pull-up, precharge edge is not timed} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 500 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 500 0 0 {name=l69 lab=bp}
C {lab_pin.sym} 780 470 0 1 {name=l70 lab=sp}
C {lab_pin.sym} 780 530 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 780 500 0 1 {name=l72 lab=vss}
T {matched to M16} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 500 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 500 0 0 {name=l73 lab=bp}
C {lab_pin.sym} 1340 470 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1340 530 0 1 {name=l75 lab=sp}
C {lab_pin.sym} 1340 500 0 1 {name=l76 lab=vdd}
T {matched to M17} 1380 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 500 0 0 {name=M20 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 500 0 0 {name=l77 lab=sn}
C {lab_pin.sym} 1900 470 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1900 530 0 1 {name=l79 lab=q}
C {lab_pin.sym} 1900 500 0 1 {name=l80 lab=vdd}
T {set pull-up, one gate to a rising q} 1940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 700 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 220 670 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 220 730 0 1 {name=l83 lab=q}
C {lab_pin.sym} 220 700 0 1 {name=l84 lab=vdd}
T {weak hold, loses to M28} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 700 0 0 {name=M22 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 700 0 0 {name=l85 lab=qb}
C {lab_pin.sym} 780 670 0 1 {name=l86 lab=q}
C {lab_pin.sym} 780 730 0 1 {name=l87 lab=sq}
C {lab_pin.sym} 780 700 0 1 {name=l88 lab=vss}
T {hold stack, late input on top} 820 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 700 0 0 {name=M23 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 700 0 0 {name=l89 lab=sn}
C {lab_pin.sym} 1340 670 0 1 {name=l90 lab=sq}
C {lab_pin.sym} 1340 730 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1340 700 0 1 {name=l92 lab=vss}
T {hold stack} 1380 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 700 0 0 {name=M24 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 700 0 0 {name=l93 lab=sp}
C {lab_pin.sym} 1900 670 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1900 730 0 1 {name=l95 lab=qb}
C {lab_pin.sym} 1900 700 0 1 {name=l96 lab=vdd}
T {matched to M20} 1940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l97 lab=q}
C {lab_pin.sym} 220 870 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 220 930 0 1 {name=l99 lab=qb}
C {lab_pin.sym} 220 900 0 1 {name=l100 lab=vdd}
T {matched to M21} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 900 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 900 0 0 {name=l101 lab=q}
C {lab_pin.sym} 780 870 0 1 {name=l102 lab=qb}
C {lab_pin.sym} 780 930 0 1 {name=l103 lab=sqb}
C {lab_pin.sym} 780 900 0 1 {name=l104 lab=vss}
T {matched to M22} 820 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 900 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 900 0 0 {name=l105 lab=sp}
C {lab_pin.sym} 1340 870 0 1 {name=l106 lab=sqb}
C {lab_pin.sym} 1340 930 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1340 900 0 1 {name=l108 lab=vss}
T {matched to M23} 1380 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 900 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 900 0 0 {name=l109 lab=bp}
C {lab_pin.sym} 1900 870 0 1 {name=l110 lab=q}
C {lab_pin.sym} 1900 930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1900 900 0 1 {name=l112 lab=vss}
T {direct reset, one gate to a falling q} 1940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l113 lab=bn}
C {lab_pin.sym} 220 1070 0 1 {name=l114 lab=qb}
C {lab_pin.sym} 220 1130 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 220 1100 0 1 {name=l116 lab=vss}
T {matched to M28} 260 1040 0 0 0.2 0.2 {}
