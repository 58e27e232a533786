v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ctle.sch : source-degenerated pseudo-differential CTLE against VREF
============================================================} -1000 -620 0 0 0.3 0.3 {}
C {iopin.sym} -1000 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -480 0 0 {name=p2 lab=vss}
C {iopin.sym} -1000 -460 0 0 {name=p3 lab=vddq}
C {ipin.sym} -1000 -440 0 0 {name=p4 lab=in}
C {ipin.sym} -1000 -420 0 0 {name=p5 lab=vref}
C {ipin.sym} -1000 -400 0 0 {name=p6 lab=cal}
C {ipin.sym} -1000 -380 0 0 {name=p7 lab=pd}
C {ipin.sym} -1000 -360 0 0 {name=p8 lab=nbias}
C {opin.sym} -1000 -340 0 0 {name=p9 lab=outp}
C {opin.sym} -1000 -320 0 0 {name=p10 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} -800 -300 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 -200 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -330 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -780 -300 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -780 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -780 -200 0 1 {name=l4 lab=vss}
N -780 -270 -780 -250 {}
N -780 -250 -780 -230 {}
C {lab_pin.sym} -780 -250 0 1 {name=l5 lab=calb}
N -820 -300 -820 -250 {}
N -820 -250 -820 -200 {}
C {lab_pin.sym} -820 -250 0 0 {name=l6 lab=cal}
T {cal inverter} -760 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -300 0 0 {name=MQ1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=MQ2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -330 0 1 {name=l7 lab=vddq}
C {lab_pin.sym} -580 -300 0 1 {name=l8 lab=vddq}
C {lab_pin.sym} -580 -170 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -580 -200 0 1 {name=l10 lab=vss}
N -580 -270 -580 -250 {}
N -580 -250 -580 -230 {}
C {lab_pin.sym} -580 -250 0 1 {name=l11 lab=calq}
N -620 -300 -620 -250 {}
N -620 -250 -620 -200 {}
C {lab_pin.sym} -620 -250 0 0 {name=l12 lab=calb}
T {cal on VDDQ, turns MG2 off} -560 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MR1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l13 lab=vddq}
C {lab_pin.sym} -380 -300 0 1 {name=l14 lab=vddq}
C {lab_pin.sym} -380 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 -200 0 1 {name=l16 lab=vss}
N -380 -270 -380 -250 {}
N -380 -250 -380 -230 {}
C {lab_pin.sym} -380 -250 0 1 {name=l17 lab=calqb}
N -420 -300 -420 -250 {}
N -420 -250 -420 -200 {}
C {lab_pin.sym} -420 -250 0 0 {name=l18 lab=calq}
T {calb on VDDQ, turns MG4 off} -360 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 100 0 0 {name=MG1 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 100 0 0 {name=l19 lab=calb}
C {lab_pin.sym} -780 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 100 0 0 {name=MG2 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 100 0 0 {name=l21 lab=calq}
C {lab_pin.sym} -580 100 0 1 {name=l22 lab=vddq}
N -780 70 -680 70 {}
N -680 70 -580 70 {}
C {lab_pin.sym} -680 70 0 0 {name=l23 lab=in}
N -780 130 -680 130 {}
N -680 130 -580 130 {}
C {lab_pin.sym} -680 130 0 1 {name=l24 lab=gate}
T {pad to M1 gate, pole above 4 GHz} -760 20 0 0 0.2 0.2 {}
T {well on VDDQ, no junction forward biased with VDDQ above VDD} -560 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 300 0 0 {name=MG3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -820 300 0 0 {name=l25 lab=cal}
C {lab_pin.sym} -780 300 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 300 0 0 {name=MG4 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 300 0 0 {name=l27 lab=calqb}
C {lab_pin.sym} -580 300 0 1 {name=l28 lab=vddq}
N -780 270 -680 270 {}
N -680 270 -580 270 {}
C {lab_pin.sym} -680 270 0 0 {name=l29 lab=vref}
N -780 330 -680 330 {}
N -680 330 -580 330 {}
C {lab_pin.sym} -680 330 0 1 {name=l30 lab=gate}
T {ties the M1 gate to vref while cal} -760 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MH L=0.15 W=10 nf=1 mult=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l31 lab=pd}
C {lab_pin.sym} 220 -330 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 220 -300 0 1 {name=l33 lab=vdd}
T {100 um header, off in power-down} 240 -340 0 0 0.2 0.2 {}
N 220 -270 220 -200 {}
C {lab_pin.sym} 220 -200 0 1 {name=l34 lab=vload}
N 20 -200 220 -200 {}
N 220 -200 420 -200 {}
N 20 -200 20 -180 {}
N 420 -200 420 -180 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -150 0 0 {name=RLN L=4.57 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -150 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 420 -150 0 0 {name=RLP L=4.57 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -150 0 0 {name=l36 lab=vss}
T {1.33 k with 4 k gives Rth 1 k at 0.75 VDD} 440 -170 0 0 0.2 0.2 {}
N 20 -120 20 -80 {}
N 20 -80 20 -30 {}
N -100 -80 20 -80 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -100 -50 0 0 {name=RDN L=16.14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -120 -50 0 0 {name=l37 lab=vss}
C {lab_pin.sym} -100 -20 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 20 -80 0 1 {name=l39 lab=outn}
N 420 -120 420 -80 {}
N 420 -80 420 -30 {}
N 540 -80 420 -80 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 540 -50 0 0 {name=RDP L=16.14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 520 -50 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 540 -20 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 420 -80 0 1 {name=l42 lab=outp}
T {pulls the common mode to 1.2 V} 560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l43 lab=gate}
C {lab_pin.sym} 20 0 0 1 {name=l44 lab=vss}
T {gm 2.4 mS at 150 uA} -200 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l45 lab=vref}
C {lab_pin.sym} 420 0 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MTA L=0.5 W=8 nf=1 mult=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 20 200 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l49 lab=vss}
T {15 units of the W/L 16 nbias diode, 150 uA, saturated at the POD low at ss} -260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MTB L=0.5 W=8 nf=1 mult=15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 420 200 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 230 0 1 {name=l52 lab=vss}
N 20 30 20 70 {}
N 20 70 20 170 {}
C {lab_pin.sym} 20 70 0 0 {name=l53 lab=sa}
C {lab_pin.sym} 420 130 0 1 {name=l54 lab=sb}
N 420 30 420 130 {}
N 420 130 420 170 {}
N 20 70 220 70 {}
N 220 70 300 70 {}
N 220 130 300 130 {}
N 300 130 420 130 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 220 100 0 0 {name=RS L=9.63 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 100 0 0 {name=l55 lab=vss}
T {2.5 k sets -6 dB at DC} 120 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=CS model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {zero near 200 MHz} 320 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 300 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 270 0 1 {name=l56 lab=nbias}
C {lab_pin.sym} -200 330 0 1 {name=l57 lab=vss}
T {0.8 pF, tail kickback off nbias} -180 320 0 0 0.2 0.2 {}
