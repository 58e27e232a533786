AROX lane, PRBS7 through the channel and the whole receiver
* ==============================================================================
* lane.sp : whole lane from the DRAM driver to the deser4 words
* ==============================================================================

* arox/lane.py writes the included files into each run folder: models and
* levels, codes, stimulus, the lane instance (its port list follows the
* netlist) and the transient.
.include lane_models.spice
.include lane_codes.spice
.include lane_stimulus.spice
.include lane_instance.spice
.include lane_tran.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Receiver, termination and DRAM side apart, so that vdd carries the
* receiver's energy alone
Vdd   vdd   0 {vdd}
Vddq  vddq  0 {vddq_bench}
Vdram vdram 0 {vddq_bench}
Vterm vterm 0 {vddq_bench}

* ------------------------------------------------------------------------------
* DRAM drivers and channels
* ------------------------------------------------------------------------------

Rdq_src    dq_src    dq_in    50
Rdqs_t_src dqs_t_src dqs_t_in 50
Rdqs_c_src dqs_c_src dqs_c_in 50
Xdq_drv    vdram 0 dq_in    dq_near    pod_driver
Xdqs_t_drv vdram 0 dqs_t_in dqs_t_near pod_driver
Xdqs_c_drv vdram 0 dqs_c_in dqs_c_near pod_driver

* Neighbours from 34 ohm with real edges, terminated at the far end
Rna_src na_src na_near 34
Rnb_src nb_src nb_near 34
Xna_odt na_far vterm odt48
Xnb_odt nb_far vterm odt48

Xchannel na_near dq_near nb_near na_far dq_pad nb_far CHANNEL_DQ3
Xstrobe  dqs_t_near dqs_c_near dqs_t_pad dqs_c_pad CHANNEL_DQS

* ------------------------------------------------------------------------------
* Logic input load on the words
* ------------------------------------------------------------------------------

Cload_ev_data3 ev_data3 0 5f
Cload_ev_data2 ev_data2 0 5f
Cload_ev_data1 ev_data1 0 5f
Cload_ev_data0 ev_data0 0 5f
Cload_ev_err3  ev_err3  0 5f
Cload_ev_err2  ev_err2  0 5f
Cload_ev_err1  ev_err1  0 5f
Cload_ev_err0  ev_err0  0 5f
Cload_od_data3 od_data3 0 5f
Cload_od_data2 od_data2 0 5f
Cload_od_data1 od_data1 0 5f
Cload_od_data0 od_data0 0 5f
Cload_od_err3  od_err3  0 5f
Cload_od_err2  od_err2  0 5f
Cload_od_err1  od_err1  0 5f
Cload_od_err0  od_err0  0 5f
Cload_deser    deser_clk 0 5f

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

* Trapezoidal integration, because Gear takes about 40 % more Newton
* iterations once the pattern edges are left to the step control
.option klu
.option method=trap reltol=2e-3
.save v(xlane.outp) v(xlane.outn) v(xlane.clk_even) v(xlane.clk_odd) v(deser_clk) v(div_reset) vdd#branch
.save v(ev_data3) v(ev_data2) v(ev_data1) v(ev_data0) v(od_data3) v(od_data2) v(od_data1) v(od_data0)

.control
run
rusage all
linearize
wrdata lane.txt v(xlane.outp) v(xlane.outn) v(xlane.clk_even) v(xlane.clk_odd) v(deser_clk) v(div_reset) i(vdd) v(ev_data3) v(ev_data2) v(ev_data1) v(ev_data0) v(od_data3) v(od_data2) v(od_data1) v(od_data0)
quit
.endc

.end
