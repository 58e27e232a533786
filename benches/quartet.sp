AROX drawn slicer quartet, both phases over every three-bit pattern
* ==============================================================================
* quartet.sp : drawn quartet, both phases, every three-bit pattern
* ==============================================================================

* models, the quartet netlist and the load cells
.include "setup.inc"

* clock, deserialiser clock and input sources, and the run
.include "stimulus.inc"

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
+ iref_even0 iref_even1 iref_even2 iref_even3 iref_even4 iref_odd0 iref_odd1 iref_odd2 iref_odd3 iref_odd4
+ bias_gen

* ------------------------------------------------------------------------------
* Clocks through a 200 ohm source and two kit inverters
* ------------------------------------------------------------------------------

.subckt bench_inv a y vdd vss wn=1 wp=2
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)}
+ ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)}
+ ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_inv

Rclk_even  clk_even_src  clk_even_in  200
Xclk_even1 clk_even_in   clk_even_mid vdd vss bench_inv wn=2 wp=4
Xclk_even2 clk_even_mid  clk_even     vdd vss bench_inv wn=8 wp=16

Rclk_odd   clk_odd_src   clk_odd_in   200
Xclk_odd1  clk_odd_in    clk_odd_mid  vdd vss bench_inv wn=2 wp=4
Xclk_odd2  clk_odd_mid   clk_odd      vdd vss bench_inv wn=8 wp=16

Rdeser     deser_clk_src deser_clk_in 200
Xdeser1    deser_clk_in  deser_clk_mid vdd vss bench_inv wn=2 wp=4
Xdeser2    deser_clk_mid deser_clk    vdd vss bench_inv wn=8 wp=16

* ------------------------------------------------------------------------------
* Input through the CTLE's output resistance
* ------------------------------------------------------------------------------

* 1 k is the Thevenin resistance of the CTLE's load and common-mode divider
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* ------------------------------------------------------------------------------
* Quartets of both phases
* ------------------------------------------------------------------------------

Xeven vdd vss clk_even inp inn nbias idac_even00p idac_even00n idac_even01p idac_even01n
+ idac_even10p idac_even10n idac_even11p idac_even11n d_odd d_even dself_even quartet
Xodd  vdd vss clk_odd inp inn nbias idac_odd00p idac_odd00n idac_odd01p idac_odd01n
+ idac_odd10p idac_odd10n idac_odd11p idac_odd11n d_even d_odd dself_odd quartet

* ------------------------------------------------------------------------------
* Threshold DACs at -60, -20, +20 and +60 mV
* ------------------------------------------------------------------------------

* Codes of 26 and 9 steps of the nominal 2.3 mV; sign high lowers the threshold
Xdac_even00 vdd vss iref_even0 inp inn vdd vss vss vss vdd vdd vss vdd vss idac_even00p idac_even00n thr_dac
Xdac_even01 vdd vss iref_even1 inp inn vdd vss vss vss vss vdd vss vss vdd idac_even01p idac_even01n thr_dac
Xdac_even10 vdd vss iref_even2 inp inn vss vss vss vss vss vdd vss vss vdd idac_even10p idac_even10n thr_dac
Xdac_even11 vdd vss iref_even3 inp inn vss vss vss vss vdd vdd vss vdd vss idac_even11p idac_even11n thr_dac
Xdac_odd00  vdd vss iref_odd0  inp inn vdd vss vss vss vdd vdd vss vdd vss idac_odd00p  idac_odd00n  thr_dac
Xdac_odd01  vdd vss iref_odd1  inp inn vdd vss vss vss vss vdd vss vss vdd idac_odd01p  idac_odd01n  thr_dac
Xdac_odd10  vdd vss iref_odd2  inp inn vss vss vss vss vss vdd vss vss vdd idac_odd10p  idac_odd10n  thr_dac
Xdac_odd11  vdd vss iref_odd3  inp inn vss vss vss vss vdd vdd vss vdd vss idac_odd11p  idac_odd11n  thr_dac

* ------------------------------------------------------------------------------
* Deserialisers
* ------------------------------------------------------------------------------

Xdeser_even vdd vss clk_even deser_clk d_even vss even3 even2 even1 even0 even_err3 even_err2 even_err1 even_err0
+ deser4
Xdeser_odd  vdd vss clk_odd  deser_clk d_odd  vss odd3  odd2  odd1  odd0  odd_err3  odd_err2  odd_err1  odd_err0
+ deser4

* ------------------------------------------------------------------------------
* Wires outside the quartet, as the lane estimates them
* ------------------------------------------------------------------------------

* held decision to deser4 and to the other phase's sel_mux: Cwd of RX_PHASE
* and Cwd_even or Cwd_odd of AROX_LANE
Cwd_even d_even vss 25.1f
Cwd_odd  d_odd  vss 25.1f

* CTLE output taps of one RX_PHASE (Cwinp and Cwinn)
Cwinp inp vss 40.7f
Cwinn inn vss 40.7f

* clock on to the error slicer and deser4 (Cwclk of RX_PHASE)
Cwclk_even clk_even vss 18.9f
Cwclk_odd  clk_odd  vss 18.9f

.control
set num_threads=1
run
wrdata quartet.txt v(clk_even) v(clk_odd) v(d_even) v(d_odd) v(inp)-v(inn)
.endc

.end
