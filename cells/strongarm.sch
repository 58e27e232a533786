v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
strongarm.sch : StrongARM slicer with NAND SR latch
============================================================} -500 -620 0 0 0.3 0.3 {}
T {Regeneration core} -400 -360 0 0 0.3 0.3 {}
T {clears the pair drains against memory} -90 -230 0 1 0.2 0.2 {}
T {precharge settles within 2 mV in half a period} 170 -165 0 0 0.2 0.2 {}
T {cross-coupled pfet} 570 -245 0 0 0.2 0.2 {}
T {cross-coupled pfet} 830 -245 0 1 0.2 0.2 {}
T {matched to M8} 1230 -125 0 1 0.2 0.2 {}
T {matched to M10} 1490 -230 0 0 0.2 0.2 {}
T {lvt cross pair for early regeneration} 410 -110 0 1 0.2 0.2 {}
T {matched to M4} 990 -110 0 0 0.2 0.2 {}
T {lvt pair keeps headroom at 1.0 V input} 460 20 0 1 0.2 0.2 {}
T {matched to M2} 940 20 0 0 0.2 0.2 {}
T {tail switch, sized for 80 ps regeneration at ss} 810 180 0 0 0.2 0.2 {}
T {Buffers and NAND to q} 1640 -360 0 0 0.3 0.3 {}
T {Buffers and NAND to qb} 1640 170 0 0 0.3 0.3 {}
T {strong pull-up trips early on a falling outn} 1810 -230 0 0 0.2 0.2 {}
T {buffer skewed high, keeps latch load off outn} 1810 -90 0 0 0.2 0.2 {}
T {weak pull-up, precharge edge is not timed} 2250 -230 0 0 0.2 0.2 {}
T {second buffer skewed low} 2250 -90 0 0 0.2 0.2 {}
T {set pull-up, one gate to a rising q} 2690 -230 0 0 0.2 0.2 {}
T {weak hold, loses to M28} 3090 -230 0 0 0.2 0.2 {}
T {hold stack, late input on top} 3090 -90 0 0 0.2 0.2 {}
T {hold stack} 3090 30 0 0 0.2 0.2 {}
T {direct reset, one gate to a falling q} 3410 30 0 0 0.2 0.2 {}
T {matched to M13} 1810 290 0 0 0.2 0.2 {}
T {matched to M12} 1810 430 0 0 0.2 0.2 {}
T {matched to M17} 2250 290 0 0 0.2 0.2 {}
T {matched to M16} 2250 430 0 0 0.2 0.2 {}
T {matched to M20} 2690 290 0 0 0.2 0.2 {}
T {matched to M21} 3090 290 0 0 0.2 0.2 {}
T {matched to M22} 3090 430 0 0 0.2 0.2 {}
T {matched to M23} 3090 550 0 0 0.2 0.2 {}
T {matched to M28} 3410 550 0 0 0.2 0.2 {}
N -400 270 700 270 {}
N 0 -250 0 -300 {}
N 160 -250 160 -300 {}
N 520 -250 520 -300 {}
N 880 -250 880 -300 {}
N 1240 -250 1240 -300 {}
N 1400 -250 1400 -300 {}
N 520 -190 520 -180 {}
N 520 -180 520 -130 {}
N 880 -190 880 -140 {}
N 880 -140 880 -130 {}
N 560 -220 560 -140 {}
N 560 -140 560 -100 {}
N 840 -220 840 -180 {}
N 840 -180 840 -100 {}
N 160 -190 160 -180 {}
N 160 -180 520 -180 {}
N 520 -180 840 -180 {}
N 1240 -190 1240 -140 {}
N 1240 -140 880 -140 {}
N 880 -140 560 -140 {}
N 520 -70 520 -20 {}
N 520 -20 520 30 {}
N 880 -70 880 -20 {}
N 880 -20 880 30 {}
N 0 -190 0 -20 {}
N 0 -20 520 -20 {}
N 1400 -190 1400 -20 {}
N 1400 -20 880 -20 {}
N -400 60 480 60 {}
N 920 60 1080 60 {}
N 520 90 520 130 {}
N 520 130 700 130 {}
N 700 130 880 130 {}
N 880 130 880 90 {}
N 700 130 700 160 {}
N 700 220 700 270 {}
N -400 190 660 190 {}
N 1640 -300 1700 -300 {}
N 1700 -300 2140 -300 {}
N 2140 -300 2580 -300 {}
N 2580 -300 2980 -300 {}
N 1640 120 1700 120 {}
N 1700 120 2140 120 {}
N 2140 120 2980 120 {}
N 2980 120 3300 120 {}
N 1700 -250 1700 -300 {}
N 1700 -190 1700 -150 {}
N 1700 -150 1700 -110 {}
N 1660 -220 1660 -150 {}
N 1660 -150 1660 -80 {}
N 1700 -50 1700 120 {}
N 2140 -250 2140 -300 {}
N 2140 -190 2140 -150 {}
N 2140 -150 2140 -110 {}
N 2100 -220 2100 -150 {}
N 2100 -150 2100 -80 {}
N 2140 -50 2140 120 {}
N 1620 -150 1660 -150 {}
N 1700 -150 1760 -150 {}
N 1760 -150 2100 -150 {}
N 1760 -150 1760 -120 {}
N 2580 -250 2580 -300 {}
N 2980 -250 2980 -300 {}
N 2580 -190 2580 -170 {}
N 2580 -170 2980 -170 {}
N 2980 -190 2980 -170 {}
N 2980 -170 2980 -110 {}
N 2980 -50 2980 10 {}
N 2980 70 2980 120 {}
N 3300 70 3300 120 {}
N 3300 10 3300 -170 {}
N 3300 -170 2980 -170 {}
N 3300 -170 3500 -170 {}
N 2140 -150 2540 -150 {}
N 2540 -220 2540 -150 {}
N 2540 -150 2540 40 {}
N 2540 40 2940 40 {}
N 1640 220 1700 220 {}
N 1700 220 2140 220 {}
N 2140 220 2580 220 {}
N 2580 220 2980 220 {}
N 1640 640 1700 640 {}
N 1700 640 2140 640 {}
N 2140 640 2980 640 {}
N 2980 640 3300 640 {}
N 1700 270 1700 220 {}
N 1700 330 1700 370 {}
N 1700 370 1700 410 {}
N 1660 300 1660 370 {}
N 1660 370 1660 440 {}
N 1700 470 1700 640 {}
N 2140 270 2140 220 {}
N 2140 330 2140 370 {}
N 2140 370 2140 410 {}
N 2100 300 2100 370 {}
N 2100 370 2100 440 {}
N 2140 470 2140 640 {}
N 1620 370 1660 370 {}
N 1700 370 1760 370 {}
N 1760 370 2100 370 {}
N 1760 370 1760 400 {}
N 2580 270 2580 220 {}
N 2980 270 2980 220 {}
N 2580 330 2580 350 {}
N 2580 350 2980 350 {}
N 2980 330 2980 350 {}
N 2980 350 2980 410 {}
N 2980 470 2980 530 {}
N 2980 590 2980 640 {}
N 3300 590 3300 640 {}
N 3300 530 3300 350 {}
N 3300 350 2980 350 {}
N 3300 350 3500 350 {}
N 2140 370 2540 370 {}
N 2540 300 2540 370 {}
N 2540 370 2540 560 {}
N 2540 560 2940 560 {}
N -400 -300 0 -300 {}
N 0 -300 160 -300 {}
N 160 -300 520 -300 {}
N 520 -300 880 -300 {}
N 880 -300 1240 -300 {}
N 1240 -300 1400 -300 {}
N 1400 -300 1640 -300 {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 270 0 1 {name=p2 lab=vss}
C {ipin.sym} -400 190 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 60 0 0 {name=p4 lab=inp}
C {ipin.sym} 1080 60 0 1 {name=p5 lab=inn}
C {opin.sym} 3500 -170 0 0 {name=p6 lab=q}
C {opin.sym} 3500 350 0 0 {name=p7 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 680 190 0 0 {name=M1 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 60 0 0 {name=M2 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 60 0 1 {name=M3 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -100 0 1 {name=M4 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -100 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -220 0 1 {name=M6 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -220 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -220 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -220 0 1 {name=M9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 -220 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -220 0 1 {name=M11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -80 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -220 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 300 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -80 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -220 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 440 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 300 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -220 0 0 {name=M20 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2960 -220 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -80 0 0 {name=M22 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 40 0 0 {name=M23 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 300 0 0 {name=M24 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2960 300 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 440 0 0 {name=M26 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 560 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3280 40 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3280 560 0 0 {name=M29 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -220 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 160 -220 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 520 -220 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 880 -220 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 1240 -220 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 1400 -220 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} -40 -220 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 120 -220 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 1280 -220 0 1 {name=l9 lab=clk}
C {lab_pin.sym} 1440 -220 0 1 {name=l10 lab=clk}
C {lab_pin.sym} 520 -100 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 880 -100 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 160 -180 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 1240 -140 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 520 60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 60 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 700 190 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1640 120 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1700 -220 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 -80 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2140 -220 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2140 -80 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1620 -150 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 1760 -120 0 1 {name=l24 lab=bn}
C {lab_pin.sym} 2580 -220 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2980 -220 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2980 -80 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2980 40 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 3300 40 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2940 -220 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 2940 -80 0 0 {name=l31 lab=qb}
C {lab_pin.sym} 3260 40 0 0 {name=l32 lab=bp}
C {lab_pin.sym} 1640 640 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1640 220 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1700 300 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1700 440 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2140 300 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2140 440 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1620 370 0 0 {name=l39 lab=outp}
C {lab_pin.sym} 1760 400 0 1 {name=l40 lab=bp}
C {lab_pin.sym} 2580 300 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2980 300 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2980 440 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2980 560 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 3300 560 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2940 300 0 0 {name=l46 lab=q}
C {lab_pin.sym} 2940 440 0 0 {name=l47 lab=q}
C {lab_pin.sym} 3260 560 0 0 {name=l48 lab=bn}
