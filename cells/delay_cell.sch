v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
delay_cell.sch : inverting delay cell with eight switched MOS loads
============================================================} -400 -520 0 0 0.3 0.3 {}

C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {opin.sym} -400 -340 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=load7}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=load6}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=load5}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=load4}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=load3}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=load2}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=load1}
C {ipin.sym} -400 -180 0 0 {name=p12 lab=load0}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=first}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {pmos twice the nfet for equal edges} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=first}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {pmos twice the nfet for equal edges} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=first}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=second}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
T {pmos twice the nfet for equal edges} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=first}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 lab=second}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {pmos twice the nfet for equal edges} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=second}
C {lab_pin.sym} 2020 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=out}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vdd}
T {drives the next cell} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MN3 L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0.4143 nrs=0.4143 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l21 lab=second}
C {lab_pin.sym} 2520 -30 0 1 {name=l22 lab=out}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vss}
T {slow fall trims the clock duty} 2560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MC0a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l73 lab=load0}
C {lab_pin.sym} 20 170 0 1 {name=l74 lab=first}
C {lab_pin.sym} 20 230 0 1 {name=l75 lab=first}
C {lab_pin.sym} 20 200 0 1 {name=l76 lab=vss}
T {gate area gives half a step, twin on second} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MC0b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l77 lab=load0}
C {lab_pin.sym} 1020 170 0 1 {name=l78 lab=second}
C {lab_pin.sym} 1020 230 0 1 {name=l79 lab=second}
C {lab_pin.sym} 1020 200 0 1 {name=l80 lab=vss}
T {gate area gives half a step, twin on first} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MC1a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l81 lab=load1}
C {lab_pin.sym} 2020 170 0 1 {name=l82 lab=first}
C {lab_pin.sym} 2020 230 0 1 {name=l83 lab=first}
C {lab_pin.sym} 2020 200 0 1 {name=l84 lab=vss}
T {gate area gives half a step, twin on second} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=MC1b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l85 lab=load1}
C {lab_pin.sym} 3020 170 0 1 {name=l86 lab=second}
C {lab_pin.sym} 3020 230 0 1 {name=l87 lab=second}
C {lab_pin.sym} 3020 200 0 1 {name=l88 lab=vss}
T {gate area gives half a step, twin on first} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MC2a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 200 0 0 {name=l89 lab=load2}
C {lab_pin.sym} 4020 170 0 1 {name=l90 lab=first}
C {lab_pin.sym} 4020 230 0 1 {name=l91 lab=first}
C {lab_pin.sym} 4020 200 0 1 {name=l92 lab=vss}
T {gate area gives half a step, twin on second} 4060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 200 0 0 {name=MC2b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 200 0 0 {name=l93 lab=load2}
C {lab_pin.sym} 5020 170 0 1 {name=l94 lab=second}
C {lab_pin.sym} 5020 230 0 1 {name=l95 lab=second}
C {lab_pin.sym} 5020 200 0 1 {name=l96 lab=vss}
T {gate area gives half a step, twin on first} 5060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 200 0 0 {name=MC3a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 200 0 0 {name=l97 lab=load3}
C {lab_pin.sym} 6020 170 0 1 {name=l98 lab=first}
C {lab_pin.sym} 6020 230 0 1 {name=l99 lab=first}
C {lab_pin.sym} 6020 200 0 1 {name=l100 lab=vss}
T {gate area gives half a step, twin on second} 6060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 200 0 0 {name=MC3b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6980 200 0 0 {name=l101 lab=load3}
C {lab_pin.sym} 7020 170 0 1 {name=l102 lab=second}
C {lab_pin.sym} 7020 230 0 1 {name=l103 lab=second}
C {lab_pin.sym} 7020 200 0 1 {name=l104 lab=vss}
T {gate area gives half a step, twin on first} 7060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MC4a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l105 lab=load4}
C {lab_pin.sym} 20 370 0 1 {name=l106 lab=first}
C {lab_pin.sym} 20 430 0 1 {name=l107 lab=first}
C {lab_pin.sym} 20 400 0 1 {name=l108 lab=vss}
T {gate area gives half a step, twin on second} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MC4b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l109 lab=load4}
C {lab_pin.sym} 1020 370 0 1 {name=l110 lab=second}
C {lab_pin.sym} 1020 430 0 1 {name=l111 lab=second}
C {lab_pin.sym} 1020 400 0 1 {name=l112 lab=vss}
T {gate area gives half a step, twin on first} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MC5a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l113 lab=load5}
C {lab_pin.sym} 2020 370 0 1 {name=l114 lab=first}
C {lab_pin.sym} 2020 430 0 1 {name=l115 lab=first}
C {lab_pin.sym} 2020 400 0 1 {name=l116 lab=vss}
T {gate area gives half a step, twin on second} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MC5b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 400 0 0 {name=l117 lab=load5}
C {lab_pin.sym} 3020 370 0 1 {name=l118 lab=second}
C {lab_pin.sym} 3020 430 0 1 {name=l119 lab=second}
C {lab_pin.sym} 3020 400 0 1 {name=l120 lab=vss}
T {gate area gives half a step, twin on first} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MC6a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3980 400 0 0 {name=l121 lab=load6}
C {lab_pin.sym} 4020 370 0 1 {name=l122 lab=first}
C {lab_pin.sym} 4020 430 0 1 {name=l123 lab=first}
C {lab_pin.sym} 4020 400 0 1 {name=l124 lab=vss}
T {gate area gives half a step, twin on second} 4060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 400 0 0 {name=MC6b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 400 0 0 {name=l125 lab=load6}
C {lab_pin.sym} 5020 370 0 1 {name=l126 lab=second}
C {lab_pin.sym} 5020 430 0 1 {name=l127 lab=second}
C {lab_pin.sym} 5020 400 0 1 {name=l128 lab=vss}
T {gate area gives half a step, twin on first} 5060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 400 0 0 {name=MC7a L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5980 400 0 0 {name=l129 lab=load7}
C {lab_pin.sym} 6020 370 0 1 {name=l130 lab=first}
C {lab_pin.sym} 6020 430 0 1 {name=l131 lab=first}
C {lab_pin.sym} 6020 400 0 1 {name=l132 lab=vss}
T {gate area gives half a step, twin on second} 6060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 400 0 0 {name=MC7b L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6980 400 0 0 {name=l133 lab=load7}
C {lab_pin.sym} 7020 370 0 1 {name=l134 lab=second}
C {lab_pin.sym} 7020 430 0 1 {name=l135 lab=second}
C {lab_pin.sym} 7020 400 0 1 {name=l136 lab=vss}
T {gate area gives half a step, twin on first} 7060 390 0 0 0.2 0.2 {}
