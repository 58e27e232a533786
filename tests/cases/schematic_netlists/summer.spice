* Reference netlist of summer, written by xschem (make netlists) from cells/summer.sch as it stood
* before the schematic was drawn with wires; tests/test_schematics.py holds the present netlist to it
.subckt summer vdd vss inp inn nbias idacp idacn outp outn
*.PININFO vdd:B vss:B inp:I inn:I nbias:I idacp:B idacn:B outp:O outn:O
XR1 outn vdd vss sky130_fd_pr__res_high_po_0p35 L=8 mult=1 m=1
XR2 outp vdd vss sky130_fd_pr__res_high_po_0p35 L=8 mult=1 m=1
XM1 outn inp idacn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0
+ sd=0 mult=1 m=1
XM2 outp inn idacp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0
+ sd=0 mult=1 m=1
XR3 idacp idacn vss sky130_fd_pr__res_high_po_0p35 L=13 mult=1 m=1
XM3 idacn nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=7 m=7
XM4 idacp nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
+ mult=7 m=7
.ends
