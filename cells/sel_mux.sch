v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sel_mux.sch : speculative select mux with output and self latches
============================================================} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=q00}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=q01}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=q10}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=q11}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=dother}
C {opin.sym} -400 -240 0 0 {name=p9 lab=d}
C {opin.sym} -400 -220 0 0 {name=p10 lab=dself}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 220 -330 0 1 {name=l2 lab=clkb}
C {lab_pin.sym} 220 -270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -300 0 1 {name=l4 lab=vss}
T {local complement for the latch gates} 260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -300 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -300 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 780 -330 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 780 -270 0 1 {name=l7 lab=clkb}
C {lab_pin.sym} 780 -300 0 1 {name=l8 lab=vdd}
T {twice the nfet for equal edges} 820 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -300 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -300 0 0 {name=l9 lab=dother}
C {lab_pin.sym} 1340 -330 0 1 {name=l10 lab=dotherb}
C {lab_pin.sym} 1340 -270 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1340 -300 0 1 {name=l12 lab=vss}
T {static during evaluation, kept small} 1380 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -300 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -300 0 0 {name=l13 lab=dother}
C {lab_pin.sym} 1900 -330 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1900 -270 0 1 {name=l15 lab=dotherb}
C {lab_pin.sym} 1900 -300 0 1 {name=l16 lab=vdd}
T {static during evaluation, kept small} 1940 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l17 lab=q00}
C {lab_pin.sym} 220 -130 0 1 {name=l18 lab=m0b}
C {lab_pin.sym} 220 -70 0 1 {name=l19 lab=n00}
C {lab_pin.sym} 220 -100 0 1 {name=l20 lab=vss}
T {first stage AOI, b = 0, slicer next to the output} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -100 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -100 0 0 {name=l21 lab=selfb}
C {lab_pin.sym} 780 -130 0 1 {name=l22 lab=n00}
C {lab_pin.sym} 780 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 -100 0 1 {name=l24 lab=vss}
T {enables q00 when b = 0} 820 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -100 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -100 0 0 {name=l25 lab=q01}
C {lab_pin.sym} 1340 -130 0 1 {name=l26 lab=m0b}
C {lab_pin.sym} 1340 -70 0 1 {name=l27 lab=n01}
C {lab_pin.sym} 1340 -100 0 1 {name=l28 lab=vss}
T {first stage AOI, b = 1, slicer next to the output} 1380 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -100 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -100 0 0 {name=l29 lab=dself}
C {lab_pin.sym} 1900 -130 0 1 {name=l30 lab=n01}
C {lab_pin.sym} 1900 -70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1900 -100 0 1 {name=l32 lab=vss}
T {enables q01 when b = 1} 1940 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M9 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l33 lab=q00}
C {lab_pin.sym} 220 70 0 1 {name=l34 lab=p0}
C {lab_pin.sym} 220 130 0 1 {name=l35 lab=m0b}
C {lab_pin.sym} 220 100 0 1 {name=l36 lab=vdd}
T {pfet stack, sized for the rising edge} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 100 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 100 0 0 {name=l37 lab=selfb}
C {lab_pin.sym} 780 70 0 1 {name=l38 lab=p0}
C {lab_pin.sym} 780 130 0 1 {name=l39 lab=m0b}
C {lab_pin.sym} 780 100 0 1 {name=l40 lab=vdd}
T {parallel to M9} 820 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 100 0 0 {name=M11 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 100 0 0 {name=l41 lab=q01}
C {lab_pin.sym} 1340 70 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1340 130 0 1 {name=l43 lab=p0}
C {lab_pin.sym} 1340 100 0 1 {name=l44 lab=vdd}
T {pfet stack, sized for the rising edge} 1380 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 100 0 0 {name=M12 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 100 0 0 {name=l45 lab=dself}
C {lab_pin.sym} 1900 70 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1900 130 0 1 {name=l47 lab=p0}
C {lab_pin.sym} 1900 100 0 1 {name=l48 lab=vdd}
T {parallel to M11} 1940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l49 lab=q10}
C {lab_pin.sym} 220 270 0 1 {name=l50 lab=m1b}
C {lab_pin.sym} 220 330 0 1 {name=l51 lab=n10}
C {lab_pin.sym} 220 300 0 1 {name=l52 lab=vss}
T {first stage AOI, b = 0, slicer next to the output} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 300 0 0 {name=M14 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 300 0 0 {name=l53 lab=selfb}
C {lab_pin.sym} 780 270 0 1 {name=l54 lab=n10}
C {lab_pin.sym} 780 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 780 300 0 1 {name=l56 lab=vss}
T {enables q10 when b = 0} 820 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 300 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 300 0 0 {name=l57 lab=q11}
C {lab_pin.sym} 1340 270 0 1 {name=l58 lab=m1b}
C {lab_pin.sym} 1340 330 0 1 {name=l59 lab=n11}
C {lab_pin.sym} 1340 300 0 1 {name=l60 lab=vss}
T {first stage AOI, b = 1, slicer next to the output} 1380 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 300 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 300 0 0 {name=l61 lab=dself}
C {lab_pin.sym} 1900 270 0 1 {name=l62 lab=n11}
C {lab_pin.sym} 1900 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1900 300 0 1 {name=l64 lab=vss}
T {enables q11 when b = 1} 1940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M17 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l65 lab=q10}
C {lab_pin.sym} 220 470 0 1 {name=l66 lab=p1}
C {lab_pin.sym} 220 530 0 1 {name=l67 lab=m1b}
C {lab_pin.sym} 220 500 0 1 {name=l68 lab=vdd}
T {pfet stack, sized for the rising edge} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 500 0 0 {name=M18 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 500 0 0 {name=l69 lab=selfb}
C {lab_pin.sym} 780 470 0 1 {name=l70 lab=p1}
C {lab_pin.sym} 780 530 0 1 {name=l71 lab=m1b}
C {lab_pin.sym} 780 500 0 1 {name=l72 lab=vdd}
T {parallel to M17} 820 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 500 0 0 {name=M19 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 500 0 0 {name=l73 lab=q11}
C {lab_pin.sym} 1340 470 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1340 530 0 1 {name=l75 lab=p1}
C {lab_pin.sym} 1340 500 0 1 {name=l76 lab=vdd}
T {pfet stack, sized for the rising edge} 1380 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 500 0 0 {name=M20 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 500 0 0 {name=l77 lab=dself}
C {lab_pin.sym} 1900 470 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1900 530 0 1 {name=l79 lab=p1}
C {lab_pin.sym} 1900 500 0 1 {name=l80 lab=vdd}
T {parallel to M19} 1940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l81 lab=clk}
C {lab_pin.sym} 220 670 0 1 {name=l82 lab=en0b}
C {lab_pin.sym} 220 730 0 1 {name=l83 lab=e0}
C {lab_pin.sym} 220 700 0 1 {name=l84 lab=vss}
T {second stage enable, clk and a = 0} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 700 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 700 0 0 {name=l85 lab=dotherb}
C {lab_pin.sym} 780 670 0 1 {name=l86 lab=e0}
C {lab_pin.sym} 780 730 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 780 700 0 1 {name=l88 lab=vss}
T {a is steady while clk is high} 820 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 700 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 700 0 0 {name=l89 lab=clk}
C {lab_pin.sym} 1340 670 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1340 730 0 1 {name=l91 lab=en0b}
C {lab_pin.sym} 1340 700 0 1 {name=l92 lab=vdd}
T {NAND pull-up} 1380 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 700 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 700 0 0 {name=l93 lab=dotherb}
C {lab_pin.sym} 1900 670 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1900 730 0 1 {name=l95 lab=en0b}
C {lab_pin.sym} 1900 700 0 1 {name=l96 lab=vdd}
T {NAND pull-up} 1940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l97 lab=en0b}
C {lab_pin.sym} 220 870 0 1 {name=l98 lab=en0}
C {lab_pin.sym} 220 930 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l100 lab=vss}
T {true enable for the nfet side} 260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 900 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 900 0 0 {name=l101 lab=en0b}
C {lab_pin.sym} 780 870 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 780 930 0 1 {name=l103 lab=en0}
C {lab_pin.sym} 780 900 0 1 {name=l104 lab=vdd}
T {twice the nfet for equal edges} 820 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 900 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 900 0 0 {name=l105 lab=clk}
C {lab_pin.sym} 1340 870 0 1 {name=l106 lab=en1b}
C {lab_pin.sym} 1340 930 0 1 {name=l107 lab=e1}
C {lab_pin.sym} 1340 900 0 1 {name=l108 lab=vss}
T {second stage enable, clk and a = 1} 1380 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 900 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 900 0 0 {name=l109 lab=dother}
C {lab_pin.sym} 1900 870 0 1 {name=l110 lab=e1}
C {lab_pin.sym} 1900 930 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1900 900 0 1 {name=l112 lab=vss}
T {a is steady while clk is high} 1940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l113 lab=clk}
C {lab_pin.sym} 220 1070 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 220 1130 0 1 {name=l115 lab=en1b}
C {lab_pin.sym} 220 1100 0 1 {name=l116 lab=vdd}
T {NAND pull-up} 260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1100 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1100 0 0 {name=l117 lab=dother}
C {lab_pin.sym} 780 1070 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 780 1130 0 1 {name=l119 lab=en1b}
C {lab_pin.sym} 780 1100 0 1 {name=l120 lab=vdd}
T {NAND pull-up} 820 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1100 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1100 0 0 {name=l121 lab=en1b}
C {lab_pin.sym} 1340 1070 0 1 {name=l122 lab=en1}
C {lab_pin.sym} 1340 1130 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1340 1100 0 1 {name=l124 lab=vss}
T {true enable for the nfet side} 1380 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1100 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1100 0 0 {name=l125 lab=en1b}
C {lab_pin.sym} 1900 1070 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1900 1130 0 1 {name=l127 lab=en1}
C {lab_pin.sym} 1900 1100 0 1 {name=l128 lab=vdd}
T {twice the nfet for equal edges} 1940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=M33 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1300 0 0 {name=l129 lab=m0b}
C {lab_pin.sym} 220 1270 0 1 {name=l130 lab=d}
C {lab_pin.sym} 220 1330 0 1 {name=l131 lab=t0n}
C {lab_pin.sym} 220 1300 0 1 {name=l132 lab=vss}
T {output latch, tristate for a = 0, data next to d} 260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1300 0 0 {name=M34 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1300 0 0 {name=l133 lab=en0}
C {lab_pin.sym} 780 1270 0 1 {name=l134 lab=t0n}
C {lab_pin.sym} 780 1330 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 780 1300 0 1 {name=l136 lab=vss}
T {open while clk is high and a = 0} 820 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1300 0 0 {name=M35 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1300 0 0 {name=l137 lab=m0b}
C {lab_pin.sym} 1340 1270 0 1 {name=l138 lab=t0p}
C {lab_pin.sym} 1340 1330 0 1 {name=l139 lab=d}
C {lab_pin.sym} 1340 1300 0 1 {name=l140 lab=vdd}
T {four times the nfet, d rises in time at ss with 60 fF} 1380 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1300 0 0 {name=M36 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1300 0 0 {name=l141 lab=en0b}
C {lab_pin.sym} 1900 1270 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 1900 1330 0 1 {name=l143 lab=t0p}
C {lab_pin.sym} 1900 1300 0 1 {name=l144 lab=vdd}
T {open while clk is high and a = 0} 1940 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=M37 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=l145 lab=m1b}
C {lab_pin.sym} 220 1470 0 1 {name=l146 lab=d}
C {lab_pin.sym} 220 1530 0 1 {name=l147 lab=t1n}
C {lab_pin.sym} 220 1500 0 1 {name=l148 lab=vss}
T {output latch, tristate for a = 1, data next to d} 260 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 1500 0 0 {name=M38 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1500 0 0 {name=l149 lab=en1}
C {lab_pin.sym} 780 1470 0 1 {name=l150 lab=t1n}
C {lab_pin.sym} 780 1530 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 780 1500 0 1 {name=l152 lab=vss}
T {open while clk is high and a = 1} 820 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1500 0 0 {name=M39 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1500 0 0 {name=l153 lab=m1b}
C {lab_pin.sym} 1340 1470 0 1 {name=l154 lab=t1p}
C {lab_pin.sym} 1340 1530 0 1 {name=l155 lab=d}
C {lab_pin.sym} 1340 1500 0 1 {name=l156 lab=vdd}
T {four times the nfet, d rises in time at ss with 60 fF} 1380 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1500 0 0 {name=M40 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1500 0 0 {name=l157 lab=en1b}
C {lab_pin.sym} 1900 1470 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1900 1530 0 1 {name=l159 lab=t1p}
C {lab_pin.sym} 1900 1500 0 1 {name=l160 lab=vdd}
T {open while clk is high and a = 1} 1940 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1700 0 0 {name=l161 lab=d}
C {lab_pin.sym} 220 1670 0 1 {name=l162 lab=keep}
C {lab_pin.sym} 220 1730 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 220 1700 0 1 {name=l164 lab=vss}
T {keeper sense inverter} 260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1700 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1700 0 0 {name=l165 lab=d}
C {lab_pin.sym} 780 1670 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 780 1730 0 1 {name=l167 lab=keep}
C {lab_pin.sym} 780 1700 0 1 {name=l168 lab=vdd}
T {keeper sense inverter} 820 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1700 0 0 {name=M43 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1700 0 0 {name=l169 lab=keep}
C {lab_pin.sym} 1340 1670 0 1 {name=l170 lab=d}
C {lab_pin.sym} 1340 1730 0 1 {name=l171 lab=kn}
C {lab_pin.sym} 1340 1700 0 1 {name=l172 lab=vss}
T {weak keeper, long L, so a late enable wins} 1380 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1700 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1700 0 0 {name=l173 lab=clkb}
C {lab_pin.sym} 1900 1670 0 1 {name=l174 lab=kn}
C {lab_pin.sym} 1900 1730 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 1900 1700 0 1 {name=l176 lab=vss}
T {keeper off while clk is high} 1940 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1900 0 0 {name=M45 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1900 0 0 {name=l177 lab=keep}
C {lab_pin.sym} 220 1870 0 1 {name=l178 lab=kp}
C {lab_pin.sym} 220 1930 0 1 {name=l179 lab=d}
C {lab_pin.sym} 220 1900 0 1 {name=l180 lab=vdd}
T {weak keeper, long L} 260 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 1900 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1900 0 0 {name=l181 lab=clk}
C {lab_pin.sym} 780 1870 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 780 1930 0 1 {name=l183 lab=kp}
C {lab_pin.sym} 780 1900 0 1 {name=l184 lab=vdd}
T {keeper off while clk is high} 820 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1900 0 0 {name=M47 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1900 0 0 {name=l185 lab=clkb}
C {lab_pin.sym} 1340 1870 0 1 {name=l186 lab=self}
C {lab_pin.sym} 1340 1930 0 1 {name=l187 lab=d}
C {lab_pin.sym} 1340 1900 0 1 {name=l188 lab=vss}
T {self latch input, open while clk is low} 1380 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 1900 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 1900 0 0 {name=l189 lab=clk}
C {lab_pin.sym} 1900 1870 0 1 {name=l190 lab=self}
C {lab_pin.sym} 1900 1930 0 1 {name=l191 lab=d}
C {lab_pin.sym} 1900 1900 0 1 {name=l192 lab=vdd}
T {pfet half of the pass gate} 1940 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2100 0 0 {name=l193 lab=self}
C {lab_pin.sym} 220 2070 0 1 {name=l194 lab=selfb}
C {lab_pin.sym} 220 2130 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 220 2100 0 1 {name=l196 lab=vss}
T {drives four AOI inputs} 260 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2100 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2100 0 0 {name=l197 lab=self}
C {lab_pin.sym} 780 2070 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 780 2130 0 1 {name=l199 lab=selfb}
C {lab_pin.sym} 780 2100 0 1 {name=l200 lab=vdd}
T {twice the nfet for equal edges} 820 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2100 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 2100 0 0 {name=l201 lab=selfb}
C {lab_pin.sym} 1340 2070 0 1 {name=l202 lab=dself}
C {lab_pin.sym} 1340 2130 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1340 2100 0 1 {name=l204 lab=vss}
T {drives four AOI inputs} 1380 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 2100 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 2100 0 0 {name=l205 lab=selfb}
C {lab_pin.sym} 1900 2070 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 1900 2130 0 1 {name=l207 lab=dself}
C {lab_pin.sym} 1900 2100 0 1 {name=l208 lab=vdd}
T {twice the nfet for equal edges} 1940 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 2300 0 0 {name=l209 lab=clk}
C {lab_pin.sym} 220 2270 0 1 {name=l210 lab=self}
C {lab_pin.sym} 220 2330 0 1 {name=l211 lab=dself}
C {lab_pin.sym} 220 2300 0 1 {name=l212 lab=vss}
T {self latch feedback, closed while clk is low} 260 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 2300 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2300 0 0 {name=l213 lab=clkb}
C {lab_pin.sym} 780 2270 0 1 {name=l214 lab=self}
C {lab_pin.sym} 780 2330 0 1 {name=l215 lab=dself}
C {lab_pin.sym} 780 2300 0 1 {name=l216 lab=vdd}
T {pfet half of the feedback gate} 820 2240 0 0 0.2 0.2 {}
