* ==============================================================================
* frontend_dc.sp : front-end operating points, DC transfer and ac response
* ==============================================================================

* frontend_set.spice holds the corner models, the cells, the channel and the
* supplies vd and vq, written by arox/frontend.py for the corner
.include frontend_set.spice

* ------------------------------------------------------------------------------
* Lane copy: driver, channel, termination, VREF, bias and CTLE, own supplies
* ------------------------------------------------------------------------------

Vctle   vdd_ctle  0 {vd}
Vctleq  vddq_ctle 0 {vq}
Vvref   vddq_vref 0 {vq}
Vbias   vdd_bias  0 {vd}
Vodt    vddq      0 {vq}
Vdram   vddq_dram 0 {vq}
Vpd     pd        0 0
Vcal    cal       0 0

Vdin    din_src 0 {vq}
Rdin    din_src din 50
Xdrv    vddq_dram 0 din dq_near pod_driver
Vna     na_src 0 {vq}
Rna     na_src na_near 34
Vnb     nb_src 0 {vq}
Rnb     nb_src nb_near 34
Xch     na_near dq_near nb_near na_far pad nb_far CHANNEL_DQ3
Xodt_a  na_far vddq odt48
Xodt_b  nb_far vddq odt48
Xodt    pad vddq odt48

Xvref   vddq_vref 0 pd vref vref_gen
Xbias   vdd_bias 0 pd nbias_ctle nbias_sum nbias_dqs
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 bias_gen
Xctle   vdd_ctle 0 vddq_ctle pad vref cal pd nbias_ctle outp outn ctle

* thr_dac and summer reference diodes on the bias outputs
.subckt ref_diode a vss
XM1 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
+ sa=0 sb=0 sd=0 mult=1 m=1
.ends
Xd0 iref0 0 ref_diode
Xd1 iref1 0 ref_diode
Xd2 iref2 0 ref_diode
Xd3 iref3 0 ref_diode
Xd4 iref4 0 ref_diode
Xd5 iref5 0 ref_diode
Xd6 iref6 0 ref_diode
Xd7 iref7 0 ref_diode
Xd8 iref8 0 ref_diode
Xd9 iref9 0 ref_diode
Xds nbias_sum 0 ref_diode
Xdq nbias_dqs 0 ref_diode

* ------------------------------------------------------------------------------
* Swept copy: the pad forced, same VREF and bias
* ------------------------------------------------------------------------------

Vsw     vdd_sw  0 {vd}
Vswq    vddq_sw 0 {vq}
Vpadf   padf 0 dc {vq} ac 1
Xctlef  vdd_sw 0 vddq_sw padf vref cal pd nbias_ctle outpf outnf ctle

* Ten summer inputs and the estimated CTLE output wire of AROX_LANE and both
* RX_PHASE (frontend_wires.spice, written by arox/frontend.py from the levels)
Xsum0 vdd_sw 0 outpf outnf nbias_sum sp0 sn0 op0 on0 summer
Xsum1 vdd_sw 0 outpf outnf nbias_sum sp1 sn1 op1 on1 summer
Xsum2 vdd_sw 0 outpf outnf nbias_sum sp2 sn2 op2 on2 summer
Xsum3 vdd_sw 0 outpf outnf nbias_sum sp3 sn3 op3 on3 summer
Xsum4 vdd_sw 0 outpf outnf nbias_sum sp4 sn4 op4 on4 summer
Xsum5 vdd_sw 0 outpf outnf nbias_sum sp5 sn5 op5 on5 summer
Xsum6 vdd_sw 0 outpf outnf nbias_sum sp6 sn6 op6 on6 summer
Xsum7 vdd_sw 0 outpf outnf nbias_sum sp7 sn7 op7 on7 summer
Xsum8 vdd_sw 0 outpf outnf nbias_sum sp8 sn8 op8 on8 summer
Xsum9 vdd_sw 0 outpf outnf nbias_sum sp9 sn9 op9 on9 summer
.include frontend_wires.spice

.csparam vq_now = {vq}
.csparam vd_now = {vd}
.option klu

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Driver high, then low
* ------------------------------------------------------------------------------

op
let pad_high = v(pad)
let vref = v(vref)
let cm = (v(outp) + v(outn)) / 2
let active_ctle_ua = -(i(Vctle) + i(Vctleq)) * 1e6
let active_vref_ua = -i(Vvref) * 1e6
let active_bias_ua = -i(Vbias) * 1e6
let fwd_mg1_high = max(@m.xctle.xmg1.msky130_fd_pr__nfet_01v8[vbs], @m.xctle.xmg1.msky130_fd_pr__nfet_01v8[vbs] - @m.xctle.xmg1.msky130_fd_pr__nfet_01v8[vds])
let fwd_mg2_high = max(@m.xctle.xmg2.msky130_fd_pr__pfet_01v8[vbs], @m.xctle.xmg2.msky130_fd_pr__pfet_01v8[vbs] - @m.xctle.xmg2.msky130_fd_pr__pfet_01v8[vds])
let fwd_mg3_high = max(@m.xctle.xmg3.msky130_fd_pr__nfet_01v8[vbs], @m.xctle.xmg3.msky130_fd_pr__nfet_01v8[vbs] - @m.xctle.xmg3.msky130_fd_pr__nfet_01v8[vds])
let fwd_mg4_high = max(@m.xctle.xmg4.msky130_fd_pr__pfet_01v8[vbs], @m.xctle.xmg4.msky130_fd_pr__pfet_01v8[vbs] - @m.xctle.xmg4.msky130_fd_pr__pfet_01v8[vds])
print pad_high
let pod_high_below = pad_high - 0.05
set pod_high_from = "$&pod_high_below"
set pod_high_to = "$&pad_high"
print vref
print vq_now
print cm
print active_ctle_ua
print active_vref_ua
print active_bias_ua
print fwd_mg1_high
print fwd_mg2_high
print fwd_mg3_high
print fwd_mg4_high

