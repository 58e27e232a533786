* ==============================================================================
* frontend.sp : edge and crosstalk responses at the CTLE output
* ==============================================================================

* frontend_set.spice holds the corner models, the cells, the SPICE levels, the
* channel and the supplies vd and vq; frontend_phase.spice holds RX_PHASE less
* its deserialiser; frontend_stim.spice holds the driver, neighbour and clock
* sources and the .tran line. All three come from arox/frontend.py, as does
* frontend_wires.spice below.
.include frontend_set.spice
.include frontend_phase.spice
.include frontend_stim.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd     vdd       0 {vd}
Vddq    vddq      0 {vq}
Vdram   vddq_dram 0 {vq}
Vterm   vterm     0 {vq}
Vclk    vdd_clk   0 {vd}

* ------------------------------------------------------------------------------
* DRAM side: victim driver, neighbours through 34 ohm, channel
* ------------------------------------------------------------------------------

Rdin    din_src din 50
Xdrv    vddq_dram 0 din dq_near pod_driver
Rna     na_src na_near 34
Rnb     nb_src nb_near 34
Xch     na_near dq_near nb_near na_far dq nb_far CHANNEL_DQ3
Xodt_a  na_far vterm odt48
Xodt_b  nb_far vterm odt48

* ------------------------------------------------------------------------------
* Front end as AROX_LANE instantiates it
* ------------------------------------------------------------------------------

Xodt_dq dq vddq odt48
Xvref   vddq 0 0 vref vref_gen
Xbias   vdd 0 0 nbias_ctle nbias_sum nbias_dqs
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 bias_gen
Xctle   vdd 0 vddq dq vref 0 0 nbias_ctle outp outn ctle

* Estimated wire loads of AROX_LANE on the nets that this bench holds, from
* spice/arox_lane.spice (frontend_wires.spice, written by arox/frontend.py)
.include frontend_wires.spice

* ------------------------------------------------------------------------------
* Next stage: both phases as the lane instantiates them
* ------------------------------------------------------------------------------

* Every threshold code is 0, so all ten slicers flip together on each bit.
* Without deser4 the word pins and deser_clk have nothing on them, so they are grounded.
Xeven vdd 0 clk_even 0 outp outn nbias_sum iref0 iref1 iref2 iref3 iref4
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ d_odd d_even 0 0 0 0 0 0 0 0 RX_PHASE_LOAD
Xodd  vdd 0 clk_odd 0 outp outn nbias_sum iref5 iref6 iref7 iref8 iref9
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ d_even d_odd 0 0 0 0 0 0 0 0 RX_PHASE_LOAD

* ------------------------------------------------------------------------------
* Sampling clocks: a 50 ohm source into two inverters each
* ------------------------------------------------------------------------------

.subckt bench_inv a y vdd vss wn=1 wp=2
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf=1 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)}
+ ps={2*(wn+0.29)} nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1 m=1
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf=1 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)}
+ ps={2*(wp+0.29)} nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1 m=1
.ends bench_inv

Rclk_even clk_even_src clk_even_in 50
Xclk_even1 clk_even_in clk_even_mid vdd_clk 0 bench_inv wn=2 wp=4
Xclk_even2 clk_even_mid clk_even vdd_clk 0 bench_inv wn=8 wp=16
Rclk_odd clk_odd_src clk_odd_in 50
Xclk_odd1 clk_odd_in clk_odd_mid vdd_clk 0 bench_inv wn=2 wp=4
Xclk_odd2 clk_odd_mid clk_odd vdd_clk 0 bench_inv wn=8 wp=16

.option method=gear reltol=2e-3
.option klu

* Source stepping alone finds the operating point in 580 to 780 iterations at
* tt, ss and ff, where gmin stepping takes 1410 to 1750 for the same point.
.option gminsteps=0
.save v(din) v(na_src) v(nb_src) v(outp) v(outn)

.control
set num_threads=1
run
linearize
wrdata frontend_tran.txt v(din) v(na_src) v(nb_src) v(outp) v(outn)
quit
.endc
.end
