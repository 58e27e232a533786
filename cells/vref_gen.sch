v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vref_gen.sch : VREF at 12/17 of VDDQ
============================================================} -600 -620 0 0 0.3 0.3 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=vddq}
C {iopin.sym} -600 -480 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=pd}
C {opin.sym} -600 -440 0 0 {name=p4 lab=vref}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=vddq}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=RT0 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vss}
N 0 -370 0 -350 {lab=t1}
T {17 units of 5.3 k, 20 uA, ratio exact at every corner} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -320 0 0 {name=RT1 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -320 0 0 {name=l3 lab=vss}
N 0 -290 0 -270 {lab=t2}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -240 0 0 {name=RT2 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -240 0 0 {name=l4 lab=vss}
N 0 -210 0 -190 {lab=t3}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -160 0 0 {name=RT3 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -160 0 0 {name=l5 lab=vss}
N 0 -130 0 -110 {lab=t4}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -80 0 0 {name=RT4 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=vss}
N 0 -50 0 -40 {lab=vref}
N 0 -40 0 -30 {lab=vref}
C {lab_pin.sym} 0 -40 0 1 {name=l7 lab=vref}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RB0 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=vss}
N 0 30 0 50 {lab=b1}
T {12 of 17 units below vref, 0.706 VDDQ} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 80 0 0 {name=RB1 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 80 0 0 {name=l9 lab=vss}
N 0 110 0 130 {lab=b2}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 160 0 0 {name=RB2 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=vss}
N 0 190 0 210 {lab=b3}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 240 0 0 {name=RB3 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 240 0 0 {name=l11 lab=vss}
N 0 270 0 290 {lab=b4}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 320 0 0 {name=RB4 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 320 0 0 {name=l12 lab=vss}
N 0 350 0 370 {lab=b5}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RB5 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 400 0 0 {name=l13 lab=vss}
N 0 430 0 450 {lab=b6}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 480 0 0 {name=RB6 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=vss}
N 0 510 0 530 {lab=b7}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 560 0 0 {name=RB7 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 560 0 0 {name=l15 lab=vss}
N 0 590 0 610 {lab=b8}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 640 0 0 {name=RB8 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 640 0 0 {name=l16 lab=vss}
N 0 670 0 690 {lab=b9}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 720 0 0 {name=RB9 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 720 0 0 {name=l17 lab=vss}
N 0 750 0 770 {lab=b10}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 800 0 0 {name=RB10 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 800 0 0 {name=l18 lab=vss}
N 0 830 0 850 {lab=b11}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 880 0 0 {name=RB11 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -20 880 0 0 {name=l19 lab=vss}
N 0 910 0 940 {lab=foot}
C {sky130_fd_pr/nfet_01v8.sym} -20 970 0 0 {name=MF L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {footer, 1 mV of vref at 20 uA} 20 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1000 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 0 970 0 1 {name=l21 lab=vss}
N -40 970 -200 970 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -220 860 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long, so pd at VDD below VDDQ leaks little} -440 820 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 830 0 1 {name=l22 lab=vddq}
C {lab_pin.sym} -200 860 0 1 {name=l23 lab=vddq}
C {sky130_fd_pr/nfet_01v8.sym} -220 1000 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {en high unless pd} -440 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 1030 0 1 {name=l24 lab=vss}
C {lab_pin.sym} -200 1000 0 1 {name=l25 lab=vss}
N -200 890 -200 970 {lab=en}
N -240 860 -240 930 {lab=pd}
N -240 930 -240 1000 {lab=pd}
C {lab_pin.sym} -240 930 0 0 {name=l26 lab=pd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -10 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {1.8 pF holds vref against kickback} 240 -20 0 0 0.2 0.2 {}
N 0 -40 200 -40 {lab=vref}
C {lab_pin.sym} 200 20 0 1 {name=l27 lab=vss}
