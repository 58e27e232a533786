AROX sel_mux, setup of the output latch against dother
* ==============================================================================
* sel_mux_setup.sp : dother setup of the sel_mux output latch
* ==============================================================================

* models and cells
.include "setup.inc"

* clock, the dother edges of both searches and the run
.include "latch.inc"

* Newton and both gmin steppings fail on this operating point, so source stepping runs at once.
.option klu noopiter gminsteps=0

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0

* ------------------------------------------------------------------------------
* Clock through a 200 ohm source and two kit inverters
* ------------------------------------------------------------------------------

.subckt bench_inv a y vdd vss wn=1 wp=2
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)}
+ ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)}
+ ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_inv

Rclk  clk_src clk_in  200
Xclk1 clk_in  clk_mid vdd vss bench_inv wn=2 wp=4
Xclk2 clk_mid clk     vdd vss bench_inv wn=8 wp=16

* ------------------------------------------------------------------------------
* The latch under test with its lane loads
* ------------------------------------------------------------------------------

* q0x high and q1x low, so d is the complement of dother whatever dself holds
Xmux vdd vss clk vdd vdd vss vss dother d dself sel_mux

Vdeser deser_clk vss 0
Xdeser vdd vss clk deser_clk d vss data3 data2 data1 data0 err3 err2 err1 err0 deser4

* held decision to deser4 and to the other phase, clock on to deser4
Cwd   d   vss 20f
Cwclk clk vss 16f

.control
run
wrdata latch.txt v(clk) v(dother) v(d)
.endc

.end