alter Vdin dc = 0
op
let pad_low = v(pad)
let tail_vds = @m.xctle.xmta.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xctle.xmta.msky130_fd_pr__nfet_01v8[vdsat]
let fwd_mg1_low = max(@m.xctle.xmg1.msky130_fd_pr__nfet_01v8[vbs], @m.xctle.xmg1.msky130_fd_pr__nfet_01v8[vbs] - @m.xctle.xmg1.msky130_fd_pr__nfet_01v8[vds])
let fwd_mg2_low = max(@m.xctle.xmg2.msky130_fd_pr__pfet_01v8[vbs], @m.xctle.xmg2.msky130_fd_pr__pfet_01v8[vbs] - @m.xctle.xmg2.msky130_fd_pr__pfet_01v8[vds])
let fwd_mg3_low = max(@m.xctle.xmg3.msky130_fd_pr__nfet_01v8[vbs], @m.xctle.xmg3.msky130_fd_pr__nfet_01v8[vbs] - @m.xctle.xmg3.msky130_fd_pr__nfet_01v8[vds])
let fwd_mg4_low = max(@m.xctle.xmg4.msky130_fd_pr__pfet_01v8[vbs], @m.xctle.xmg4.msky130_fd_pr__pfet_01v8[vbs] - @m.xctle.xmg4.msky130_fd_pr__pfet_01v8[vds])
print pad_low
let pod_low_above = pad_low + 0.05
set pod_low_from = "$&pad_low"
set pod_low_to = "$&pod_low_above"
print tail_vds
print tail_vdsat
print fwd_mg1_low
print fwd_mg2_low
print fwd_mg3_low
print fwd_mg4_low

* ------------------------------------------------------------------------------
* Offset calibration with the pad high: switch off, gate at vref
* ------------------------------------------------------------------------------

alter Vdin dc = vq_now
alter Vcal dc = vd_now
op
let cal_vod_mv = (v(outp) - v(outn)) * 1e3
let cal_gate_error_mv = (v(xctle.gate) - v(vref)) * 1e3
let fwd_mg1_cal = max(@m.xctle.xmg1.msky130_fd_pr__nfet_01v8[vbs], @m.xctle.xmg1.msky130_fd_pr__nfet_01v8[vbs] - @m.xctle.xmg1.msky130_fd_pr__nfet_01v8[vds])
let fwd_mg2_cal = max(@m.xctle.xmg2.msky130_fd_pr__pfet_01v8[vbs], @m.xctle.xmg2.msky130_fd_pr__pfet_01v8[vbs] - @m.xctle.xmg2.msky130_fd_pr__pfet_01v8[vds])
let fwd_mg3_cal = max(@m.xctle.xmg3.msky130_fd_pr__nfet_01v8[vbs], @m.xctle.xmg3.msky130_fd_pr__nfet_01v8[vbs] - @m.xctle.xmg3.msky130_fd_pr__nfet_01v8[vds])
let fwd_mg4_cal = max(@m.xctle.xmg4.msky130_fd_pr__pfet_01v8[vbs], @m.xctle.xmg4.msky130_fd_pr__pfet_01v8[vbs] - @m.xctle.xmg4.msky130_fd_pr__pfet_01v8[vds])
print cal_vod_mv
print cal_gate_error_mv
print fwd_mg1_cal
print fwd_mg2_cal
print fwd_mg3_cal
print fwd_mg4_cal
alter Vcal dc = 0

* ------------------------------------------------------------------------------
* Power-down currents
* ------------------------------------------------------------------------------

alter Vpd dc = vd_now
op
let pd_ctle_ua = -(i(Vctle) + i(Vctleq)) * 1e6
let pd_vref_ua = -i(Vvref) * 1e6
let pd_bias_ua = -i(Vbias) * 1e6
print pd_ctle_ua
print pd_vref_ua
print pd_bias_ua
alter Vpd dc = 0

* ------------------------------------------------------------------------------
* Small-signal gain of the swept copy near vref and for lows, and its ac response
* ------------------------------------------------------------------------------

* Two-point DC steps rather than a fine sweep: bias_gen needs gmin stepping at
* every point of a DC sweep, which costs minutes with the channel in the deck
op
let vref_below = v(vref) - 0.01
let vref_above = v(vref) + 0.01
dc Vpadf $&vref_below $&vref_above 0.02
let vodf = v(outpf) - v(outnf)
let gain_vref = (vodf[1] - vodf[0]) / (v(padf)[1] - v(padf)[0])
print gain_vref
dc Vpadf 0.70 0.75 0.05
let vodf = v(outpf) - v(outnf)
let gain_low = (vodf[1] - vodf[0]) / (v(padf)[1] - v(padf)[0])
print gain_low
dc Vpadf $pod_low_from $pod_low_to 0.05
let vodf = v(outpf) - v(outnf)
let gain_pod_low = (vodf[1] - vodf[0]) / (v(padf)[1] - v(padf)[0])
print gain_pod_low
dc Vpadf $pod_high_from $pod_high_to 0.05
let vodf = v(outpf) - v(outnf)
let gain_pod_high = (vodf[1] - vodf[0]) / (v(padf)[1] - v(padf)[0])
print gain_pod_high

op
let vref_now = v(vref)
alter Vpadf dc = vref_now
ac dec 50 1e6 1e10
wrdata frontend_dc_ac.txt mag((v(outpf)-v(outnf))/(v(padf)-v(vref)))
quit
.endc
.end
