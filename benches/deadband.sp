AROX drawn slicer quartet, dead band of one slicer against the other phase's latch
* ==============================================================================
* deadband.sp : slicer dead band of the drawn quartet
* ==============================================================================

* models, the quartet netlist and the load cells
.include "setup.inc"

* clocks, select, the threshold and deadline searches and the run
.include "deadband.inc"

.option klu

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd  0 0

Xbias vdd vss pd nbias_ctle nbias nbias_dqs
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 bias_gen

* ------------------------------------------------------------------------------
* Clocks of both phases through 200 ohm and two kit inverters each
* ------------------------------------------------------------------------------

.subckt bench_inv a y vdd vss wn=1 wp=2
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)}
+ ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)}
+ ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_inv

Rclk   clk_src   clk_in    200
Xclk1  clk_in    clk_mid   vdd vss bench_inv wn=2 wp=4
Xclk2  clk_mid   clk       vdd vss bench_inv wn=8 wp=16

Rclkb  clkb_src  clkb_in   200
Xclkb1 clkb_in   clkb_mid  vdd vss bench_inv wn=2 wp=4
Xclkb2 clkb_mid  clkb      vdd vss bench_inv wn=8 wp=16

* ------------------------------------------------------------------------------
* Test input at the lane's common mode, through the CTLE's output resistance
* ------------------------------------------------------------------------------

Vcm    cm vss 1.2
Btestp inp_src cm V = v(test) / 2
Btestn inn_src cm V = -v(test) / 2
Rinp   inp_src inp 1k
Rinn   inn_src inn 1k

* ------------------------------------------------------------------------------
* Quartet, its threshold DACs at -60, -20, +20 and +60 mV, and its loads
* ------------------------------------------------------------------------------

Vdeser deser_clk vss 0

Xq vdd vss clk inp inn nbias idac00p idac00n idac01p idac01n idac10p idac10n idac11p idac11n
+ dother d dself quartet

Xdac00 vdd vss iref0 inp inn vdd vss vss vss vdd vdd vss vdd vss idac00p idac00n thr_dac
Xdac01 vdd vss iref1 inp inn vdd vss vss vss vss vdd vss vss vdd idac01p idac01n thr_dac
Xdac10 vdd vss iref2 inp inn vss vss vss vss vss vdd vss vss vdd idac10p idac10n thr_dac
Xdac11 vdd vss iref3 inp inn vss vss vss vss vdd vdd vss vdd vss idac11p idac11n thr_dac

Xdeser vdd vss clk deser_clk d vss data3 data2 data1 data0 err3 err2 err1 err0 deser4

* ------------------------------------------------------------------------------
* The other phase's latch, selected by d
* ------------------------------------------------------------------------------

* q0x high and q1x low, so its held output is the complement of d
Xother vdd vss clkb vdd vdd vss vss d dnext dnself sel_mux
Xdeserb vdd vss clkb deser_clk dnext vss datb3 datb2 datb1 datb0 errb3 errb2 errb1 errb0 deser4

* ------------------------------------------------------------------------------
* Wires outside the quartet, as the lane estimates them
* ------------------------------------------------------------------------------

Cwd     d     vss 20f
Cwdnext dnext vss 20f
Cwinp   inp   vss 12f
Cwinn   inn   vss 12f
Cwclk   clk   vss 16f
Cwclkb  clkb  vss 16f

.control
run
wrdata deadband.txt v(clk) v(clkb) v(test) v(inp)-v(inn) v(d) v(dnext) v(xq.q{slicer}) v(xq.qb{slicer})
.endc

.end
