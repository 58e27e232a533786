v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
odt48.sch : 48 ohm on-die termination to VDDQ
============================================================} -200 -320 0 0 0.3 0.3 {}
C {iopin.sym} 0 80 0 1 {name=p1 lab=pad}
C {iopin.sym} 0 -80 0 1 {name=p2 lab=vddq}
C {sky130_fd_pr/res_generic_po.sym} 100 0 0 0 {name=R1 W=40 L=39.85 model=res_generic_po spiceprefix=X mult=1}
T {40 um wide for 20 mA, length sets 48 ohm at tt} 230 -10 0 0 0.2 0.2 {}
N 0 -80 100 -80 {}
N 100 -80 100 -30 {}
N 0 80 100 80 {}
N 100 80 100 30 {}
