* ==============================================================================
* strobe_pins.sp : clock pin loads of one half-rate phase
* ==============================================================================

* Both sections load clk with the five StrongARMs, sel_mux and deser4 of one
* RX_PHASE, and deser_clk with its deser4. Slicer inputs sit at the summer
* output common mode and do not move.

* ------------------------------------------------------------------------------
* Every cell as RX_PHASE holds it
* ------------------------------------------------------------------------------

.lib full
.subckt PINS vdd vss clk deser_clk inp inn
Xs00 vdd vss clk inp inn q00 q00b strongarm
Xs01 vdd vss clk inp inn q01 q01b strongarm
Xs10 vdd vss clk inp inn q10 q10b strongarm
Xs11 vdd vss clk inp inn q11 q11b strongarm
Xerr vdd vss clk inp inn e eb strongarm
Xmux vdd vss clk q00 q01 q10 q11 d d dself sel_mux
Xdeser vdd vss clk deser_clk d e data3 data2 data1 data0 err3 err2 err1 err0 deser4
.ends
.endl full

* ------------------------------------------------------------------------------
* One StrongARM of fivefold devices for the five
* ------------------------------------------------------------------------------

.lib merged
.subckt PINS vdd vss clk deser_clk inp inn
Xslicers vdd vss clk inp inn q qb strongarm m=5
Xmux vdd vss clk q q q q d d dself sel_mux
Xdeser vdd vss clk deser_clk d q data3 data2 data1 data0 err3 err2 err1 err0 deser4
.ends
.endl merged

* ------------------------------------------------------------------------------
* Clock pins only: the StrongARMs whole, the rest as their clock gates
* ------------------------------------------------------------------------------

* sel_mux: its clock inverter and every other gate on clk and clkb. deser4:
* the clk and deser_clk inverters and every gate on their outputs (sb, wb).
* Each gate becomes a kit MOS capacitor of the same width and length.
.lib pins
.subckt PINS vdd vss clk deser_clk inp inn
Xslicers vdd vss clk inp inn q qb strongarm m=5

XMmux_n  clkb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMmux_p  clkb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XCmux_n  vss  clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.42
XCmux_p  vdd  clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.34
XCmuxb_n vss  clkb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.34
XCmuxb_p vdd  clkb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42

XMshift_n sb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XMshift_p sb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XCshift_n vss sb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.22
XCshift_p vdd sb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9.72

XMword_n wb deser_clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5
XMword_p wb deser_clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3
XCword_n vss wb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.22
XCword_p vdd wb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=9.72
.ends
.endl pins
