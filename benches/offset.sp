AROX slicer offset, trim search and hysteresis through the summer
* ==============================================================================
* offset.sp : slicer offset, trim and hysteresis at the sampling clock
* ==============================================================================

.include "setup.inc"

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vddq vddq 0 {vddq}
Vss  vss  0 0
Vpd  pd   0 0
Vcal cal  0 {vdd}

* ------------------------------------------------------------------------------
* Front end at its calibration point
* ------------------------------------------------------------------------------

Xbias vdd vss pd nbias_ctle nbias_sum nbias_dqs iref iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9
+ bias_gen
Xvref vddq vss pd vref vref_gen
Xodt  pad vddq odt48
Xctle vdd vss vddq pad vref cal pd nbias_ctle ctlep ctlen ctle

* The test input (Vtestp and Vtestn, or Btestp and Btestn in a run with
* searches, in stimulus.inc) sits in series with the CTLE outputs, half on
* each side
* ------------------------------------------------------------------------------
* Slicer under test
* ------------------------------------------------------------------------------

Xsummer vdd vss inp inn nbias_sum idacp idacn outp outn summer
Xdac    vdd vss iref inp inn sign mag7 mag6 mag5 mag4 mag3 mag2 mag1 mag0 idacp idacn thr_dac
Xslicer vdd vss clk outp outn q qb strongarm

Cwinp  inp   vss 30f
Cwinn  inn   vss 30f

* Slice 00's own wire (wire_* in setup.inc): the drawn quartet's extraction
* and RX_PHASE's estimated DAC output wire
Cwoutp outp  vss {wire_outp}
Cwoutn outn  vss {wire_outn}
Cwdacp idacp vss {wire_idacp}
Cwdacn idacn vss {wire_idacn}
Cwq    q     vss {wire_q}
Cwqb   qb    vss {wire_qb}
Cwclk  clk   vss 15f

* ------------------------------------------------------------------------------
* Sampling clock, a PWL edge through two kit inverters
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
* Trim search, as the logic runs it
* ------------------------------------------------------------------------------

* A trial sets its bit, and its take strobe keeps the bit when the slicer
* still sees the offset beyond the threshold. The sign trial runs at code 0,
* and Asample holds its decision until take_s loads the sign, so that the
* raw offset can be searched at code 0 in between.
.model bridge_in  adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)
.model trim_dff   d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
.model trim_xor   d_xor(rise_delay=1e-12 fall_delay=1e-12)

Abridge [q clear sample_s take_s set7 take7 set6 take6 set5 take5 set4 take4 set3 take3 set2 take2 set1 take1
+ set0 take0] [qd cleard sample_sd take_sd set7d take7d set6d take6d set5d take5d set4d take4d set3d take3d
+ set2d take2d set1d take1d set0d take0d] bridge_in
Asample qd sample_sd nul cleard sdec sdecb trim_dff
Asign sdec take_sd nul cleard sbad signd trim_dff
Akeep [qd signd] keep trim_xor
Amag7 keep take7d set7d cleard m7 m7b trim_dff
Amag6 keep take6d set6d cleard m6 m6b trim_dff
Amag5 keep take5d set5d cleard m5 m5b trim_dff
Amag4 keep take4d set4d cleard m4 m4b trim_dff
Amag3 keep take3d set3d cleard m3 m3b trim_dff
Amag2 keep take2d set2d cleard m2 m2b trim_dff
Amag1 keep take1d set1d cleard m1 m1b trim_dff
Amag0 keep take0d set0d cleard m0 m0b trim_dff
Anul  nul zero_source
.model zero_source d_pulldown
Apins [signd m7 m6 m5 m4 m3 m2 m1 m0] [sign mag7 mag6 mag5 mag4 mag3 mag2 mag1 mag0] bridge_out

* ------------------------------------------------------------------------------
* Clock (Vclk), input, searches and strobes of this run
* ------------------------------------------------------------------------------

.include "stimulus.inc"

.option klu

.control
set num_threads=1
run
let input = v(inp) - v(ctlep) + v(ctlen) - v(inn)
wrdata offset.txt v(clk) v(q) v(qb) input
wrdata pins.txt v(sign) v(mag7) v(mag6) v(mag5) v(mag4) v(mag3) v(mag2) v(mag1) v(mag0)
.endc

.end
