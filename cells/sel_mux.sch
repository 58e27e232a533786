v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sel_mux.sch : speculative select mux with output and self latches
============================================================} 0 -260 0 0 0.3 0.3 {}
T {Clock, dother and lane enables} 0 -80 0 0 0.3 0.3 {}
T {twice the nfet for equal edges} 310 70 0 0 0.2 0.2 {}
T {local complement for the latch gates} 310 210 0 0 0.2 0.2 {}
T {static during evaluation, kept small} 870 70 0 0 0.2 0.2 {}
T {static during evaluation, kept small} 870 210 0 0 0.2 0.2 {}
T {twice the nfet for equal edges} 1950 70 0 0 0.2 0.2 {}
T {true enable for the nfet side} 1950 210 0 0 0.2 0.2 {}
T {NAND pull-up} 1310 70 0 0 0.2 0.2 {}
T {NAND pull-up} 1650 70 0 0 0.2 0.2 {}
T {second stage enable, clk and a = 0} 1310 210 0 0 0.2 0.2 {}
T {a is steady while clk is high} 1310 330 0 0 0.2 0.2 {}
T {twice the nfet for equal edges} 3030 70 0 0 0.2 0.2 {}
T {true enable for the nfet side} 3030 210 0 0 0.2 0.2 {}
T {NAND pull-up} 2390 70 0 0 0.2 0.2 {}
T {NAND pull-up} 2730 70 0 0 0.2 0.2 {}
T {second stage enable, clk and a = 1} 2390 210 0 0 0.2 0.2 {}
T {a is steady while clk is high} 2390 330 0 0 0.2 0.2 {}
T {Lane for a = 0} 0 460 0 0 0.3 0.3 {}
T {Lane for a = 1} 0 1120 0 0 0.3 0.3 {}
T {pfet stack, sized for the rising edge} 310 590 0 0 0.2 0.2 {}
T {parallel to M11} 830 590 0 0 0.2 0.2 {}
T {pfet stack, sized for the rising edge} 310 710 0 0 0.2 0.2 {}
T {parallel to M9} 830 710 0 0 0.2 0.2 {}
T {first stage AOI, b = 0, slicer next to the output} 310 850 0 0 0.2 0.2 {}
T {first stage AOI, b = 1, slicer next to the output} 830 850 0 0 0.2 0.2 {}
T {enables q00 when b = 0} 310 970 0 0 0.2 0.2 {}
T {enables q01 when b = 1} 830 970 0 0 0.2 0.2 {}
T {open while clk is high and a = 0} 1350 590 0 0 0.2 0.2 {}
T {four times the nfet, d rises in time at ss with 60 fF} 1350 710 0 0 0.2 0.2 {}
T {output latch, tristate for a = 0, data next to d} 1350 850 0 0 0.2 0.2 {}
T {open while clk is high and a = 0} 1350 970 0 0 0.2 0.2 {}
T {pfet stack, sized for the rising edge} 310 1250 0 0 0.2 0.2 {}
T {parallel to M19} 830 1250 0 0 0.2 0.2 {}
T {pfet stack, sized for the rising edge} 310 1370 0 0 0.2 0.2 {}
T {parallel to M17} 830 1370 0 0 0.2 0.2 {}
T {first stage AOI, b = 0, slicer next to the output} 310 1510 0 0 0.2 0.2 {}
T {first stage AOI, b = 1, slicer next to the output} 830 1510 0 0 0.2 0.2 {}
T {enables q10 when b = 0} 310 1630 0 0 0.2 0.2 {}
T {enables q11 when b = 1} 830 1630 0 0 0.2 0.2 {}
T {open while clk is high and a = 1} 1350 1250 0 0 0.2 0.2 {}
T {four times the nfet, d rises in time at ss with 60 fF} 1350 1370 0 0 0.2 0.2 {}
T {output latch, tristate for a = 1, data next to d} 1350 1510 0 0 0.2 0.2 {}
T {open while clk is high and a = 1} 1350 1630 0 0 0.2 0.2 {}
T {Keeper on d} 1940 460 0 0 0.3 0.3 {}
T {keeper sense inverter} 2110 710 0 0 0.2 0.2 {}
T {keeper sense inverter} 2110 850 0 0 0.2 0.2 {}
T {keeper off while clk is high} 2550 590 0 0 0.2 0.2 {}
T {weak keeper, long L} 2550 710 0 0 0.2 0.2 {}
T {weak keeper, long L, so a late enable wins} 2550 850 0 0 0.2 0.2 {}
T {keeper off while clk is high} 2550 970 0 0 0.2 0.2 {}
T {Self latch} 1860 1120 0 0 0.3 0.3 {}
T {pfet half of the pass gate} 1940 1545 0 0 0.2 0.2 {}
T {self latch input, open while clk is low} 2200 1545 0 0 0.2 0.2 {}
T {pfet half of the feedback gate} 2480 1545 0 0 0.2 0.2 {}
T {self latch feedback, closed while clk is low} 2740 1545 0 0 0.2 0.2 {}
T {twice the nfet for equal edges} 3190 1250 0 0 0.2 0.2 {}
T {drives four AOI inputs} 3190 1390 0 0 0.2 0.2 {}
T {twice the nfet for equal edges} 3630 1250 0 0 0.2 0.2 {}
T {drives four AOI inputs} 3630 1390 0 0 0.2 0.2 {}
N 0 0 200 0 {}
N 200 0 760 0 {}
N 760 0 1200 0 {}
N 1200 0 1540 0 {}
N 1540 0 1840 0 {}
N 1840 0 2280 0 {}
N 2280 0 2620 0 {}
N 2620 0 2920 0 {}
N 0 420 200 420 {}
N 200 420 760 420 {}
N 760 420 1200 420 {}
N 1200 420 1840 420 {}
N 1840 420 2280 420 {}
N 2280 420 2920 420 {}
N 200 50 200 0 {}
N 200 110 200 150 {}
N 200 150 200 190 {}
N 160 80 160 150 {}
N 160 150 160 220 {}
N 200 250 200 420 {}
N 0 150 160 150 {}
N 200 150 260 150 {}
N 760 50 760 0 {}
N 760 110 760 150 {}
N 760 150 760 190 {}
N 720 80 720 150 {}
N 720 150 720 220 {}
N 760 250 760 420 {}
N 620 150 720 150 {}
N 760 150 820 150 {}
N 1200 50 1200 0 {}
N 1540 50 1540 0 {}
N 1200 110 1200 150 {}
N 1200 150 1200 190 {}
N 1540 110 1540 150 {}
N 1200 250 1200 310 {}
N 1200 370 1200 420 {}
N 1160 80 1160 220 {}
N 1840 50 1840 0 {}
N 1840 110 1840 150 {}
N 1840 150 1840 190 {}
N 1800 80 1800 150 {}
N 1800 150 1800 220 {}
N 1840 250 1840 420 {}
N 1200 150 1540 150 {}
N 1540 150 1600 150 {}
N 1600 150 1800 150 {}
N 1600 150 1600 180 {}
N 1840 150 1900 150 {}
N 2280 50 2280 0 {}
N 2620 50 2620 0 {}
N 2280 110 2280 150 {}
N 2280 150 2280 190 {}
N 2620 110 2620 150 {}
N 2280 250 2280 310 {}
N 2280 370 2280 420 {}
N 2240 80 2240 220 {}
N 2920 50 2920 0 {}
N 2920 110 2920 150 {}
N 2920 150 2920 190 {}
N 2880 80 2880 150 {}
N 2880 150 2880 220 {}
N 2920 250 2920 420 {}
N 2280 150 2620 150 {}
N 2620 150 2680 150 {}
N 2680 150 2880 150 {}
N 2680 150 2680 180 {}
N 2920 150 2980 150 {}
N 0 520 200 520 {}
N 200 520 720 520 {}
N 720 520 1240 520 {}
N 0 1080 200 1080 {}
N 200 1080 720 1080 {}
N 720 1080 1240 1080 {}
N 200 570 200 520 {}
N 200 630 200 660 {}
N 200 660 200 690 {}
N 200 750 200 820 {}
N 200 820 200 830 {}
N 200 890 200 950 {}
N 200 1010 200 1080 {}
N 720 570 720 520 {}
N 720 630 720 660 {}
N 720 660 720 690 {}
N 720 750 720 820 {}
N 720 820 720 830 {}
N 720 890 720 950 {}
N 720 1010 720 1080 {}
N 200 660 720 660 {}
N 160 720 160 770 {}
N 160 770 160 860 {}
N 0 770 160 770 {}
N 0 600 160 600 {}
N 1240 570 1240 520 {}
N 1240 630 1240 690 {}
N 1240 750 1240 770 {}
N 1240 770 1240 830 {}
N 1240 890 1240 950 {}
N 1240 1010 1240 1080 {}
N 1200 720 1200 820 {}
N 1200 820 1200 860 {}
N 200 820 720 820 {}
N 720 820 1200 820 {}
N 1240 770 1700 770 {}
N 0 1180 200 1180 {}
N 200 1180 720 1180 {}
N 720 1180 1240 1180 {}
N 0 1740 200 1740 {}
N 200 1740 720 1740 {}
N 720 1740 1240 1740 {}
N 200 1230 200 1180 {}
N 200 1290 200 1320 {}
N 200 1320 200 1350 {}
N 200 1410 200 1480 {}
N 200 1480 200 1490 {}
N 200 1550 200 1610 {}
N 200 1670 200 1740 {}
N 720 1230 720 1180 {}
N 720 1290 720 1320 {}
N 720 1320 720 1350 {}
N 720 1410 720 1480 {}
N 720 1480 720 1490 {}
N 720 1550 720 1610 {}
N 720 1670 720 1740 {}
N 200 1320 720 1320 {}
N 160 1380 160 1430 {}
N 160 1430 160 1520 {}
N 0 1430 160 1430 {}
N 0 1260 160 1260 {}
N 1240 1230 1240 1180 {}
N 1240 1290 1240 1350 {}
N 1240 1410 1240 1430 {}
N 1240 1430 1240 1490 {}
N 1240 1550 1240 1610 {}
N 1240 1670 1240 1740 {}
N 1200 1380 1200 1480 {}
N 1200 1480 1200 1520 {}
N 200 1480 720 1480 {}
N 720 1480 1200 1480 {}
N 1240 1430 1700 1430 {}
N 1940 520 2000 520 {}
N 2000 520 2440 520 {}
N 1940 1080 2000 1080 {}
N 2000 1080 2440 1080 {}
N 2000 690 2000 520 {}
N 2000 750 2000 790 {}
N 2000 790 2000 830 {}
N 1960 720 1960 790 {}
N 1960 790 1960 860 {}
N 2000 890 2000 1080 {}
N 1700 790 1960 790 {}
N 2440 570 2440 520 {}
N 2440 630 2440 690 {}
N 2440 750 2440 790 {}
N 2440 790 2440 830 {}
N 2440 890 2440 950 {}
N 2440 1010 2440 1080 {}
N 2400 720 2400 790 {}
N 2400 790 2400 860 {}
N 2000 790 2400 790 {}
N 2440 790 2860 790 {}
N 3020 1180 3080 1180 {}
N 3080 1180 3520 1180 {}
N 3020 1500 3080 1500 {}
N 3080 1500 3520 1500 {}
N 1700 730 1700 770 {}
N 1700 770 1700 790 {}
N 1700 790 1700 1430 {}
N 1700 1430 1700 1530 {}
N 1960 1430 1960 1330 {}
N 2220 1430 2220 1330 {}
N 1960 1490 1960 1530 {}
N 1960 1530 2220 1530 {}
N 2220 1530 2220 1490 {}
N 1700 1530 1960 1530 {}
N 2500 1430 2500 1330 {}
N 2760 1430 2760 1330 {}
N 2500 1490 2500 1530 {}
N 2500 1530 2760 1530 {}
N 2760 1530 2760 1490 {}
N 2440 1530 2500 1530 {}
N 3080 1230 3080 1180 {}
N 3080 1290 3080 1330 {}
N 3080 1330 3080 1370 {}
N 3040 1260 3040 1330 {}
N 3040 1330 3040 1400 {}
N 3080 1430 3080 1500 {}
N 1960 1330 2220 1330 {}
N 2220 1330 2500 1330 {}
N 2500 1330 2760 1330 {}
N 2760 1330 3040 1330 {}
N 3520 1230 3520 1180 {}
N 3520 1290 3520 1330 {}
N 3520 1330 3520 1370 {}
N 3480 1260 3480 1330 {}
N 3480 1330 3480 1400 {}
N 3520 1430 3520 1500 {}
N 3080 1330 3140 1330 {}
N 3140 1330 3480 1330 {}
N 3140 1330 3140 1360 {}
N 3520 1330 3820 1330 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 420 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 150 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 770 0 0 {name=p4 lab=q00}
C {ipin.sym} 0 600 0 0 {name=p5 lab=q01}
C {ipin.sym} 0 1430 0 0 {name=p6 lab=q10}
C {ipin.sym} 0 1260 0 0 {name=p7 lab=q11}
C {ipin.sym} 620 150 0 0 {name=p8 lab=dother}
C {opin.sym} 2860 790 0 0 {name=p9 lab=d}
C {opin.sym} 3820 1330 0 0 {name=p10 lab=dself}
C {sky130_fd_pr/nfet_01v8.sym} 180 220 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 80 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 220 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 80 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 860 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 980 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 860 0 0 {name=M7 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 980 0 0 {name=M8 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 720 0 0 {name=M9 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 720 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 600 0 0 {name=M11 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=M12 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 1520 0 0 {name=M13 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 1640 0 0 {name=M14 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1520 0 0 {name=M15 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1640 0 0 {name=M16 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 1380 0 0 {name=M17 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 1380 0 0 {name=M18 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 180 1260 0 0 {name=M19 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 1260 0 0 {name=M20 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 220 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 340 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1180 80 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1520 80 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 220 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1820 80 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 220 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 340 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 80 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 80 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 220 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2900 80 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 860 0 0 {name=M33 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 980 0 0 {name=M34 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 720 0 0 {name=M35 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 600 0 0 {name=M36 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1520 0 0 {name=M37 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1640 0 0 {name=M38 L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1380 0 0 {name=M39 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1260 0 0 {name=M40 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 860 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1980 720 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 860 0 0 {name=M43 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 980 0 0 {name=M44 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 720 0 0 {name=M45 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2420 600 0 0 {name=M46 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1460 0 1 {name=M47 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1940 1460 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3060 1400 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3060 1260 0 0 {name=M50 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1400 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1260 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1460 0 1 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2480 1460 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 200 220 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 260 150 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 760 80 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 760 220 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l6 lab=dotherb}
C {lab_pin.sym} 1200 80 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 1540 80 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 1200 220 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1200 340 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1160 80 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 1500 80 0 0 {name=l12 lab=dotherb}
C {lab_pin.sym} 1160 340 0 0 {name=l13 lab=dotherb}
C {lab_pin.sym} 1840 80 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1840 220 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1600 180 0 1 {name=l16 lab=en0b}
C {lab_pin.sym} 1900 150 0 1 {name=l17 lab=en0}
C {lab_pin.sym} 2280 80 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 2620 80 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2280 220 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 2280 340 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 2240 80 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 2580 80 0 0 {name=l23 lab=dother}
C {lab_pin.sym} 2240 340 0 0 {name=l24 lab=dother}
C {lab_pin.sym} 2920 80 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2920 220 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2680 180 0 1 {name=l27 lab=en1b}
C {lab_pin.sym} 2980 150 0 1 {name=l28 lab=en1}
C {lab_pin.sym} 0 520 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 0 1080 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 200 600 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 720 600 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 200 720 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 720 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 200 860 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 720 860 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 200 980 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 720 980 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 680 860 0 0 {name=l39 lab=q01}
C {lab_pin.sym} 160 980 0 0 {name=l40 lab=selfb}
C {lab_pin.sym} 680 720 0 0 {name=l41 lab=selfb}
C {lab_pin.sym} 680 600 0 0 {name=l42 lab=dself}
C {lab_pin.sym} 680 980 0 0 {name=l43 lab=dself}
C {lab_pin.sym} 1240 600 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1240 720 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1240 860 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1240 980 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1200 600 0 0 {name=l48 lab=en0b}
C {lab_pin.sym} 1200 980 0 0 {name=l49 lab=en0}
C {lab_pin.sym} 0 1180 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 0 1740 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 200 1260 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 720 1260 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 200 1380 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 720 1380 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 200 1520 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 720 1520 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 200 1640 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 720 1640 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 680 1520 0 0 {name=l60 lab=q11}
C {lab_pin.sym} 160 1640 0 0 {name=l61 lab=selfb}
C {lab_pin.sym} 680 1380 0 0 {name=l62 lab=selfb}
C {lab_pin.sym} 680 1260 0 0 {name=l63 lab=dself}
C {lab_pin.sym} 680 1640 0 0 {name=l64 lab=dself}
C {lab_pin.sym} 1240 1260 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1240 1380 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1240 1520 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1240 1640 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1200 1260 0 0 {name=l69 lab=en1b}
C {lab_pin.sym} 1200 1640 0 0 {name=l70 lab=en1}
C {lab_pin.sym} 1940 520 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1940 1080 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2000 720 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2000 860 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2440 600 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2440 720 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2440 860 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2440 980 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 2400 600 0 0 {name=l79 lab=clk}
C {lab_pin.sym} 2400 980 0 0 {name=l80 lab=clkb}
C {lab_pin.sym} 3020 1180 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3020 1500 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1700 730 0 1 {name=l83 lab=d}
C {lab_pin.sym} 1960 1460 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 2220 1460 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1920 1460 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 2260 1460 0 1 {name=l87 lab=clkb}
C {lab_pin.sym} 2500 1460 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2760 1460 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2460 1460 0 0 {name=l90 lab=clkb}
C {lab_pin.sym} 2800 1460 0 1 {name=l91 lab=clk}
C {lab_pin.sym} 2440 1530 0 0 {name=l92 lab=dself}
C {lab_pin.sym} 3080 1260 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 3080 1400 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 3520 1260 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 3520 1400 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 3140 1360 0 1 {name=l97 lab=selfb}
