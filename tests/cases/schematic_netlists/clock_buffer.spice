* Reference netlist of clock_buffer, written by xschem (make netlists) from cells/clock_buffer.sch, with the
* divider on clk_odd; tests/test_schematics.py holds the present netlist to it
.subckt clock_buffer vdd vss in div_reset clk_even clk_odd deser_clk
*.PININFO vdd:B vss:B in:I div_reset:I clk_even:O clk_odd:O deser_clk:O
XMP0 xc in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XMN0 xc in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1
+ m=1
XMNG0 in vdd xt vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=1 m=1
XMPG0 in vss xt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
+ mult=1 m=1
XMP1t yc xt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.56 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0
+ sd=0 mult=1 m=1
XMN1t yc xt vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0
+ sd=0 mult=1 m=1
XMP1c yt xc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.56 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0
+ sd=0 mult=1 m=1
XMN1c yt xc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0
+ sd=0 mult=1 m=1
XMP2t yt yc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0
+ sd=0 mult=1 m=1
XMN2t yt yc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0
+ sd=0 mult=1 m=1
XMP2c yc yt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0
+ sd=0 mult=1 m=1
XMN2c yc yt vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0
+ sd=0 mult=1 m=1
XMP3t zc yt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN3t zc yt vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.08056 nrs=0.08056 sa=0 sb=0
+ sd=0 mult=1 m=1
XMP3c zt yc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7.2 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98 nrd=0.04028 nrs=0.04028 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN3c zt yc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.08056 nrs=0.08056 sa=0 sb=0
+ sd=0 mult=1 m=1
XMP4t zt zc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.56 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0
+ sd=0 mult=1 m=1
XMN4t zt zc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0
+ sd=0 mult=1 m=1
XMP4c zc zt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.56 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0 sb=0
+ sd=0 mult=1 m=1
XMN4c zc zt vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.28 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14 nrd=0.2266 nrs=0.2266 sa=0 sb=0
+ sd=0 mult=1 m=1
XMP5t clk_even zc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0
+ sd=0 mult=1 m=1
XMN5t clk_even zc vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0
+ sd=0 mult=1 m=1
XMP5c clk_odd zt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0
+ sd=0 mult=1 m=1
XMN5c clk_odd zt vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0
+ sd=0 mult=1 m=1
Cw_even clk_even vss 30f m=1
Cw_odd clk_odd vss 30f m=1
XMNFAa da clk_even FA_m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPFAa da clk_odd FA_m1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPFAb FA_m2 FA_m1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
+ sa=0 sb=0 sd=0 mult=1 m=1
XMNFAb FA_m2 FA_m1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPFAc FA_m3 FA_m2 FA_mk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XMNFAc FA_m3 FA_m2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XMNFAd FA_m3 clk_odd FA_m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPFAd FA_m3 clk_even FA_m1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNFAe FA_m2 clk_odd FA_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPFAe FA_m2 clk_even FA_s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPFAf qa FA_s1 FA_sk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.56 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0
+ sb=0 sd=0 mult=1 m=1
XMNFAf qa FA_s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0
+ sb=0 sd=0 mult=1 m=1
XMPFAg FA_s3 qa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMNFAg FA_s3 qa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMNFAh FA_s3 clk_even FA_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPFAh FA_s3 clk_odd FA_s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNFBa qa clk_even FB_m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPFBa qa clk_odd FB_m1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPFBb FB_m2 FB_m1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
+ sa=0 sb=0 sd=0 mult=1 m=1
XMNFBb FB_m2 FB_m1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPFBc FB_m3 FB_m2 FB_mk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XMNFBc FB_m3 FB_m2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
+ sa=0 sb=0 sd=0 mult=1 m=1
XMNFBd FB_m3 clk_odd FB_m1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPFBd FB_m3 clk_even FB_m1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNFBe FB_m2 clk_odd FB_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPFBe FB_m2 clk_even FB_s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPFBf qb FB_s1 FB_sk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.56 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133 sa=0
+ sb=0 sd=0 mult=1 m=1
XMNFBf qb FB_s1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0
+ sb=0 sd=0 mult=1 m=1
XMPFBg FB_s3 qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMNFBg FB_s3 qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0
+ sb=0 sd=0 mult=1 m=1
XMNFBh FB_s3 clk_even FB_s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPFBh FB_s3 clk_odd FB_s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMP6 da qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0
+ sd=0 mult=1 m=1
XMN6 da qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0
+ sd=0 mult=1 m=1
XMP7_0 w0 qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN7_0 w0 qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0
+ sb=0 sd=0 mult=1 m=1
XMP7_1 deser_clk w0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN7_1 deser_clk w0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0
+ sb=0 sd=0 mult=1 m=1
XMPFAr FA_mk div_reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNFAr FA_m3 div_reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPFAq FA_sk div_reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.56 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133
+ sa=0 sb=0 sd=0 mult=1 m=1
XMNFAq qa div_reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531
+ sa=0 sb=0 sd=0 mult=1 m=1
XMPFBr FB_mk div_reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMNFBr FB_m3 div_reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905
+ nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1
XMPFBq FB_sk div_reset vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.56 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 nrd=0.1133 nrs=0.1133
+ sa=0 sb=0 sd=0 mult=1 m=1
XMNFBq qb div_reset vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.64 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends
