v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
clock_buffer.sch : slicer clocks and divide-by-4 deser clock
============================================================} -400 -520 0 0 0.3 0.3 {}

C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=div_reset}
C {opin.sym} -400 -320 0 0 {name=p5 lab=clk_even}
C {opin.sym} -400 -300 0 0 {name=p6 lab=clk_odd}
C {opin.sym} -400 -280 0 0 {name=p7 lab=deser_clk}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=xc}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {splits the phases, a delay cell's input load} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=xc}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {splits the phases, a delay cell's input load} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNG0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=in}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=xt}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {always on, matches the inverter delay} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPG0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 lab=xt}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=in}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vdd}
T {always on, matches the inverter delay} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP1t L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l17 lab=xt}
C {lab_pin.sym} 2020 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=yc}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vdd}
T {first stage, fanout about three} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MN1t L=0.15 W=1.28 nf=1 mult=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=l21 lab=xt}
C {lab_pin.sym} 2520 -30 0 1 {name=l22 lab=yc}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vss}
T {first stage, fanout about three} 2560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP1c L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l25 lab=xc}
C {lab_pin.sym} 3020 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 3020 30 0 1 {name=l27 lab=yt}
C {lab_pin.sym} 3020 0 0 1 {name=l28 lab=vdd}
T {first stage, fanout about three} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MN1c L=0.15 W=1.28 nf=1 mult=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 0 0 0 {name=l29 lab=xc}
C {lab_pin.sym} 3520 -30 0 1 {name=l30 lab=yt}
C {lab_pin.sym} 3520 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l32 lab=vss}
T {first stage, fanout about three} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP2t L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l33 lab=yc}
C {lab_pin.sym} 20 170 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=yt}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
T {cross coupling, weak, aligns the phases} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MN2t L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l37 lab=yc}
C {lab_pin.sym} 520 170 0 1 {name=l38 lab=yt}
C {lab_pin.sym} 520 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l40 lab=vss}
T {cross coupling, weak, aligns the phases} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MP2c L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l41 lab=yt}
C {lab_pin.sym} 1020 170 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=yc}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vdd}
T {cross coupling, weak, aligns the phases} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN2c L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l45 lab=yt}
C {lab_pin.sym} 1520 170 0 1 {name=l46 lab=yc}
C {lab_pin.sym} 1520 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=vss}
T {cross coupling, weak, aligns the phases} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MP3t L=0.15 W=7.2 nf=1 mult=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l49 lab=yt}
C {lab_pin.sym} 2020 170 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 2020 230 0 1 {name=l51 lab=zc}
C {lab_pin.sym} 2020 200 0 1 {name=l52 lab=vdd}
T {second stage, fanout about three} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MN3t L=0.15 W=3.6 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.08056 nrs=0.08056 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l53 lab=yt}
C {lab_pin.sym} 2520 170 0 1 {name=l54 lab=zc}
C {lab_pin.sym} 2520 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2520 200 0 1 {name=l56 lab=vss}
T {second stage, fanout about three} 2560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MP3c L=0.15 W=7.2 nf=1 mult=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 200 0 0 {name=l57 lab=yc}
C {lab_pin.sym} 3020 170 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 3020 230 0 1 {name=l59 lab=zt}
C {lab_pin.sym} 3020 200 0 1 {name=l60 lab=vdd}
T {second stage, fanout about three} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MN3c L=0.15 W=3.6 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.08056 nrs=0.08056 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 200 0 0 {name=l61 lab=yc}
C {lab_pin.sym} 3520 170 0 1 {name=l62 lab=zt}
C {lab_pin.sym} 3520 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3520 200 0 1 {name=l64 lab=vss}
T {second stage, fanout about three} 3560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP4t L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l65 lab=zc}
C {lab_pin.sym} 20 370 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=zt}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
T {cross coupling, aligns the phases} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MN4t L=0.15 W=1.28 nf=1 mult=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l69 lab=zc}
C {lab_pin.sym} 520 370 0 1 {name=l70 lab=zt}
C {lab_pin.sym} 520 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l72 lab=vss}
T {cross coupling, aligns the phases} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MP4c L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l73 lab=zt}
C {lab_pin.sym} 1020 370 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1020 430 0 1 {name=l75 lab=zc}
C {lab_pin.sym} 1020 400 0 1 {name=l76 lab=vdd}
T {cross coupling, aligns the phases} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MN4c L=0.15 W=1.28 nf=1 mult=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l77 lab=zt}
C {lab_pin.sym} 1520 370 0 1 {name=l78 lab=zc}
C {lab_pin.sym} 1520 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l80 lab=vss}
T {cross coupling, aligns the phases} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MP5t L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l81 lab=zc}
C {lab_pin.sym} 2020 370 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2020 430 0 1 {name=l83 lab=clk_even}
C {lab_pin.sym} 2020 400 0 1 {name=l84 lab=vdd}
T {drives 250 fF of pins and wire, 20-80 in about 100 ps at ss} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MN5t L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 400 0 0 {name=l85 lab=zc}
C {lab_pin.sym} 2520 370 0 1 {name=l86 lab=clk_even}
C {lab_pin.sym} 2520 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2520 400 0 1 {name=l88 lab=vss}
T {drives 250 fF of pins and wire, 20-80 in about 100 ps at ss} 2560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MP5c L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 400 0 0 {name=l89 lab=zt}
C {lab_pin.sym} 3020 370 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 3020 430 0 1 {name=l91 lab=clk_odd}
C {lab_pin.sym} 3020 400 0 1 {name=l92 lab=vdd}
T {drives 250 fF of pins and wire, 20-80 in about 100 ps at ss} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=MN5c L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 400 0 0 {name=l93 lab=zt}
C {lab_pin.sym} 3520 370 0 1 {name=l94 lab=clk_odd}
C {lab_pin.sym} 3520 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3520 400 0 1 {name=l96 lab=vss}
T {drives 250 fF of pins and wire, 20-80 in about 100 ps at ss} 3560 390 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw_even m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 1 {name=l97 lab=clk_even}
C {lab_pin.sym} 0 630 0 1 {name=l98 lab=vss}
T {estimated wire} 60 590 0 0 0.2 0.2 {}
C {capa.sym} 500 600 0 0 {name=Cw_odd m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 570 0 1 {name=l99 lab=clk_odd}
C {lab_pin.sym} 500 630 0 1 {name=l100 lab=vss}
T {estimated wire} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNFAa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l101 lab=clk_odd}
C {lab_pin.sym} 1020 570 0 1 {name=l102 lab=da}
C {lab_pin.sym} 1020 630 0 1 {name=l103 lab=FA_m1}
C {lab_pin.sym} 1020 600 0 1 {name=l104 lab=vss}
T {divider first bit: master input gate} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPFAa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l105 lab=clk_even}
C {lab_pin.sym} 1520 570 0 1 {name=l106 lab=FA_m1}
C {lab_pin.sym} 1520 630 0 1 {name=l107 lab=da}
C {lab_pin.sym} 1520 600 0 1 {name=l108 lab=vdd}
T {divider first bit: master input gate} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MPFAb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l109 lab=FA_m1}
C {lab_pin.sym} 2020 570 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 2020 630 0 1 {name=l111 lab=FA_m2}
C {lab_pin.sym} 2020 600 0 1 {name=l112 lab=vdd}
T {master forward inverter} 2060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MNFAb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 600 0 0 {name=l113 lab=FA_m1}
C {lab_pin.sym} 2520 570 0 1 {name=l114 lab=FA_m2}
C {lab_pin.sym} 2520 630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2520 600 0 1 {name=l116 lab=vss}
T {master forward inverter} 2560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MPFAc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 600 0 0 {name=l285 lab=FA_m2}
C {lab_pin.sym} 3020 570 0 1 {name=l286 lab=FA_mk}
C {lab_pin.sym} 3020 630 0 1 {name=l287 lab=FA_m3}
C {lab_pin.sym} 3020 600 0 1 {name=l288 lab=vdd}
T {master keeper, weak, NOR with div_reset} 3060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MNFAc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 600 0 0 {name=l121 lab=FA_m2}
C {lab_pin.sym} 3520 570 0 1 {name=l122 lab=FA_m3}
C {lab_pin.sym} 3520 630 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3520 600 0 1 {name=l124 lab=vss}
T {master keeper, weak} 3560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNFAd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l125 lab=clk_even}
C {lab_pin.sym} 20 770 0 1 {name=l126 lab=FA_m3}
C {lab_pin.sym} 20 830 0 1 {name=l127 lab=FA_m1}
C {lab_pin.sym} 20 800 0 1 {name=l128 lab=vss}
T {master keeper gate} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MPFAd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l129 lab=clk_odd}
C {lab_pin.sym} 520 770 0 1 {name=l130 lab=FA_m1}
C {lab_pin.sym} 520 830 0 1 {name=l131 lab=FA_m3}
C {lab_pin.sym} 520 800 0 1 {name=l132 lab=vdd}
T {master keeper gate} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNFAe L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l133 lab=clk_even}
C {lab_pin.sym} 1020 770 0 1 {name=l134 lab=FA_m2}
C {lab_pin.sym} 1020 830 0 1 {name=l135 lab=FA_s1}
C {lab_pin.sym} 1020 800 0 1 {name=l136 lab=vss}
T {slave input gate} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MPFAe L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=l137 lab=clk_odd}
C {lab_pin.sym} 1520 770 0 1 {name=l138 lab=FA_s1}
C {lab_pin.sym} 1520 830 0 1 {name=l139 lab=FA_m2}
C {lab_pin.sym} 1520 800 0 1 {name=l140 lab=vdd}
T {slave input gate} 1560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MPFAf L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l289 lab=FA_s1}
C {lab_pin.sym} 2020 770 0 1 {name=l290 lab=FA_sk}
C {lab_pin.sym} 2020 830 0 1 {name=l291 lab=qa}
C {lab_pin.sym} 2020 800 0 1 {name=l292 lab=vdd}
T {slave output, NOR with div_reset} 2060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MNFAf L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 800 0 0 {name=l145 lab=FA_s1}
C {lab_pin.sym} 2520 770 0 1 {name=l146 lab=qa}
C {lab_pin.sym} 2520 830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2520 800 0 1 {name=l148 lab=vss}
T {slave forward inverter, drives the output} 2560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=MPFAg L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 800 0 0 {name=l149 lab=qa}
C {lab_pin.sym} 3020 770 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 3020 830 0 1 {name=l151 lab=FA_s3}
C {lab_pin.sym} 3020 800 0 1 {name=l152 lab=vdd}
T {slave keeper, weak} 3060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=MNFAg L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 800 0 0 {name=l153 lab=qa}
C {lab_pin.sym} 3520 770 0 1 {name=l154 lab=FA_s3}
C {lab_pin.sym} 3520 830 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 3520 800 0 1 {name=l156 lab=vss}
T {slave keeper, weak} 3560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNFAh L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l157 lab=clk_odd}
C {lab_pin.sym} 20 970 0 1 {name=l158 lab=FA_s3}
C {lab_pin.sym} 20 1030 0 1 {name=l159 lab=FA_s1}
C {lab_pin.sym} 20 1000 0 1 {name=l160 lab=vss}
T {slave keeper gate} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MPFAh L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1000 0 0 {name=l161 lab=clk_even}
C {lab_pin.sym} 520 970 0 1 {name=l162 lab=FA_s1}
C {lab_pin.sym} 520 1030 0 1 {name=l163 lab=FA_s3}
C {lab_pin.sym} 520 1000 0 1 {name=l164 lab=vdd}
T {slave keeper gate} 560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MNFBa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1000 0 0 {name=l165 lab=clk_odd}
C {lab_pin.sym} 1020 970 0 1 {name=l166 lab=qa}
C {lab_pin.sym} 1020 1030 0 1 {name=l167 lab=FB_m1}
C {lab_pin.sym} 1020 1000 0 1 {name=l168 lab=vss}
T {divider second bit: master input gate} 1060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MPFBa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1000 0 0 {name=l169 lab=clk_even}
C {lab_pin.sym} 1520 970 0 1 {name=l170 lab=FB_m1}
C {lab_pin.sym} 1520 1030 0 1 {name=l171 lab=qa}
C {lab_pin.sym} 1520 1000 0 1 {name=l172 lab=vdd}
T {divider second bit: master input gate} 1560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MPFBb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1000 0 0 {name=l173 lab=FB_m1}
C {lab_pin.sym} 2020 970 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 2020 1030 0 1 {name=l175 lab=FB_m2}
C {lab_pin.sym} 2020 1000 0 1 {name=l176 lab=vdd}
T {master forward inverter} 2060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1000 0 0 {name=MNFBb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1000 0 0 {name=l177 lab=FB_m1}
C {lab_pin.sym} 2520 970 0 1 {name=l178 lab=FB_m2}
C {lab_pin.sym} 2520 1030 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2520 1000 0 1 {name=l180 lab=vss}
T {master forward inverter} 2560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=MPFBc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1000 0 0 {name=l309 lab=FB_m2}
C {lab_pin.sym} 3020 970 0 1 {name=l310 lab=FB_mk}
C {lab_pin.sym} 3020 1030 0 1 {name=l311 lab=FB_m3}
C {lab_pin.sym} 3020 1000 0 1 {name=l312 lab=vdd}
T {master keeper, weak, NOR with div_reset} 3060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1000 0 0 {name=MNFBc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 1000 0 0 {name=l185 lab=FB_m2}
C {lab_pin.sym} 3520 970 0 1 {name=l186 lab=FB_m3}
C {lab_pin.sym} 3520 1030 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3520 1000 0 1 {name=l188 lab=vss}
T {master keeper, weak} 3560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNFBd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l189 lab=clk_even}
C {lab_pin.sym} 20 1170 0 1 {name=l190 lab=FB_m3}
C {lab_pin.sym} 20 1230 0 1 {name=l191 lab=FB_m1}
C {lab_pin.sym} 20 1200 0 1 {name=l192 lab=vss}
T {master keeper gate} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MPFBd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l193 lab=clk_odd}
C {lab_pin.sym} 520 1170 0 1 {name=l194 lab=FB_m1}
C {lab_pin.sym} 520 1230 0 1 {name=l195 lab=FB_m3}
C {lab_pin.sym} 520 1200 0 1 {name=l196 lab=vdd}
T {master keeper gate} 560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MNFBe L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=l197 lab=clk_even}
C {lab_pin.sym} 1020 1170 0 1 {name=l198 lab=FB_m2}
C {lab_pin.sym} 1020 1230 0 1 {name=l199 lab=FB_s1}
C {lab_pin.sym} 1020 1200 0 1 {name=l200 lab=vss}
T {slave input gate} 1060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MPFBe L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l201 lab=clk_odd}
C {lab_pin.sym} 1520 1170 0 1 {name=l202 lab=FB_s1}
C {lab_pin.sym} 1520 1230 0 1 {name=l203 lab=FB_m2}
C {lab_pin.sym} 1520 1200 0 1 {name=l204 lab=vdd}
T {slave input gate} 1560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MPFBf L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l313 lab=FB_s1}
C {lab_pin.sym} 2020 1170 0 1 {name=l314 lab=FB_sk}
C {lab_pin.sym} 2020 1230 0 1 {name=l315 lab=qb}
C {lab_pin.sym} 2020 1200 0 1 {name=l316 lab=vdd}
T {slave output, NOR with div_reset} 2060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=MNFBf L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1200 0 0 {name=l209 lab=FB_s1}
C {lab_pin.sym} 2520 1170 0 1 {name=l210 lab=qb}
C {lab_pin.sym} 2520 1230 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 2520 1200 0 1 {name=l212 lab=vss}
T {slave forward inverter, drives the output} 2560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1200 0 0 {name=MPFBg L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1200 0 0 {name=l213 lab=qb}
C {lab_pin.sym} 3020 1170 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 3020 1230 0 1 {name=l215 lab=FB_s3}
C {lab_pin.sym} 3020 1200 0 1 {name=l216 lab=vdd}
T {slave keeper, weak} 3060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1200 0 0 {name=MNFBg L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 1200 0 0 {name=l217 lab=qb}
C {lab_pin.sym} 3520 1170 0 1 {name=l218 lab=FB_s3}
C {lab_pin.sym} 3520 1230 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 3520 1200 0 1 {name=l220 lab=vss}
T {slave keeper, weak} 3560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MNFBh L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l221 lab=clk_odd}
C {lab_pin.sym} 20 1370 0 1 {name=l222 lab=FB_s3}
C {lab_pin.sym} 20 1430 0 1 {name=l223 lab=FB_s1}
C {lab_pin.sym} 20 1400 0 1 {name=l224 lab=vss}
T {slave keeper gate} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1400 0 0 {name=MPFBh L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1400 0 0 {name=l225 lab=clk_even}
C {lab_pin.sym} 520 1370 0 1 {name=l226 lab=FB_s1}
C {lab_pin.sym} 520 1430 0 1 {name=l227 lab=FB_s3}
C {lab_pin.sym} 520 1400 0 1 {name=l228 lab=vdd}
T {slave keeper gate} 560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1400 0 0 {name=l229 lab=qb}
C {lab_pin.sym} 1020 1370 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 1020 1430 0 1 {name=l231 lab=da}
C {lab_pin.sym} 1020 1400 0 1 {name=l232 lab=vdd}
T {closes the Johnson loop} 1060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1400 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1400 0 0 {name=l233 lab=qb}
C {lab_pin.sym} 1520 1370 0 1 {name=l234 lab=da}
C {lab_pin.sym} 1520 1430 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 1520 1400 0 1 {name=l236 lab=vss}
T {closes the Johnson loop} 1560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MP7_0 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1400 0 0 {name=l237 lab=qb}
C {lab_pin.sym} 2020 1370 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 2020 1430 0 1 {name=l239 lab=w0}
C {lab_pin.sym} 2020 1400 0 1 {name=l240 lab=vdd}
T {predriver} 2060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1400 0 0 {name=MN7_0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 1400 0 0 {name=l241 lab=qb}
C {lab_pin.sym} 2520 1370 0 1 {name=l242 lab=w0}
C {lab_pin.sym} 2520 1430 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 2520 1400 0 1 {name=l244 lab=vss}
T {predriver} 2560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1400 0 0 {name=MP7_1 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 1400 0 0 {name=l277 lab=w0}
C {lab_pin.sym} 3020 1370 0 1 {name=l278 lab=vdd}
C {lab_pin.sym} 3020 1430 0 1 {name=l279 lab=deser_clk}
C {lab_pin.sym} 3020 1400 0 1 {name=l280 lab=vdd}
T {drives about 65 fF of deser_clk} 3060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1400 0 0 {name=MN7_1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3480 1400 0 0 {name=l281 lab=w0}
C {lab_pin.sym} 3520 1370 0 1 {name=l282 lab=deser_clk}
C {lab_pin.sym} 3520 1430 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 3520 1400 0 1 {name=l284 lab=vss}
T {drives about 65 fF of deser_clk} 3560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2400 0 0 {name=MPFAr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2400 0 0 {name=l293 lab=div_reset}
C {lab_pin.sym} 1020 2370 0 1 {name=l294 lab=vdd}
C {lab_pin.sym} 1020 2430 0 1 {name=l295 lab=FA_mk}
C {lab_pin.sym} 1020 2400 0 1 {name=l296 lab=vdd}
T {reset, in series with the keeper} 1060 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2400 0 0 {name=MNFAr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2400 0 0 {name=l297 lab=div_reset}
C {lab_pin.sym} 1520 2370 0 1 {name=l298 lab=FA_m3}
C {lab_pin.sym} 1520 2430 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 1520 2400 0 1 {name=l300 lab=vss}
T {reset, opens the master loop low} 1560 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MPFAq L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 2400 0 0 {name=l301 lab=div_reset}
C {lab_pin.sym} 2020 2370 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 2020 2430 0 1 {name=l303 lab=FA_sk}
C {lab_pin.sym} 2020 2400 0 1 {name=l304 lab=vdd}
T {reset, in series with the output pull-up} 2060 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2400 0 0 {name=MNFAq L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2400 0 0 {name=l305 lab=div_reset}
C {lab_pin.sym} 2520 2370 0 1 {name=l306 lab=qa}
C {lab_pin.sym} 2520 2430 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 2520 2400 0 1 {name=l308 lab=vss}
T {reset, holds the output low} 2560 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2600 0 0 {name=MPFBr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 2600 0 0 {name=l317 lab=div_reset}
C {lab_pin.sym} 1020 2570 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 1020 2630 0 1 {name=l319 lab=FB_mk}
C {lab_pin.sym} 1020 2600 0 1 {name=l320 lab=vdd}
T {reset, in series with the keeper} 1060 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2600 0 0 {name=MNFBr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2600 0 0 {name=l321 lab=div_reset}
C {lab_pin.sym} 1520 2570 0 1 {name=l322 lab=FB_m3}
C {lab_pin.sym} 1520 2630 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 1520 2600 0 1 {name=l324 lab=vss}
T {reset, opens the master loop low} 1560 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2600 0 0 {name=MPFBq L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 2600 0 0 {name=l325 lab=div_reset}
C {lab_pin.sym} 2020 2570 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} 2020 2630 0 1 {name=l327 lab=FB_sk}
C {lab_pin.sym} 2020 2600 0 1 {name=l328 lab=vdd}
T {reset, in series with the output pull-up} 2060 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2600 0 0 {name=MNFBq L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 2600 0 0 {name=l329 lab=div_reset}
C {lab_pin.sym} 2520 2570 0 1 {name=l330 lab=qb}
C {lab_pin.sym} 2520 2630 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 2520 2600 0 1 {name=l332 lab=vss}
T {reset, holds the output low} 2560 2590 0 0 0.2 0.2 {}
