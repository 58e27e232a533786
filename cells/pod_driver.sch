v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pod_driver.sch : DRAM-side 34 ohm pseudo-open-drain driver
============================================================} -200 -560 0 0 0.3 0.3 {}
C {iopin.sym} -200 -440 0 0 {name=p1 lab=vddq}
C {iopin.sym} -200 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -400 0 0 {name=p3 lab=in}
C {opin.sym} -200 -380 0 0 {name=p4 lab=pad}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twice the nfet} 150 -90 0 0 0.2 0.2 {}
T {small input load} 150 70 0 0 0.2 0.2 {}
N -20 -80 -20 0 {}
N -20 0 -20 80 {}
N 20 -50 20 0 {}
N 20 0 20 50 {}
N 20 -110 20 -280 {}
N 20 110 20 280 {}
C {lab_pin.sym} 20 -80 0 1 {name=l1 lab=vddq}
C {lab_pin.sym} 20 80 0 1 {name=l2 lab=vss}
N -20 0 -80 0 {}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=in}
C {sky130_fd_pr/pfet_01v8.sym} 350 -80 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 350 80 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {twice the nfet} 500 -90 0 0 0.2 0.2 {}
T {fanout of two} 500 70 0 0 0.2 0.2 {}
N 330 -80 330 0 {}
N 330 0 330 80 {}
N 370 -50 370 0 {}
N 370 0 370 50 {}
N 370 -110 370 -280 {}
N 370 110 370 280 {}
C {lab_pin.sym} 370 -80 0 1 {name=l4 lab=vddq}
C {lab_pin.sym} 370 80 0 1 {name=l5 lab=vss}
N 20 0 330 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=MN3 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three times the nfet, evens the pad edges} 850 -90 0 0 0.2 0.2 {}
T {weak on purpose, sets the pad slew} 850 70 0 0 0.2 0.2 {}
N 680 -80 680 0 {}
N 680 0 680 80 {}
N 720 -50 720 0 {}
N 720 0 720 50 {}
N 720 -110 720 -280 {}
N 720 110 720 280 {}
C {lab_pin.sym} 720 -80 0 1 {name=l6 lab=vddq}
C {lab_pin.sym} 720 80 0 1 {name=l7 lab=vss}
N 370 0 680 0 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -190 0 0 {name=MPU L=0.15 W=5 nf=1 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 1220 -100 0 0 {name=RPU W=10 L=3.5 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_generic_po.sym} 1220 100 0 0 {name=RPD W=10 L=3.5 model=res_generic_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 190 0 0 {name=MPD L=0.15 W=5 nf=1 mult=17 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-up arm 37 ohm at VDDQ/2, weaker than the pull-down} 1350 -200 0 0 0.2 0.2 {}
T {about half the arm, flattens the output curve} 1350 -110 0 0 0.2 0.2 {}
T {about half the arm, flattens the output curve} 1350 90 0 0 0.2 0.2 {}
T {pull-down arm 31 ohm at VDDQ/2, low near 0.41 VDDQ} 1350 180 0 0 0.2 0.2 {}
N 1180 -190 1180 0 {}
N 1180 0 1180 190 {}
N 720 0 1180 0 {}
N 1220 -160 1220 -130 {}
N 1220 -70 1220 0 {}
N 1220 0 1220 70 {}
N 1220 130 1220 160 {}
N 1220 0 1440 0 {}
C {lab_pin.sym} 1440 0 0 1 {name=l8 lab=pad}
N 1220 -220 1220 -280 {}
N 1220 220 1220 280 {}
C {lab_pin.sym} 1220 -190 0 1 {name=l9 lab=vddq}
C {lab_pin.sym} 1220 190 0 1 {name=l10 lab=vss}
N -80 -280 20 -280 {}
N 20 -280 370 -280 {}
N 370 -280 720 -280 {}
N 720 -280 1220 -280 {}
N -80 280 20 280 {}
N 20 280 370 280 {}
N 370 280 720 280 {}
N 720 280 1220 280 {}
C {lab_pin.sym} -80 -280 0 0 {name=l11 lab=vddq}
C {lab_pin.sym} -80 280 0 0 {name=l12 lab=vss}
