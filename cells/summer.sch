v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
summer.sch : degenerated summer taking the threshold DAC current
============================================================} -400 -520 0 0 0.3 0.3 {}
T {load, gain 1 and output common mode near 1.2 V} -70 -250 0 1 0.2 0.2 {}
T {load, gain 1 and output common mode near 1.2 V} 670 -250 0 0 0.2 0.2 {}
T {lvt and wide, low Vgs leaves headroom for the DAC} -60 -45 0 1 0.2 0.2 {}
T {lvt and wide, low Vgs leaves headroom for the DAC} 660 -45 0 0 0.2 0.2 {}
T {degeneration, threshold is DAC current times half of it} 130 15 0 0 0.2 0.2 {}
T {tail, 7 nbias units} -60 155 0 1 0.2 0.2 {}
T {tail, 7 nbias units} 660 155 0 0 0.2 0.2 {}
N -160 -320 0 -320 {}
N 0 -320 600 -320 {}
N -160 280 0 280 {}
N 0 280 600 280 {}
N 0 -320 0 -270 {}
N 600 -320 600 -270 {}
N 0 -210 0 -120 {}
N 0 -120 0 -30 {}
N 0 -120 -160 -120 {}
N -160 0 -40 0 {}
N 600 -210 600 -120 {}
N 600 -120 600 -30 {}
N 600 -120 760 -120 {}
N 640 0 760 0 {}
N 0 30 0 50 {}
N -160 50 0 50 {}
N 0 50 300 50 {}
N 600 30 600 110 {}
N 300 110 600 110 {}
N 600 110 760 110 {}
N 0 50 0 170 {}
N 0 230 0 280 {}
N -160 200 -40 200 {}
N 600 110 600 170 {}
N 600 230 600 280 {}
C {iopin.sym} -160 -320 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -160 280 0 1 {name=p_vss lab=vss}
C {ipin.sym} -160 0 0 0 {name=p_inp lab=inp}
C {ipin.sym} 760 0 0 1 {name=p_inn lab=inn}
C {ipin.sym} -160 200 0 0 {name=p_nbias lab=nbias}
C {iopin.sym} 760 110 0 0 {name=p_idacp lab=idacp}
C {iopin.sym} -160 50 0 1 {name=p_idacn lab=idacn}
C {opin.sym} 760 -120 0 0 {name=p_outp lab=outp}
C {opin.sym} -160 -120 0 1 {name=p_outn lab=outn}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -240 0 0 {name=R1 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 -240 0 1 {name=R2 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 0 0 0 {name=M1 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 0 0 1 {name=M2 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 80 0 0 {name=R3 L=13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -20 200 0 0 {name=M3 L=1 W=1 nf=1 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 1 {name=M4 L=1 W=1 nf=1 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 620 -240 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 0 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 280 80 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 0 200 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 600 200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 200 0 1 {name=l8 lab=nbias}
