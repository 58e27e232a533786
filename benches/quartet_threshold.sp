AROX drawn slicer quartet, clocked thresholds at the DAC codes
* ==============================================================================
* quartet_threshold.sp : clocked thresholds of the drawn quartet
* ==============================================================================

* models, the quartet netlist and the load cells
.include "setup.inc"

* clock, the searches of the four thresholds and the run
.include "search.inc"

* The direct Newton solve of the operating point does not converge on this circuit, so it is
* skipped and gmin stepping starts at once.
.option klu noopiter

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd  0 0

Xbias vdd vss pd nbias_ctle nbias nbias_dqs
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 bias_gen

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
* Search input at the lane's common mode, through the CTLE's output resistance
* ------------------------------------------------------------------------------

Vcm   cm vss 1.2
Btestp inp_src cm V = v(test) / 2
Btestn inn_src cm V = -v(test) / 2
Rinp  inp_src inp 1k
Rinn  inn_src inn 1k

* ------------------------------------------------------------------------------
* Quartet, its threshold DACs at -60, -20, +20 and +60 mV, and its loads
* ------------------------------------------------------------------------------

Vdother dother vss 0
Vdeser  deser_clk vss 0

Xq vdd vss clk inp inn nbias idac00p idac00n idac01p idac01n idac10p idac10n idac11p idac11n
+ dother d dself quartet

Xdac00 vdd vss iref0 inp inn vdd vss vss vss vdd vdd vss vdd vss idac00p idac00n thr_dac
Xdac01 vdd vss iref1 inp inn vdd vss vss vss vss vdd vss vss vdd idac01p idac01n thr_dac
Xdac10 vdd vss iref2 inp inn vss vss vss vss vss vdd vss vss vdd idac10p idac10n thr_dac
Xdac11 vdd vss iref3 inp inn vss vss vss vss vdd vdd vss vdd vss idac11p idac11n thr_dac

Xdeser vdd vss clk deser_clk d vss data3 data2 data1 data0 err3 err2 err1 err0 deser4

* wires of RX_PHASE and AROX_LANE, as in quartet.sp
Cwd   d   vss 25.1f
Cwinp inp vss 40.7f
Cwinn inn vss 40.7f
Cwclk clk vss 18.9f

.control
run
wrdata threshold.txt v(clk) v(test) v(xq.q00) v(xq.qb00) v(xq.q01) v(xq.qb01) v(xq.q10) v(xq.qb10) v(xq.q11) v(xq.qb11)
.endc

.end
