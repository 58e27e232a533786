v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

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
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l21 lab=second}
C {lab_pin.sym} 2520 -30 0 1 {name=l22 lab=out}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vss}
T {drives the next cell} 2560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=C0 W=1.4 L=1.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 1 {name=l25 lab=first}
C {lab_pin.sym} 3000 30 0 1 {name=l26 lab=side0}
T {linear load, one step of delay} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MS0 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l27 lab=load0}
C {lab_pin.sym} 3520 -30 0 1 {name=l28 lab=side0}
C {lab_pin.sym} 3520 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l30 lab=vss}
T {grounds the load, well below the driver} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 W=1.4 L=1.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l31 lab=second}
C {lab_pin.sym} 0 230 0 1 {name=l32 lab=side1}
T {linear load, one step of delay} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MS1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l33 lab=load1}
C {lab_pin.sym} 520 170 0 1 {name=l34 lab=side1}
C {lab_pin.sym} 520 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l36 lab=vss}
T {grounds the load, well below the driver} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=C2 W=1.4 L=1.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l37 lab=first}
C {lab_pin.sym} 1000 230 0 1 {name=l38 lab=side2}
T {linear load, one step of delay} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MS2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l39 lab=load2}
C {lab_pin.sym} 1520 170 0 1 {name=l40 lab=side2}
C {lab_pin.sym} 1520 230 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l42 lab=vss}
T {grounds the load, well below the driver} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=C3 W=1.4 L=1.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l43 lab=second}
C {lab_pin.sym} 2000 230 0 1 {name=l44 lab=side3}
T {linear load, one step of delay} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MS3 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l45 lab=load3}
C {lab_pin.sym} 2520 170 0 1 {name=l46 lab=side3}
C {lab_pin.sym} 2520 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2520 200 0 1 {name=l48 lab=vss}
T {grounds the load, well below the driver} 2560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 200 0 0 {name=C4 W=1.4 L=1.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3000 170 0 1 {name=l49 lab=first}
C {lab_pin.sym} 3000 230 0 1 {name=l50 lab=side4}
T {linear load, one step of delay} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MS4 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 200 0 0 {name=l51 lab=load4}
C {lab_pin.sym} 3520 170 0 1 {name=l52 lab=side4}
C {lab_pin.sym} 3520 230 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 3520 200 0 1 {name=l54 lab=vss}
T {grounds the load, well below the driver} 3560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C5 W=1.4 L=1.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l55 lab=second}
C {lab_pin.sym} 0 430 0 1 {name=l56 lab=side5}
T {linear load, one step of delay} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MS5 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l57 lab=load5}
C {lab_pin.sym} 520 370 0 1 {name=l58 lab=side5}
C {lab_pin.sym} 520 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l60 lab=vss}
T {grounds the load, well below the driver} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=C6 W=1.4 L=1.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l61 lab=first}
C {lab_pin.sym} 1000 430 0 1 {name=l62 lab=side6}
T {linear load, one step of delay} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MS6 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l63 lab=load6}
C {lab_pin.sym} 1520 370 0 1 {name=l64 lab=side6}
C {lab_pin.sym} 1520 430 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l66 lab=vss}
T {grounds the load, well below the driver} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=C7 W=1.4 L=1.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l67 lab=second}
C {lab_pin.sym} 2000 430 0 1 {name=l68 lab=side7}
T {linear load, one step of delay} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MS7 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 400 0 0 {name=l69 lab=load7}
C {lab_pin.sym} 2520 370 0 1 {name=l70 lab=side7}
C {lab_pin.sym} 2520 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2520 400 0 1 {name=l72 lab=vss}
T {grounds the load, well below the driver} 2560 390 0 0 0.2 0.2 {}
