v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ctle.sch : source-degenerated pseudo-differential CTLE against VREF
============================================================} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vref}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=cal}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=nbias}
C {opin.sym} -400 -280 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -260 0 0 {name=p8 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=calb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=cal}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {cal inverter} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=calb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=cal}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {cal inverter} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MG1 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=in}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=calb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=gate}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {pad gate, pole above 4 GHz} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MG2 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=cal}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=in}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {pfet passes the high pad levels} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MG3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vref}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=cal}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {vref gate, static in cal} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MG4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=gate}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=calb}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=vref}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {vref gate, static in cal} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=gate}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=sa}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {gm 2.4 mS at 150 uA} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=vref}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=sb}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {matches M1} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MTA L=1 W=1 nf=1 mult=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=sa}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vss}
T {15 units, 150 uA, limit 2 I Rth} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MTB L=1 W=1 nf=1 mult=15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=sb}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=nbias}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {15 units, 150 uA} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 200 0 0 {name=RS L=9.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l41 lab=sa}
C {lab_pin.sym} 1600 230 0 1 {name=l42 lab=sb}
C {lab_pin.sym} 1580 200 0 0 {name=l43 lab=vss}
T {2.5 k sets -6 dB at DC} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=CS model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 0 1 {name=l44 lab=sa}
C {lab_pin.sym} 2000 230 0 1 {name=l45 lab=sb}
T {zero near 200 MHz, peak at 800 MHz} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 400 0 0 {name=RLP L=4.57 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 0 430 0 1 {name=l47 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=vss}
T {1.33 k with 4 k gives Rth 1 k at 0.75 VDD} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 400 0 0 {name=RLN L=4.57 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 400 430 0 1 {name=l50 lab=outn}
C {lab_pin.sym} 380 400 0 0 {name=l51 lab=vss}
T {load} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 400 0 0 {name=RDP L=16.14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 1 {name=l52 lab=outp}
C {lab_pin.sym} 800 430 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l54 lab=vss}
T {pulls the common mode to 1.2 V} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 400 0 0 {name=RDN L=16.14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 1 {name=l55 lab=outn}
C {lab_pin.sym} 1200 430 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l57 lab=vss}
T {load} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l58 lab=nbias}
C {lab_pin.sym} 1600 430 0 1 {name=l59 lab=vss}
T {0.8 pF, tail kickback off nbias} 1660 340 0 0 0.2 0.2 {}
