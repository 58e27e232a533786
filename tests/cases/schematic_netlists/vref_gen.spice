* Reference netlist of vref_gen, written by xschem (make netlists) from cells/vref_gen.sch as it stood
* before the schematic was drawn with wires; tests/test_schematics.py holds the present netlist to it
.subckt vref_gen vddq vss pd vref
*.PININFO vddq:B vss:B pd:I vref:O
XRT0 net1 vddq vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRT1 net2 net1 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRT2 net3 net2 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRT3 net4 net3 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRT4 vref net4 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB0 net5 vref vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB1 net6 net5 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB2 net7 net6 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB3 net8 net7 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB4 net9 net8 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB5 net10 net9 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB6 net11 net10 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB7 net12 net11 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB8 net13 net12 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB9 net14 net13 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB10 net15 net14 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XRB11 net16 net15 vss sky130_fd_pr__res_high_po_0p35 L=4.35 mult=1 m=1
XMF net16 net17 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0
+ sd=0 mult=1 m=1
XMP1 net17 pd vddq vddq sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0
+ sb=0 sd=0 mult=1 m=1
XMN1 net17 pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476
+ sa=0 sb=0 sd=0 mult=1 m=1
XC1 vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
