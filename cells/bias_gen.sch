v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias_gen.sch : resistor-defined bias currents of the receiver
============================================================} -900 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -900 -880 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -840 0 0 {name=p3 lab=pd}
C {opin.sym} -900 -820 0 0 {name=p4 lab=nbias_ctle}
C {opin.sym} -900 -800 0 0 {name=p5 lab=nbias_sum}
C {opin.sym} -900 -780 0 0 {name=p6 lab=nbias_dqs}
C {opin.sym} -900 -760 0 0 {name=p7 lab=iref_dac0}
C {opin.sym} -900 -740 0 0 {name=p8 lab=iref_dac1}
C {opin.sym} -900 -720 0 0 {name=p9 lab=iref_dac2}
C {opin.sym} -900 -700 0 0 {name=p10 lab=iref_dac3}
C {opin.sym} -900 -680 0 0 {name=p11 lab=iref_dac4}
C {opin.sym} -900 -660 0 0 {name=p12 lab=iref_dac5}
C {opin.sym} -900 -640 0 0 {name=p13 lab=iref_dac6}
C {opin.sym} -900 -620 0 0 {name=p14 lab=iref_dac7}
C {opin.sym} -900 -600 0 0 {name=p15 lab=iref_dac8}
C {opin.sym} -900 -580 0 0 {name=p16 lab=iref_dac9}
C {sky130_fd_pr/pfet_01v8.sym} -40 -300 0 0 {name=MP6 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -60 -300 -80 -300 {}
N -80 -300 -80 -420 {}
N -20 -330 -20 -350 {}
C {lab_pin.sym} -20 -350 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -300 0 1 {name=l2 lab=vdd}
T {mirror unit} 110 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 170 0 1 {name=MN6 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 200 -20 220 {}
C {lab_pin.sym} -20 220 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -20 170 0 0 {name=l4 lab=vss}
T {tail reference diode} 30 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 170 0 0 {name=MNP3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 200 -480 220 {}
C {lab_pin.sym} -480 220 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -480 170 0 1 {name=l6 lab=vss}
T {tail off in power-down} -360 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -520 170 0 0 {name=l7 lab=pd}
N -20 -270 -20 60 {}
N -20 60 -20 80 {}
N -20 80 -20 110 {}
N -20 110 -20 140 {}
C {lab_pin.sym} -20 60 0 1 {name=l8 lab=ntail}
N -480 140 -480 80 {}
N -480 80 -20 80 {}
N 20 170 80 170 {}
N 80 170 80 110 {}
N 80 110 -20 110 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP0 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 280 -300 260 -300 {}
N 260 -300 260 -420 {}
N 320 -330 320 -350 {}
C {lab_pin.sym} 320 -350 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l10 lab=vdd}
T {mirror unit, 10 uA} 450 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 60 0 0 {name=RC1 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
T {sets 10 uA from vdd/2 at tt} 450 50 0 0 0.2 0.2 {}
N 320 -270 320 -100 {}
N 320 -100 320 0 {}
N 320 0 320 30 {}
C {lab_pin.sym} 320 -100 0 1 {name=l11 lab=x}
N 320 90 320 110 {}
C {lab_pin.sym} 320 110 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 300 60 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 1 {name=MA3 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MA4 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=MA1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 1 {name=MA2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1030 170 0 0 {name=MA5 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {load matches mirror} 740 -260 0 0 0.2 0.2 {}
T {load matches mirror} 1350 -310 0 0 0.2 0.2 {}
T {wide pair keeps tail in saturation} 560 -40 0 0 0.2 0.2 {}
T {wide pair keeps tail in saturation} 1290 -40 0 0 0.2 0.2 {}
T {tail 10 uA} 1180 160 0 0 0.2 0.2 {}
N 880 -330 880 -350 {}
C {lab_pin.sym} 880 -350 0 1 {name=l14 lab=vdd}
N 1220 -330 1220 -350 {}
C {lab_pin.sym} 1220 -350 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1220 -300 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 880 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1050 170 0 1 {name=l20 lab=vss}
N 1050 200 1050 220 {}
C {lab_pin.sym} 1050 220 0 1 {name=l21 lab=vss}
N 920 -300 1050 -300 {}
N 1050 -300 1180 -300 {}
N 1050 -300 1050 -230 {}
N 1050 -230 880 -230 {}
N 880 -270 880 -230 {}
N 880 -230 880 -30 {}
N 1220 -270 1220 -150 {}
N 1220 -150 1220 -30 {}
N 1220 -150 1520 -150 {}
N 1520 -150 1520 -420 {}
C {lab_pin.sym} 1520 -150 0 1 {name=l22 lab=pg}
N 880 30 880 60 {}
N 880 60 1050 60 {}
N 1050 60 1220 60 {}
N 1220 60 1220 30 {}
N 1050 60 1050 100 {}
N 1050 100 1050 140 {}
C {lab_pin.sym} 1050 100 0 1 {name=l23 lab=tail}
N 320 0 840 0 {}
N 80 170 1010 170 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -200 0 0 {name=RD1 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 -100 0 0 {name=RD2 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 60 0 0 {name=RD3 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1900 160 0 0 {name=RD4 L=89.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1880 260 0 0 {name=MSW L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1900 290 1900 310 {}
C {lab_pin.sym} 1900 310 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1900 260 0 1 {name=l25 lab=vss}
T {divider unit, same as core resistor} 2030 -210 0 0 0.2 0.2 {}
T {divider unit} 2030 -110 0 0 0.2 0.2 {}
T {divider unit} 2030 50 0 0 0.2 0.2 {}
T {divider unit} 2030 150 0 0 0.2 0.2 {}
T {wide so its drop is 0.1% of vset} 2030 250 0 0 0.2 0.2 {}
N 1900 -230 1900 -250 {}
C {lab_pin.sym} 1900 -250 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1880 -100 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1880 60 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1880 160 0 0 {name=l30 lab=vss}
N 1900 -170 1900 -130 {}
N 1900 -70 1900 0 {}
N 1900 0 1900 30 {}
C {lab_pin.sym} 1900 0 0 1 {name=l31 lab=vset}
N 1900 0 1260 0 {}
N 1900 90 1900 130 {}
N 1900 190 1900 230 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 200 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1550 320 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1570 350 1570 370 {}
C {lab_pin.sym} 1570 370 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1570 320 0 1 {name=l33 lab=vss}
N 1570 170 1570 150 {}
C {lab_pin.sym} 1570 150 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1570 200 0 1 {name=l35 lab=vdd}
T {power-down inverter} 1530 120 0 0 0.2 0.2 {}
T {power-down inverter} 1530 390 0 0 0.2 0.2 {}
N 1530 200 1530 260 {}
N 1530 260 1530 320 {}
N 1530 260 1490 260 {}
C {lab_pin.sym} 1490 260 0 0 {name=l36 lab=pd}
N 1570 230 1570 260 {}
N 1570 260 1570 290 {}
N 1570 260 1670 260 {}
N 1670 260 1860 260 {}
N 1670 260 1670 220 {}
C {lab_pin.sym} 1670 220 0 1 {name=l37 lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MSU1 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2520 -330 2520 -350 {}
C {lab_pin.sym} 2520 -350 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2520 -300 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2480 -300 0 0 {name=l40 lab=pd}
T {weak pull-up, 1 to 2 uA} 2650 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MSU3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 130 2520 150 {}
C {lab_pin.sym} 2520 150 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2480 100 0 0 {name=l43 lab=pd}
T {start-up off in power-down} 2500 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 100 0 0 {name=MSU2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2770 130 2770 150 {}
C {lab_pin.sym} 2770 150 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2770 100 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2730 100 0 0 {name=l46 lab=ntail}
T {releases start-up once tail flows} 2900 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MSU4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3020 30 3020 50 {}
C {lab_pin.sym} 3020 50 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 3020 0 0 1 {name=l48 lab=vss}
T {kicks the mirror on} 3150 -10 0 0 0.2 0.2 {}
N 2520 -270 2520 -100 {}
N 2520 -100 2520 0 {}
N 2520 0 2520 70 {}
C {lab_pin.sym} 2520 -100 0 1 {name=l49 lab=st}
N 2520 0 2770 0 {}
N 2770 0 2980 0 {}
N 2770 70 2770 0 {}
N 3020 -30 3020 -420 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -520 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3420 -550 3420 -570 {}
C {lab_pin.sym} 3420 -570 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 3420 -520 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 3380 -520 0 0 {name=l52 lab=pdb}
T {mirror off in power-down} 3550 -530 0 0 0.2 0.2 {}
N 3420 -490 3420 -420 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 -480 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 3900 -510 3900 -530 {}
C {lab_pin.sym} 3900 -530 0 1 {name=l53 lab=vdd}
T {dominant pole of the loop} 4030 -490 0 0 0.2 0.2 {}
N 3900 -450 3900 -420 {}
C {lab_pin.sym} -340 640 0 0 {name=l54 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} -200 760 0 0 {name=MPB0 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -220 760 -240 760 {}
N -240 760 -240 640 {}
N -180 730 -180 710 {}
C {lab_pin.sym} -180 710 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -180 760 0 1 {name=l56 lab=vdd}
T {mirror unit} -50 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1060 0 0 {name=MNB0 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 1090 -180 1110 {}
C {lab_pin.sym} -180 1110 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -180 1060 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 50 1060 0 0 {name=MNP0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 70 1090 70 1110 {}
C {lab_pin.sym} 70 1110 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 70 1060 0 1 {name=l60 lab=vss}
T {W/L 16 diode, low vdsat for the CTLE tails} -220 1140 0 0 0.2 0.2 {}
T {holds bias off in power-down} 200 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 30 1060 0 0 {name=l61 lab=pd}
N -180 790 -180 890 {}
N -180 890 -180 960 {}
N -180 960 -180 1000 {}
N -180 1000 -180 1030 {}
C {lab_pin.sym} -180 890 0 1 {name=l62 lab=nbias_ctle}
N -220 1060 -240 1060 {}
N -240 1060 -240 1000 {}
N -240 1000 -180 1000 {}
N 70 1030 70 960 {}
N 70 960 -180 960 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 760 0 0 {name=MPB1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 430 760 410 760 {}
N 410 760 410 640 {}
N 470 730 470 710 {}
C {lab_pin.sym} 470 710 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 470 760 0 1 {name=l64 lab=vdd}
T {mirror unit} 600 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 1060 0 0 {name=MNB1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 470 1090 470 1110 {}
C {lab_pin.sym} 470 1110 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 470 1060 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1060 0 0 {name=MNP1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 1090 720 1110 {}
C {lab_pin.sym} 720 1110 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 720 1060 0 1 {name=l68 lab=vss}
T {unit diode, consumers scale W} 430 1140 0 0 0.2 0.2 {}
T {holds bias off in power-down} 850 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 1060 0 0 {name=l69 lab=pd}
N 470 790 470 890 {}
N 470 890 470 960 {}
N 470 960 470 1000 {}
N 470 1000 470 1030 {}
C {lab_pin.sym} 470 890 0 1 {name=l70 lab=nbias_sum}
N 430 1060 410 1060 {}
N 410 1060 410 1000 {}
N 410 1000 470 1000 {}
N 720 1030 720 960 {}
N 720 960 470 960 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 760 0 0 {name=MPB2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1080 760 1060 760 {}
N 1060 760 1060 640 {}
N 1120 730 1120 710 {}
C {lab_pin.sym} 1120 710 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1120 760 0 1 {name=l72 lab=vdd}
T {mirror unit} 1250 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1060 0 0 {name=MNB2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1120 1090 1120 1110 {}
C {lab_pin.sym} 1120 1110 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1120 1060 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1060 0 0 {name=MNP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1370 1090 1370 1110 {}
C {lab_pin.sym} 1370 1110 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1370 1060 0 1 {name=l76 lab=vss}
T {unit diode, consumers scale W} 1080 1140 0 0 0.2 0.2 {}
T {holds bias off in power-down} 1500 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1330 1060 0 0 {name=l77 lab=pd}
N 1120 790 1120 890 {}
N 1120 890 1120 960 {}
N 1120 960 1120 1000 {}
N 1120 1000 1120 1030 {}
C {lab_pin.sym} 1120 890 0 1 {name=l78 lab=nbias_dqs}
N 1080 1060 1060 1060 {}
N 1060 1060 1060 1000 {}
N 1060 1000 1120 1000 {}
N 1370 1030 1370 960 {}
N 1370 960 1120 960 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 760 0 0 {name=MPD0 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1730 760 1710 760 {}
N 1710 760 1710 640 {}
N 1770 730 1770 710 {}
C {lab_pin.sym} 1770 710 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1770 760 0 1 {name=l80 lab=vdd}
T {mirror unit} 1900 750 0 0 0.2 0.2 {}
N 1770 790 1770 830 {}
C {lab_pin.sym} 1770 830 0 1 {name=l81 lab=iref_dac0}
C {sky130_fd_pr/pfet_01v8.sym} 2050 760 0 0 {name=MPD1 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2030 760 2010 760 {}
N 2010 760 2010 640 {}
N 2070 730 2070 710 {}
C {lab_pin.sym} 2070 710 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2070 760 0 1 {name=l83 lab=vdd}
T {mirror unit} 2200 750 0 0 0.2 0.2 {}
N 2070 790 2070 830 {}
C {lab_pin.sym} 2070 830 0 1 {name=l84 lab=iref_dac1}
C {sky130_fd_pr/pfet_01v8.sym} 2350 760 0 0 {name=MPD2 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2330 760 2310 760 {}
N 2310 760 2310 640 {}
N 2370 730 2370 710 {}
C {lab_pin.sym} 2370 710 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2370 760 0 1 {name=l86 lab=vdd}
T {mirror unit} 2500 750 0 0 0.2 0.2 {}
N 2370 790 2370 830 {}
C {lab_pin.sym} 2370 830 0 1 {name=l87 lab=iref_dac2}
C {sky130_fd_pr/pfet_01v8.sym} 2650 760 0 0 {name=MPD3 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2630 760 2610 760 {}
N 2610 760 2610 640 {}
N 2670 730 2670 710 {}
C {lab_pin.sym} 2670 710 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 2670 760 0 1 {name=l89 lab=vdd}
T {mirror unit} 2800 750 0 0 0.2 0.2 {}
N 2670 790 2670 830 {}
C {lab_pin.sym} 2670 830 0 1 {name=l90 lab=iref_dac3}
C {sky130_fd_pr/pfet_01v8.sym} 2950 760 0 0 {name=MPD4 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2930 760 2910 760 {}
N 2910 760 2910 640 {}
N 2970 730 2970 710 {}
C {lab_pin.sym} 2970 710 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2970 760 0 1 {name=l92 lab=vdd}
T {mirror unit} 3100 750 0 0 0.2 0.2 {}
N 2970 790 2970 830 {}
C {lab_pin.sym} 2970 830 0 1 {name=l93 lab=iref_dac4}
C {sky130_fd_pr/pfet_01v8.sym} 3250 760 0 0 {name=MPD5 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3230 760 3210 760 {}
N 3210 760 3210 640 {}
N 3270 730 3270 710 {}
C {lab_pin.sym} 3270 710 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 3270 760 0 1 {name=l95 lab=vdd}
T {mirror unit} 3400 750 0 0 0.2 0.2 {}
N 3270 790 3270 830 {}
C {lab_pin.sym} 3270 830 0 1 {name=l96 lab=iref_dac5}
C {sky130_fd_pr/pfet_01v8.sym} 3550 760 0 0 {name=MPD6 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3530 760 3510 760 {}
N 3510 760 3510 640 {}
N 3570 730 3570 710 {}
C {lab_pin.sym} 3570 710 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 3570 760 0 1 {name=l98 lab=vdd}
T {mirror unit} 3700 750 0 0 0.2 0.2 {}
N 3570 790 3570 830 {}
C {lab_pin.sym} 3570 830 0 1 {name=l99 lab=iref_dac6}
C {sky130_fd_pr/pfet_01v8.sym} 3850 760 0 0 {name=MPD7 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3830 760 3810 760 {}
N 3810 760 3810 640 {}
N 3870 730 3870 710 {}
C {lab_pin.sym} 3870 710 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 3870 760 0 1 {name=l101 lab=vdd}
T {mirror unit} 4000 750 0 0 0.2 0.2 {}
N 3870 790 3870 830 {}
C {lab_pin.sym} 3870 830 0 1 {name=l102 lab=iref_dac7}
C {sky130_fd_pr/pfet_01v8.sym} 4150 760 0 0 {name=MPD8 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4130 760 4110 760 {}
N 4110 760 4110 640 {}
N 4170 730 4170 710 {}
C {lab_pin.sym} 4170 710 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 4170 760 0 1 {name=l104 lab=vdd}
T {mirror unit} 4300 750 0 0 0.2 0.2 {}
N 4170 790 4170 830 {}
C {lab_pin.sym} 4170 830 0 1 {name=l105 lab=iref_dac8}
C {sky130_fd_pr/pfet_01v8.sym} 4450 760 0 0 {name=MPD9 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4430 760 4410 760 {}
N 4410 760 4410 640 {}
N 4470 730 4470 710 {}
C {lab_pin.sym} 4470 710 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 4470 760 0 1 {name=l107 lab=vdd}
T {mirror unit} 4600 750 0 0 0.2 0.2 {}
N 4470 790 4470 830 {}
C {lab_pin.sym} 4470 830 0 1 {name=l108 lab=iref_dac9}
N -340 640 -240 640 {}
N -240 640 410 640 {}
N 410 640 1060 640 {}
N 1060 640 1710 640 {}
N 1710 640 2010 640 {}
N 2010 640 2310 640 {}
N 2310 640 2610 640 {}
N 2610 640 2910 640 {}
N 2910 640 3210 640 {}
N 3210 640 3510 640 {}
N 3510 640 3810 640 {}
N 3810 640 4110 640 {}
N 4110 640 4410 640 {}
N -80 -420 260 -420 {}
N 260 -420 1520 -420 {}
N 1520 -420 3020 -420 {}
N 3020 -420 3420 -420 {}
N 3420 -420 3900 -420 {}
