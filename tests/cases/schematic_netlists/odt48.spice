* Reference netlist of odt48, written by xschem (make netlists) from cells/odt48.sch as it stood
* before the schematic was drawn with wires; tests/test_schematics.py holds the present netlist to it
.subckt odt48 pad vddq
*.PININFO pad:B vddq:B
XR1 pad vddq sky130_fd_pr__res_generic_po W=40 L=39.85 m=1
.ends
