v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias_gen.sch : resistor-defined bias currents of the receiver
============================================================} -400 -520 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -340 0 0 {name=p4 lab=nbias_ctle}
C {opin.sym} -400 -320 0 0 {name=p5 lab=nbias_sum}
C {opin.sym} -400 -300 0 0 {name=p6 lab=nbias_dqs}
C {opin.sym} -400 -280 0 0 {name=p7 lab=iref_dac0}
C {opin.sym} -400 -260 0 0 {name=p8 lab=iref_dac1}
C {opin.sym} -400 -240 0 0 {name=p9 lab=iref_dac2}
C {opin.sym} -400 -220 0 0 {name=p10 lab=iref_dac3}
C {opin.sym} -400 -200 0 0 {name=p11 lab=iref_dac4}
C {opin.sym} -400 -180 0 0 {name=p12 lab=iref_dac5}
C {opin.sym} -400 -160 0 0 {name=p13 lab=iref_dac6}
C {opin.sym} -400 -140 0 0 {name=p14 lab=iref_dac7}
C {opin.sym} -400 -120 0 0 {name=p15 lab=iref_dac8}
C {opin.sym} -400 -100 0 0 {name=p16 lab=iref_dac9}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {power-down inverter} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {power-down inverter} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=RD1 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=vtop}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=vss}
T {divider unit, same as core resistor} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RD2 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l12 lab=vtop}
C {lab_pin.sym} 1200 30 0 1 {name=l13 lab=vset}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vss}
T {divider unit} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RD3 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l15 lab=vset}
C {lab_pin.sym} 1600 30 0 1 {name=l16 lab=vlow}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=vss}
T {divider unit} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RD4 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l18 lab=vlow}
C {lab_pin.sym} 2000 30 0 1 {name=l19 lab=vsw}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=vss}
T {divider unit} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MSW L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=vsw}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=vss}
T {wide so its drop is 0.1% of vset} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MP0 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l25 lab=x}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 420 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=vdd}
T {mirror unit, 10 uA} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 200 0 0 {name=RC1 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 0 1 {name=l29 lab=x}
C {lab_pin.sym} 800 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l31 lab=vss}
T {sets 10 uA from vdd/2 at tt} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MA1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l32 lab=da}
C {lab_pin.sym} 1180 200 0 0 {name=l33 lab=x}
C {lab_pin.sym} 1220 230 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 1220 200 0 1 {name=l35 lab=vss}
T {wide pair keeps tail in saturation} 1260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MA2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l36 lab=pg}
C {lab_pin.sym} 1580 200 0 0 {name=l37 lab=vset}
C {lab_pin.sym} 1620 230 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 1620 200 0 1 {name=l39 lab=vss}
T {wide pair keeps tail in saturation} 1660 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MA3 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l40 lab=da}
C {lab_pin.sym} 1980 200 0 0 {name=l41 lab=da}
C {lab_pin.sym} 2020 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2020 200 0 1 {name=l43 lab=vdd}
T {load matches mirror} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MA4 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l44 lab=pg}
C {lab_pin.sym} -20 400 0 0 {name=l45 lab=da}
C {lab_pin.sym} 20 370 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l47 lab=vdd}
T {load matches mirror} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MA5 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l48 lab=tail}
C {lab_pin.sym} 380 400 0 0 {name=l49 lab=ntail}
C {lab_pin.sym} 420 430 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l51 lab=vss}
T {tail 10 uA} 460 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP6 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 430 0 1 {name=l52 lab=ntail}
C {lab_pin.sym} 780 400 0 0 {name=l53 lab=pg}
C {lab_pin.sym} 820 370 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 820 400 0 1 {name=l55 lab=vdd}
T {mirror unit} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN6 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l56 lab=ntail}
C {lab_pin.sym} 1180 400 0 0 {name=l57 lab=ntail}
C {lab_pin.sym} 1220 430 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l59 lab=vss}
T {tail reference diode} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MPB0 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 1 {name=l60 lab=nbias_ctle}
C {lab_pin.sym} 1580 400 0 0 {name=l61 lab=pg}
C {lab_pin.sym} 1620 370 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1620 400 0 1 {name=l63 lab=vdd}
T {mirror unit} 1660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNB0 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l64 lab=nbias_ctle}
C {lab_pin.sym} 1980 400 0 0 {name=l65 lab=nbias_ctle}
C {lab_pin.sym} 2020 430 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l67 lab=vss}
T {W/L 16 diode, low vdsat for the CTLE tails} 2060 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNP0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l68 lab=nbias_ctle}
C {lab_pin.sym} -20 600 0 0 {name=l69 lab=pd}
C {lab_pin.sym} 20 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l71 lab=vss}
T {holds bias off in power-down} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MPB1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l72 lab=nbias_sum}
C {lab_pin.sym} 380 600 0 0 {name=l73 lab=pg}
C {lab_pin.sym} 420 570 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l75 lab=vdd}
T {mirror unit} 460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNB1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l76 lab=nbias_sum}
C {lab_pin.sym} 780 600 0 0 {name=l77 lab=nbias_sum}
C {lab_pin.sym} 820 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l79 lab=vss}
T {unit diode, consumers scale W} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l80 lab=nbias_sum}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=pd}
C {lab_pin.sym} 1220 630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l83 lab=vss}
T {holds bias off in power-down} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MPB2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l84 lab=nbias_dqs}
C {lab_pin.sym} 1580 600 0 0 {name=l85 lab=pg}
C {lab_pin.sym} 1620 570 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l87 lab=vdd}
T {mirror unit} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNB2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l88 lab=nbias_dqs}
C {lab_pin.sym} 1980 600 0 0 {name=l89 lab=nbias_dqs}
C {lab_pin.sym} 2020 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l91 lab=vss}
T {unit diode, consumers scale W} 2060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l92 lab=nbias_dqs}
C {lab_pin.sym} -20 800 0 0 {name=l93 lab=pd}
C {lab_pin.sym} 20 830 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l95 lab=vss}
T {holds bias off in power-down} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPD0 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 830 0 1 {name=l96 lab=iref_dac0}
C {lab_pin.sym} 380 800 0 0 {name=l97 lab=pg}
C {lab_pin.sym} 420 770 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l99 lab=vdd}
T {mirror unit} 460 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPD1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 830 0 1 {name=l100 lab=iref_dac1}
C {lab_pin.sym} 780 800 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 820 770 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l103 lab=vdd}
T {mirror unit} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPD2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l104 lab=iref_dac2}
C {lab_pin.sym} 1180 800 0 0 {name=l105 lab=pg}
C {lab_pin.sym} 1220 770 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l107 lab=vdd}
T {mirror unit} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MPD3 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 830 0 1 {name=l108 lab=iref_dac3}
C {lab_pin.sym} 1580 800 0 0 {name=l109 lab=pg}
C {lab_pin.sym} 1620 770 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 1620 800 0 1 {name=l111 lab=vdd}
T {mirror unit} 1660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPD4 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 830 0 1 {name=l112 lab=iref_dac4}
C {lab_pin.sym} 1980 800 0 0 {name=l113 lab=pg}
C {lab_pin.sym} 2020 770 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 2020 800 0 1 {name=l115 lab=vdd}
T {mirror unit} 2060 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPD5 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l116 lab=iref_dac5}
C {lab_pin.sym} -20 1000 0 0 {name=l117 lab=pg}
C {lab_pin.sym} 20 970 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l119 lab=vdd}
T {mirror unit} 60 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MPD6 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 1 {name=l120 lab=iref_dac6}
C {lab_pin.sym} 380 1000 0 0 {name=l121 lab=pg}
C {lab_pin.sym} 420 970 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 420 1000 0 1 {name=l123 lab=vdd}
T {mirror unit} 460 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MPD7 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1030 0 1 {name=l124 lab=iref_dac7}
C {lab_pin.sym} 780 1000 0 0 {name=l125 lab=pg}
C {lab_pin.sym} 820 970 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 820 1000 0 1 {name=l127 lab=vdd}
T {mirror unit} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPD8 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l128 lab=iref_dac8}
C {lab_pin.sym} 1180 1000 0 0 {name=l129 lab=pg}
C {lab_pin.sym} 1220 970 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l131 lab=vdd}
T {mirror unit} 1260 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MPD9 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 1 {name=l132 lab=iref_dac9}
C {lab_pin.sym} 1580 1000 0 0 {name=l133 lab=pg}
C {lab_pin.sym} 1620 970 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 1620 1000 0 1 {name=l135 lab=vdd}
T {mirror unit} 1660 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MSU1 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l136 lab=st}
C {lab_pin.sym} 1980 1000 0 0 {name=l137 lab=pd}
C {lab_pin.sym} 2020 970 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 2020 1000 0 1 {name=l139 lab=vdd}
T {weak pull-up, 1 to 2 uA} 2060 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSU2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l140 lab=st}
C {lab_pin.sym} -20 1200 0 0 {name=l141 lab=ntail}
C {lab_pin.sym} 20 1230 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l143 lab=vss}
T {releases start-up once tail flows} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MSU3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l144 lab=st}
C {lab_pin.sym} 380 1200 0 0 {name=l145 lab=pd}
C {lab_pin.sym} 420 1230 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l147 lab=vss}
T {start-up off in power-down} 460 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MSU4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l148 lab=pg}
C {lab_pin.sym} 780 1200 0 0 {name=l149 lab=st}
C {lab_pin.sym} 820 1230 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l151 lab=vss}
T {kicks the mirror on} 860 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l152 lab=pg}
C {lab_pin.sym} 1180 1200 0 0 {name=l153 lab=pdb}
C {lab_pin.sym} 1220 1170 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l155 lab=vdd}
T {mirror off in power-down} 1260 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNP3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l156 lab=ntail}
C {lab_pin.sym} 1580 1200 0 0 {name=l157 lab=pd}
C {lab_pin.sym} 1620 1230 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l159 lab=vss}
T {tail off in power-down} 1660 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 2000 1230 0 1 {name=l161 lab=pg}
T {dominant pole of the loop} 2060 1140 0 0 0.2 0.2 {}
