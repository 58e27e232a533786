v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
summer.sch : degenerated summer taking the threshold DAC current
============================================================} -300 -520 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -380 0 0 {name=p_vss lab=vss}
C {ipin.sym} -300 -360 0 0 {name=p_inp lab=inp}
C {ipin.sym} -300 -340 0 0 {name=p_inn lab=inn}
C {ipin.sym} -300 -320 0 0 {name=p_nbias lab=nbias}
C {iopin.sym} -300 -300 0 0 {name=p_idacp lab=idacp}
C {iopin.sym} -300 -280 0 0 {name=p_idacn lab=idacn}
C {opin.sym} -300 -260 0 0 {name=p_outp lab=outp}
C {opin.sym} -300 -240 0 0 {name=p_outn lab=outn}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=R1 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=vss}
T {load, gain 1 and output common mode near 1.2 V} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -200 0 0 {name=R2 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -230 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 400 -170 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=vss}
T {load, gain 1 and output common mode near 1.2 V} 440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=outn}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=idacn}
T {lvt and wide, low Vgs leaves headroom for the DAC} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 420 -30 0 1 {name=l12 lab=outp}
C {lab_pin.sym} 420 0 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=idacp}
T {lvt and wide, low Vgs leaves headroom for the DAC} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 100 0 0 {name=R3 L=13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l15 lab=idacn}
C {lab_pin.sym} 200 130 0 1 {name=l16 lab=idacp}
C {lab_pin.sym} 180 100 0 0 {name=l17 lab=vss}
T {degeneration, threshold is DAC current times half of it} 240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M3 L=1 W=1 nf=1 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l18 lab=nbias}
C {lab_pin.sym} 20 220 0 1 {name=l19 lab=idacn}
C {lab_pin.sym} 20 250 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 20 280 0 1 {name=l21 lab=vss}
T {tail, 7 nbias units} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M4 L=1 W=1 nf=1 mult=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 420 220 0 1 {name=l23 lab=idacp}
C {lab_pin.sym} 420 250 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 420 280 0 1 {name=l25 lab=vss}
T {tail, 7 nbias units} 460 240 0 0 0.2 0.2 {}
