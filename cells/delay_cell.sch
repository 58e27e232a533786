v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
delay_cell.sch : inverting delay cell with eight switched MOS loads
============================================================} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -120 0 0 0 {name=p3 lab=in}
C {opin.sym} 920 0 0 0 {name=p4 lab=out}
C {ipin.sym} 2700 440 0 0 {name=p5 lab=load7}
C {ipin.sym} 2360 440 0 0 {name=p6 lab=load6}
C {ipin.sym} 2020 440 0 0 {name=p7 lab=load5}
C {ipin.sym} 1680 440 0 0 {name=p8 lab=load4}
C {ipin.sym} 1340 440 0 0 {name=p9 lab=load3}
C {ipin.sym} 1000 440 0 0 {name=p10 lab=load2}
C {ipin.sym} 660 440 0 0 {name=p11 lab=load1}
C {ipin.sym} 320 440 0 0 {name=p12 lab=load0}
C {sky130_fd_pr/pfet_01v8.sym} 0 -70 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -70 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 70 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -70 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 70 0 0 {name=MN3 L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 560 2 1 {name=MC0a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=MC0b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 560 2 1 {name=MC1a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 320 0 0 {name=MC1b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 560 2 1 {name=MC2a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 320 0 0 {name=MC2b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 560 2 1 {name=MC3a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 320 0 0 {name=MC3b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 560 2 1 {name=MC4a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 320 0 0 {name=MC4b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 560 2 1 {name=MC5a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 320 0 0 {name=MC5b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 560 2 1 {name=MC6a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2440 320 0 0 {name=MC6b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 560 2 1 {name=MC7a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2780 320 0 0 {name=MC7b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 100 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 100 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 70 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 820 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 70 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 420 320 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 560 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 760 320 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 760 560 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1100 320 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1100 560 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1440 320 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1440 560 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1780 320 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1780 560 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2120 320 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2120 560 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2460 320 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 2460 560 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2800 320 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2800 560 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 2960 240 0 1 {name=l29 lab=second}
C {lab_pin.sym} 2960 640 0 1 {name=l30 lab=first}
T {pmos twice the nfet for equal edges} -40 -160 0 0 0.2 0.2 {}
T {pmos twice the nfet for equal edges} 360 -160 0 0 0.2 0.2 {}
T {drives the next cell} 760 -160 0 0 0.2 0.2 {}
T {slow fall trims the clock duty} 760 130 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on first} 390 390 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on second} 390 470 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on first} 730 390 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on second} 730 470 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on first} 1070 390 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on second} 1070 470 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on first} 1410 390 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on second} 1410 470 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on first} 1750 390 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on second} 1750 470 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on first} 2090 390 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on second} 2090 470 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on first} 2430 390 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on second} 2430 470 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on first} 2770 390 0 0 0.2 0.2 {}
T {gate area gives half a step, twin on second} 2770 470 0 0 0.2 0.2 {}
N -20 -70 -20 0 {}
N -20 0 -20 70 {}
N 20 -40 20 0 {}
N 20 0 20 40 {}
N 380 -70 380 0 {}
N 380 0 380 70 {}
N 420 -40 420 0 {}
N 420 0 420 40 {}
N 780 -70 780 0 {}
N 780 0 780 70 {}
N 820 -40 820 0 {}
N 820 0 820 40 {}
N -120 0 -20 0 {}
N 20 0 200 0 {}
N 200 0 380 0 {}
N 420 0 600 0 {}
N 600 0 780 0 {}
N 820 0 920 0 {}
N 420 290 420 240 {}
N 420 350 420 370 {}
N 420 370 540 370 {}
N 540 370 540 240 {}
N 420 590 420 640 {}
N 420 530 420 510 {}
N 420 510 540 510 {}
N 540 510 540 640 {}
N 380 320 380 440 {}
N 380 440 380 560 {}
N 320 440 380 440 {}
N 760 290 760 240 {}
N 760 350 760 370 {}
N 760 370 880 370 {}
N 880 370 880 240 {}
N 760 590 760 640 {}
N 760 530 760 510 {}
N 760 510 880 510 {}
N 880 510 880 640 {}
N 720 320 720 440 {}
N 720 440 720 560 {}
N 660 440 720 440 {}
N 1100 290 1100 240 {}
N 1100 350 1100 370 {}
N 1100 370 1220 370 {}
N 1220 370 1220 240 {}
N 1100 590 1100 640 {}
N 1100 530 1100 510 {}
N 1100 510 1220 510 {}
N 1220 510 1220 640 {}
N 1060 320 1060 440 {}
N 1060 440 1060 560 {}
N 1000 440 1060 440 {}
N 1440 290 1440 240 {}
N 1440 350 1440 370 {}
N 1440 370 1560 370 {}
N 1560 370 1560 240 {}
N 1440 590 1440 640 {}
N 1440 530 1440 510 {}
N 1440 510 1560 510 {}
N 1560 510 1560 640 {}
N 1400 320 1400 440 {}
N 1400 440 1400 560 {}
N 1340 440 1400 440 {}
N 1780 290 1780 240 {}
N 1780 350 1780 370 {}
N 1780 370 1900 370 {}
N 1900 370 1900 240 {}
N 1780 590 1780 640 {}
N 1780 530 1780 510 {}
N 1780 510 1900 510 {}
N 1900 510 1900 640 {}
N 1740 320 1740 440 {}
N 1740 440 1740 560 {}
N 1680 440 1740 440 {}
N 2120 290 2120 240 {}
N 2120 350 2120 370 {}
N 2120 370 2240 370 {}
N 2240 370 2240 240 {}
N 2120 590 2120 640 {}
N 2120 530 2120 510 {}
N 2120 510 2240 510 {}
N 2240 510 2240 640 {}
N 2080 320 2080 440 {}
N 2080 440 2080 560 {}
N 2020 440 2080 440 {}
N 2460 290 2460 240 {}
N 2460 350 2460 370 {}
N 2460 370 2580 370 {}
N 2580 370 2580 240 {}
N 2460 590 2460 640 {}
N 2460 530 2460 510 {}
N 2460 510 2580 510 {}
N 2580 510 2580 640 {}
N 2420 320 2420 440 {}
N 2420 440 2420 560 {}
N 2360 440 2420 440 {}
N 2800 290 2800 240 {}
N 2800 350 2800 370 {}
N 2800 370 2920 370 {}
N 2920 370 2920 240 {}
N 2800 590 2800 640 {}
N 2800 530 2800 510 {}
N 2800 510 2920 510 {}
N 2920 510 2920 640 {}
N 2760 320 2760 440 {}
N 2760 440 2760 560 {}
N 2700 440 2760 440 {}
N 420 240 2920 240 {}
N 600 0 600 240 {}
N 200 0 200 640 {}
N 200 640 2920 640 {}
N 2920 240 2960 240 {}
N 2920 640 2960 640 {}
