v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
clock_buffer.sch : slicer clocks and divide-by-4 deser clock
============================================================} -300 -560 0 0 0.3 0.3 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -100 0 0 {name=p3 lab=in}
C {ipin.sym} -300 -400 0 0 {name=p4 lab=div_reset}
C {opin.sym} 2700 480 0 0 {name=p5 lab=clk_even}
C {opin.sym} 2700 0 0 0 {name=p6 lab=clk_odd}
C {opin.sym} 4360 1090 0 0 {name=p7 lab=deser_clk}
C {sky130_fd_pr/pfet_01v8.sym} 120 410 0 0 {name=MP0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 550 0 0 {name=MN0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MNG0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -50 2 0 {name=MPG0 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -70 0 0 {name=MP1t L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 70 0 0 {name=MN1t L=0.15 W=1.28 nf=1 mult=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 410 0 0 {name=MP1c L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=MN1c L=0.15 W=1.28 nf=1 mult=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 170 0 0 {name=MP2t L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 310 0 0 {name=MN2t L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 170 0 0 {name=MP2c L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 310 0 0 {name=MN2c L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 410 0 0 {name=MP3t L=0.15 W=7.2 nf=1 mult=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=MN3t L=0.15 W=3.6 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.08056 nrs=0.08056 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -70 0 0 {name=MP3c L=0.15 W=7.2 nf=1 mult=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 70 0 0 {name=MN3c L=0.15 W=3.6 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.08056 nrs=0.08056 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 170 0 0 {name=MP4t L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 310 0 0 {name=MN4t L=0.15 W=1.28 nf=1 mult=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 170 0 0 {name=MP4c L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 310 0 0 {name=MN4c L=0.15 W=1.28 nf=1 mult=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 410 0 0 {name=MP5t L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 550 0 0 {name=MN5t L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -70 0 0 {name=MP5c L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 70 0 0 {name=MN5c L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 2560 540 0 0 {name=Cw_even m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 2560 60 0 0 {name=Cw_odd m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNFAa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 1040 2 0 {name=MPFAa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 1020 0 0 {name=MPFAb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 1160 0 0 {name=MNFAb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 1400 0 1 {name=MPFAc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 1540 0 1 {name=MNFAc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 1200 2 0 {name=MNFAd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPFAd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 1040 0 0 {name=MNFAe L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 1040 2 0 {name=MPFAe L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1020 0 0 {name=MPFAf L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1160 0 0 {name=MNFAf L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1400 0 1 {name=MPFAg L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1540 0 1 {name=MNFAg L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 1200 2 0 {name=MNFAh L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 1200 0 0 {name=MPFAh L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1960 1040 0 0 {name=MNFBa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1040 2 0 {name=MPFBa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1020 0 0 {name=MPFBb L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1160 0 0 {name=MNFBb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2540 1400 0 1 {name=MPFBc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 1540 0 1 {name=MNFBc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 2 0 {name=MNFBd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 1200 0 0 {name=MPFBd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2840 1040 0 0 {name=MNFBe L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3080 1040 2 0 {name=MPFBe L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3280 1020 0 0 {name=MPFBf L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3280 1160 0 0 {name=MNFBf L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3620 1400 0 1 {name=MPFBg L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 1540 0 1 {name=MNFBg L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3080 1200 2 0 {name=MNFBh L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 1200 0 0 {name=MPFBh L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3680 670 0 1 {name=MP6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 810 0 1 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3920 1020 0 0 {name=MP7_0 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3920 1160 0 0 {name=MN7_0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4220 1020 0 0 {name=MP7_1 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4220 1160 0 0 {name=MN7_1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 1310 0 1 {name=MPFAr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 1540 0 1 {name=MNFAr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1320 930 0 0 {name=MPFAq L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1160 0 0 {name=MNFAq L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2540 1310 0 1 {name=MPFBr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 1540 0 1 {name=MNFBr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3280 930 0 0 {name=MPFBq L=0.15 W=2.56 nf=1 mult=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3540 1160 0 0 {name=MNFBq L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 260 -50 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -50 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -50 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 140 380 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 140 410 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 140 580 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 140 550 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 520 -70 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 520 100 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 70 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 520 380 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 520 410 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 520 580 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 550 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 820 140 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 820 170 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 820 340 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 310 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1120 140 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1120 170 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1120 340 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 310 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1420 -70 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1420 100 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1420 70 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1420 380 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 410 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1420 580 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 550 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 1720 140 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1720 170 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1720 340 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1720 310 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2020 140 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2020 170 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2020 340 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2020 310 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 2320 -100 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2320 -70 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2320 100 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2320 70 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 2320 380 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2320 410 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 2320 580 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2320 550 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 2560 90 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2560 570 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l51 lab=clk_even}
C {lab_pin.sym} 260 1040 0 1 {name=l52 lab=clk_odd}
C {lab_pin.sym} 20 1040 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 220 1040 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l55 lab=clk_even}
C {lab_pin.sym} 260 1200 0 1 {name=l56 lab=clk_odd}
C {lab_pin.sym} 20 1200 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 460 990 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 460 1020 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 460 1190 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 460 1160 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 560 1280 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 560 1310 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 560 1400 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 560 1570 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 560 1540 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 300 1570 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 300 1540 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 600 1310 0 1 {name=l70 lab=div_reset}
C {lab_pin.sym} 340 1540 0 1 {name=l71 lab=div_reset}
C {lab_pin.sym} 860 1040 0 0 {name=l72 lab=clk_odd}
C {lab_pin.sym} 1140 1040 0 1 {name=l73 lab=clk_even}
C {lab_pin.sym} 900 1040 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1100 1040 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 860 1200 0 0 {name=l76 lab=clk_odd}
C {lab_pin.sym} 1140 1200 0 1 {name=l77 lab=clk_even}
C {lab_pin.sym} 900 1200 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1100 1200 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1340 900 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 1340 930 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1340 1020 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 1340 1190 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1340 1160 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 1600 1190 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1600 1160 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1300 930 0 0 {name=l87 lab=div_reset}
C {lab_pin.sym} 1560 1160 0 0 {name=l88 lab=div_reset}
C {lab_pin.sym} 1640 1370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1640 1400 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1640 1570 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1640 1540 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1940 1040 0 0 {name=l93 lab=clk_even}
C {lab_pin.sym} 2220 1040 0 1 {name=l94 lab=clk_odd}
C {lab_pin.sym} 1980 1040 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2180 1040 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 1940 1200 0 0 {name=l97 lab=clk_even}
C {lab_pin.sym} 2220 1200 0 1 {name=l98 lab=clk_odd}
C {lab_pin.sym} 1980 1200 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2180 1200 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 2420 990 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2420 1020 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 2420 1190 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2420 1160 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 2520 1280 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2520 1310 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2520 1400 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2520 1570 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 2520 1540 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2260 1570 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2260 1540 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2560 1310 0 1 {name=l112 lab=div_reset}
C {lab_pin.sym} 2300 1540 0 1 {name=l113 lab=div_reset}
C {lab_pin.sym} 2820 1040 0 0 {name=l114 lab=clk_odd}
C {lab_pin.sym} 3100 1040 0 1 {name=l115 lab=clk_even}
C {lab_pin.sym} 2860 1040 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 3060 1040 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2820 1200 0 0 {name=l118 lab=clk_odd}
C {lab_pin.sym} 3100 1200 0 1 {name=l119 lab=clk_even}
C {lab_pin.sym} 2860 1200 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 3060 1200 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 3300 900 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3300 930 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 3300 1020 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 3300 1190 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 3300 1160 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 3560 1190 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3560 1160 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 3260 930 0 0 {name=l129 lab=div_reset}
C {lab_pin.sym} 3520 1160 0 0 {name=l130 lab=div_reset}
C {lab_pin.sym} 3600 1370 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 3600 1400 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 3600 1570 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 3600 1540 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 3660 640 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 3660 670 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 3660 840 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 3660 810 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 20 740 0 0 {name=l139 lab=da}
C {lab_pin.sym} 3940 990 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 3940 1020 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 3940 1190 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 3940 1160 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 4240 990 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 4240 1020 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 4240 1190 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 4240 1160 0 1 {name=l147 lab=vss}
T {phase splitter and slicer clock drivers} -300 -260 0 0 0.3 0.3 {}
T {always on, matches the inverter delay} -40 -170 0 0 0.2 0.2 {}
T {splits the phases, a delay cell's input load} 80 320 0 0 0.2 0.2 {}
T {first stage, fanout about three} 460 -160 0 0 0.2 0.2 {}
T {first stage, fanout about three} 460 320 0 0 0.2 0.2 {}
T {cross coupling, weak, aligns the phases} 760 80 0 0 0.2 0.2 {}
T {second stage, fanout about three} 1360 -160 0 0 0.2 0.2 {}
T {second stage, fanout about three} 1360 320 0 0 0.2 0.2 {}
T {cross coupling, aligns the phases} 1660 80 0 0 0.2 0.2 {}
T {drives 250 fF of pins and wire, 20-80 in about 100 ps at ss} 2260 -160 0 0 0.2 0.2 {}
T {drives 250 fF of pins and wire, 20-80 in about 100 ps at ss} 2260 320 0 0 0.2 0.2 {}
T {estimated wire} 2580 100 0 0 0.2 0.2 {}
T {estimated wire} 2580 580 0 0 0.2 0.2 {}
T {divide-by-4 Johnson counter for the deserialiser clock} -300 630 0 0 0.3 0.3 {}
T {clocked on clk_odd, so each word load lies between an odd capture and the next even one} -300 700 0 0 0.2 0.2 {}
T {divider first bit: master input gate} 40 930 0 0 0.2 0.2 {}
T {master keeper gate} 40 1270 0 0 0.2 0.2 {}
T {master forward inverter} 400 930 0 0 0.2 0.2 {}
T {reset, in series with the keeper} 220 1300 0 0 0.2 0.2 {}
T {master keeper, weak, NOR with div_reset} 170 1390 0 0 0.2 0.2 {}
T {master keeper, weak} 430 1590 0 0 0.2 0.2 {}
T {reset, opens the master loop low} 160 1590 0 0 0.2 0.2 {}
T {slave input gate} 920 930 0 0 0.2 0.2 {}
T {slave keeper gate} 920 1270 0 0 0.2 0.2 {}
T {reset, in series with the output pull-up} 1460 920 0 0 0.2 0.2 {}
T {slave output, NOR with div_reset} 1460 1010 0 0 0.2 0.2 {}
T {slave forward inverter, drives the output} 1300 1220 0 0 0.2 0.2 {}
T {reset, holds the output low} 1590 1220 0 0 0.2 0.2 {}
T {slave keeper, weak} 1540 1310 0 0 0.2 0.2 {}
T {divider second bit: master input gate} 2000 930 0 0 0.2 0.2 {}
T {master keeper gate} 2000 1270 0 0 0.2 0.2 {}
T {master forward inverter} 2360 930 0 0 0.2 0.2 {}
T {reset, in series with the keeper} 2180 1300 0 0 0.2 0.2 {}
T {master keeper, weak, NOR with div_reset} 2130 1390 0 0 0.2 0.2 {}
T {master keeper, weak} 2390 1590 0 0 0.2 0.2 {}
T {reset, opens the master loop low} 2120 1590 0 0 0.2 0.2 {}
T {slave input gate} 2880 930 0 0 0.2 0.2 {}
T {slave keeper gate} 2880 1270 0 0 0.2 0.2 {}
T {reset, in series with the output pull-up} 3420 920 0 0 0.2 0.2 {}
T {slave output, NOR with div_reset} 3420 1010 0 0 0.2 0.2 {}
T {slave forward inverter, drives the output} 3260 1220 0 0 0.2 0.2 {}
T {reset, holds the output low} 3550 1220 0 0 0.2 0.2 {}
T {slave keeper, weak} 3500 1310 0 0 0.2 0.2 {}
T {closes the Johnson loop} 3520 580 0 0 0.2 0.2 {}
T {predriver} 3880 930 0 0 0.2 0.2 {}
T {drives about 65 fF of deser_clk} 4180 930 0 0 0.2 0.2 {}
N 20 -80 20 -100 {}
N 20 -100 220 -100 {}
N 220 -100 220 -80 {}
N 20 -20 20 0 {}
N 20 0 220 0 {}
N 220 0 220 -20 {}
N -200 -100 -120 -100 {}
N -120 -100 20 -100 {}
N 100 410 100 480 {}
N 100 480 100 550 {}
N 140 440 140 480 {}
N 140 480 140 520 {}
N -120 -100 -120 480 {}
N -120 480 100 480 {}
N 480 -70 480 0 {}
N 480 0 480 70 {}
N 520 -40 520 0 {}
N 520 0 520 40 {}
N 480 410 480 480 {}
N 480 480 480 550 {}
N 520 440 520 480 {}
N 520 480 520 520 {}
N 220 0 480 0 {}
N 140 480 480 480 {}
N 780 170 780 240 {}
N 780 240 780 310 {}
N 820 200 820 240 {}
N 820 240 820 280 {}
N 1080 170 1080 240 {}
N 1080 240 1080 310 {}
N 1120 200 1120 240 {}
N 1120 240 1120 280 {}
N 1380 -70 1380 0 {}
N 1380 0 1380 70 {}
N 1420 -40 1420 0 {}
N 1420 0 1420 40 {}
N 1380 410 1380 480 {}
N 1380 480 1380 550 {}
N 1420 440 1420 480 {}
N 1420 480 1420 520 {}
N 520 0 740 0 {}
N 740 0 1240 0 {}
N 1240 0 1380 0 {}
N 740 0 740 240 {}
N 740 240 780 240 {}
N 1120 240 1240 240 {}
N 1240 240 1240 0 {}
N 520 480 960 480 {}
N 960 480 1380 480 {}
N 820 240 960 240 {}
N 960 240 1080 240 {}
N 960 240 960 480 {}
N 1680 170 1680 240 {}
N 1680 240 1680 310 {}
N 1720 200 1720 240 {}
N 1720 240 1720 280 {}
N 1980 170 1980 240 {}
N 1980 240 1980 310 {}
N 2020 200 2020 240 {}
N 2020 240 2020 280 {}
N 2280 -70 2280 0 {}
N 2280 0 2280 70 {}
N 2320 -40 2320 0 {}
N 2320 0 2320 40 {}
N 2280 410 2280 480 {}
N 2280 480 2280 550 {}
N 2320 440 2320 480 {}
N 2320 480 2320 520 {}
N 1420 0 1640 0 {}
N 1640 0 2140 0 {}
N 2140 0 2280 0 {}
N 1640 0 1640 240 {}
N 1640 240 1680 240 {}
N 2020 240 2140 240 {}
N 2140 240 2140 0 {}
N 1420 480 1860 480 {}
N 1860 480 2280 480 {}
N 1720 240 1860 240 {}
N 1860 240 1980 240 {}
N 1860 240 1860 480 {}
N 2560 0 2560 30 {}
N 2560 480 2560 510 {}
N 2320 0 2560 0 {}
N 2560 0 2700 0 {}
N 2320 480 2560 480 {}
N 2560 480 2700 480 {}
N 20 1010 20 990 {}
N 20 990 220 990 {}
N 220 990 220 1010 {}
N 20 1070 20 1090 {}
N 20 1090 220 1090 {}
N 220 1090 220 1070 {}
N 20 1170 20 1150 {}
N 20 1150 220 1150 {}
N 220 1150 220 1170 {}
N 20 1230 20 1250 {}
N 20 1250 220 1250 {}
N 220 1250 220 1230 {}
N 120 1090 120 1150 {}
N 420 1020 420 1090 {}
N 420 1090 420 1160 {}
N 460 1050 460 1090 {}
N 460 1090 460 1130 {}
N 220 1090 420 1090 {}
N 600 1400 600 1470 {}
N 600 1470 600 1540 {}
N 560 1430 560 1470 {}
N 560 1470 560 1510 {}
N 560 1340 560 1370 {}
N 560 1470 300 1470 {}
N 300 1510 300 1470 {}
N 460 1090 720 1090 {}
N 720 990 720 1090 {}
N 720 1090 720 1470 {}
N 720 1470 600 1470 {}
N 300 1470 20 1470 {}
N 20 1470 20 1250 {}
N 900 1010 900 990 {}
N 900 990 1100 990 {}
N 1100 990 1100 1010 {}
N 900 1070 900 1090 {}
N 900 1090 1100 1090 {}
N 1100 1090 1100 1070 {}
N 900 1170 900 1150 {}
N 900 1150 1100 1150 {}
N 1100 1150 1100 1170 {}
N 900 1230 900 1250 {}
N 900 1250 1100 1250 {}
N 1100 1250 1100 1230 {}
N 1000 1090 1000 1150 {}
N 720 990 900 990 {}
N 1300 1020 1300 1090 {}
N 1300 1090 1300 1160 {}
N 1340 1050 1340 1090 {}
N 1340 1090 1340 1130 {}
N 1340 960 1340 990 {}
N 1340 1090 1600 1090 {}
N 1600 1130 1600 1090 {}
N 1100 1090 1300 1090 {}
N 1680 1400 1680 1470 {}
N 1680 1470 1680 1540 {}
N 1640 1430 1640 1470 {}
N 1640 1470 1640 1510 {}
N 1600 1090 1800 1090 {}
N 1800 1090 1800 1470 {}
N 1800 1470 1680 1470 {}
N 1640 1470 900 1470 {}
N 900 1470 900 1250 {}
N 1800 1090 1800 990 {}
N 1800 990 1980 990 {}
N 1980 1010 1980 990 {}
N 1980 990 2180 990 {}
N 2180 990 2180 1010 {}
N 1980 1070 1980 1090 {}
N 1980 1090 2180 1090 {}
N 2180 1090 2180 1070 {}
N 1980 1170 1980 1150 {}
N 1980 1150 2180 1150 {}
N 2180 1150 2180 1170 {}
N 1980 1230 1980 1250 {}
N 1980 1250 2180 1250 {}
N 2180 1250 2180 1230 {}
N 2080 1090 2080 1150 {}
N 2380 1020 2380 1090 {}
N 2380 1090 2380 1160 {}
N 2420 1050 2420 1090 {}
N 2420 1090 2420 1130 {}
N 2180 1090 2380 1090 {}
N 2560 1400 2560 1470 {}
N 2560 1470 2560 1540 {}
N 2520 1430 2520 1470 {}
N 2520 1470 2520 1510 {}
N 2520 1340 2520 1370 {}
N 2520 1470 2260 1470 {}
N 2260 1510 2260 1470 {}
N 2420 1090 2680 1090 {}
N 2680 990 2680 1090 {}
N 2680 1090 2680 1470 {}
N 2680 1470 2560 1470 {}
N 2260 1470 1980 1470 {}
N 1980 1470 1980 1250 {}
N 2860 1010 2860 990 {}
N 2860 990 3060 990 {}
N 3060 990 3060 1010 {}
N 2860 1070 2860 1090 {}
N 2860 1090 3060 1090 {}
N 3060 1090 3060 1070 {}
N 2860 1170 2860 1150 {}
N 2860 1150 3060 1150 {}
N 3060 1150 3060 1170 {}
N 2860 1230 2860 1250 {}
N 2860 1250 3060 1250 {}
N 3060 1250 3060 1230 {}
N 2960 1090 2960 1150 {}
N 2680 990 2860 990 {}
N 3260 1020 3260 1090 {}
N 3260 1090 3260 1160 {}
N 3300 1050 3300 1090 {}
N 3300 1090 3300 1130 {}
N 3300 960 3300 990 {}
N 3300 1090 3560 1090 {}
N 3560 1130 3560 1090 {}
N 3060 1090 3260 1090 {}
N 3640 1400 3640 1470 {}
N 3640 1470 3640 1540 {}
N 3600 1430 3600 1470 {}
N 3600 1470 3600 1510 {}
N 3560 1090 3760 1090 {}
N 3760 1090 3760 1470 {}
N 3760 1470 3640 1470 {}
N 3600 1470 2860 1470 {}
N 2860 1470 2860 1250 {}
N 3700 670 3700 740 {}
N 3700 740 3700 810 {}
N 3660 700 3660 740 {}
N 3660 740 3660 780 {}
N 3820 1090 3820 740 {}
N 3820 740 3700 740 {}
N 3660 740 20 740 {}
N 20 740 20 990 {}
N 3900 1020 3900 1090 {}
N 3900 1090 3900 1160 {}
N 3940 1050 3940 1090 {}
N 3940 1090 3940 1130 {}
N 4200 1020 4200 1090 {}
N 4200 1090 4200 1160 {}
N 4240 1050 4240 1090 {}
N 4240 1090 4240 1130 {}
N 3760 1090 3900 1090 {}
N 3940 1090 4200 1090 {}
N 4240 1090 4360 1090 {}
