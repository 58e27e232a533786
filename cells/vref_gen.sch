v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vref_gen.sch : VREF at 12/17 of VDD
============================================================} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -360 0 0 {name=p3 lab=vref}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RT0 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=t1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {5 of 17 units above vref} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RT1 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l4 lab=t1}
C {lab_pin.sym} 400 30 0 1 {name=l5 lab=t2}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
T {5 of 17 units above vref} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RT2 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l7 lab=t2}
C {lab_pin.sym} 800 30 0 1 {name=l8 lab=t3}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vss}
T {5 of 17 units above vref} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RT3 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l10 lab=t3}
C {lab_pin.sym} 1200 30 0 1 {name=l11 lab=t4}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=vss}
T {5 of 17 units above vref} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RT4 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l13 lab=t4}
C {lab_pin.sym} 1600 30 0 1 {name=l14 lab=vref}
C {lab_pin.sym} 1580 0 0 0 {name=l15 lab=vss}
T {5 of 17 units above vref} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RB0 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l16 lab=vref}
C {lab_pin.sym} 2000 30 0 1 {name=l17 lab=b1}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 200 0 0 {name=RB1 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l19 lab=b1}
C {lab_pin.sym} 0 230 0 1 {name=l20 lab=b2}
C {lab_pin.sym} -20 200 0 0 {name=l21 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 200 0 0 {name=RB2 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 0 1 {name=l22 lab=b2}
C {lab_pin.sym} 400 230 0 1 {name=l23 lab=b3}
C {lab_pin.sym} 380 200 0 0 {name=l24 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 200 0 0 {name=RB3 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l25 lab=b3}
C {lab_pin.sym} 800 230 0 1 {name=l26 lab=b4}
C {lab_pin.sym} 780 200 0 0 {name=l27 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 200 0 0 {name=RB4 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 170 0 1 {name=l28 lab=b4}
C {lab_pin.sym} 1200 230 0 1 {name=l29 lab=b5}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 200 0 0 {name=RB5 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 170 0 1 {name=l31 lab=b5}
C {lab_pin.sym} 1600 230 0 1 {name=l32 lab=b6}
C {lab_pin.sym} 1580 200 0 0 {name=l33 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 200 0 0 {name=RB6 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 1 {name=l34 lab=b6}
C {lab_pin.sym} 2000 230 0 1 {name=l35 lab=b7}
C {lab_pin.sym} 1980 200 0 0 {name=l36 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RB7 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l37 lab=b7}
C {lab_pin.sym} 0 430 0 1 {name=l38 lab=b8}
C {lab_pin.sym} -20 400 0 0 {name=l39 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=RB8 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 0 1 {name=l40 lab=b8}
C {lab_pin.sym} 400 430 0 1 {name=l41 lab=b9}
C {lab_pin.sym} 380 400 0 0 {name=l42 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 400 0 0 {name=RB9 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 0 1 {name=l43 lab=b9}
C {lab_pin.sym} 800 430 0 1 {name=l44 lab=b10}
C {lab_pin.sym} 780 400 0 0 {name=l45 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 400 0 0 {name=RB10 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 1 {name=l46 lab=b10}
C {lab_pin.sym} 1200 430 0 1 {name=l47 lab=b11}
C {lab_pin.sym} 1180 400 0 0 {name=l48 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 400 0 0 {name=RB11 L=4.35 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 370 0 1 {name=l49 lab=b11}
C {lab_pin.sym} 1600 430 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l51 lab=vss}
T {12 of 17 units, 12/17 = 0.706} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l52 lab=vref}
C {lab_pin.sym} 2000 430 0 1 {name=l53 lab=vss}
T {1.8 pF holds vref against kickback} 2060 340 0 0 0.2 0.2 {}
