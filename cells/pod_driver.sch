v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pod_driver.sch : DRAM-side 34 ohm pseudo-open-drain driver
============================================================} -200 -420 0 0 0.3 0.3 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vddq}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=in}
C {opin.sym} -200 -240 0 0 {name=p4 lab=pad}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l2 lab=vddq}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=drive1}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vddq}
T {twice the nfet} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=drive1}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
T {small input load} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l9 lab=drive1}
C {lab_pin.sym} 320 -130 0 1 {name=l10 lab=vddq}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=drive2}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vddq}
T {twice the nfet} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l13 lab=drive1}
C {lab_pin.sym} 320 70 0 1 {name=l14 lab=drive2}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vss}
T {fanout of two} 340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l17 lab=drive2}
C {lab_pin.sym} 620 -130 0 1 {name=l18 lab=vddq}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=gate}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vddq}
T {three times the nfet, evens the pad edges} 640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l21 lab=drive2}
C {lab_pin.sym} 620 70 0 1 {name=l22 lab=gate}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
T {weak on purpose, sets the pad slew} 640 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MPU L=0.15 W=5 nf=1 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 920 -130 0 1 {name=l26 lab=vddq}
C {lab_pin.sym} 920 -70 0 1 {name=l27 lab=pull_up}
C {lab_pin.sym} 920 -100 0 1 {name=l28 lab=vddq}
T {pull-up arm 37 ohm at VDDQ/2, weaker than the pull-down} 940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MPD L=0.15 W=5 nf=1 mult=17 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 100 0 0 {name=l29 lab=gate}
C {lab_pin.sym} 920 70 0 1 {name=l30 lab=pull_down}
C {lab_pin.sym} 920 130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l32 lab=vss}
T {pull-down arm 31 ohm at VDDQ/2, low near 0.41 VDDQ} 940 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 -100 0 0 {name=RPU W=10 L=3.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -130 0 1 {name=l33 lab=pull_up}
C {lab_pin.sym} 1200 -70 0 1 {name=l34 lab=pad}
T {about half the arm, flattens the output curve} 1220 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 100 0 0 {name=RPD W=10 L=3.5 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 70 0 1 {name=l35 lab=pad}
C {lab_pin.sym} 1200 130 0 1 {name=l36 lab=pull_down}
T {about half the arm, flattens the output curve} 1220 90 0 0 0.2 0.2 {}
