AROX slicer aperture under the lane's own clock edge
* ==============================================================================
* aperture.sp : sampling instant of one phase under clock_buffer
* ==============================================================================

* models, cells, levels and the lane's wires on the clock nets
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

Xbias vdd vss pd nbias_ctle nbias_sum nbias_dqs
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 bias_gen
Xvref vddq vss pd vref vref_gen
Xodt  pad vddq odt48
Xctle vdd vss vddq pad vref cal pd nbias_ctle ctlep ctlen ctle

* The test step (Vtestp and Vtestn in stimulus.inc) sits in series with the
* CTLE outputs, half on each side, ahead of the phase's taps

* ------------------------------------------------------------------------------
* Even phase, as AROX_LANE holds it
* ------------------------------------------------------------------------------

Xeven vdd vss clk_even deser_clk inp inn nbias_sum iref0 iref1 iref2 iref3 iref4
+ s00_sign s00_mag7 s00_mag6 s00_mag5 s00_mag4 s00_mag3 s00_mag2 s00_mag1 s00_mag0
+ s01_sign s01_mag7 s01_mag6 s01_mag5 s01_mag4 s01_mag3 s01_mag2 s01_mag1 s01_mag0
+ s10_sign s10_mag7 s10_mag6 s10_mag5 s10_mag4 s10_mag3 s10_mag2 s10_mag1 s10_mag0
+ s11_sign s11_mag7 s11_mag6 s11_mag5 s11_mag4 s11_mag3 s11_mag2 s11_mag1 s11_mag0
+ err_sign err_mag7 err_mag6 err_mag5 err_mag4 err_mag3 err_mag2 err_mag1 err_mag0
+ d_odd d_even data3 data2 data1 data0 err3 err2 err1 err0 RX_PHASE

* the odd phase's held decision, parked low
Vd_odd d_odd 0 0

* ------------------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------------------

* dqs_late stands for the delay line's output (Vdqs in stimulus.inc)
Xclock vdd vss dqs_late div_reset clk_even clk_odd deser_clk clock_buffer

* The odd phase's clock pins as the strobe bench loads them
Xpins_odd vdd vss clk_odd deser_clk pins_p pins_n PINS
Vpins_p pins_p 0 1.21
Vpins_n pins_n 0 1.19
Cquartet_odd clk_odd 0 {quartet_clk}

* ------------------------------------------------------------------------------
* Codes, clock, step and run
* ------------------------------------------------------------------------------

.include "stimulus.inc"

.option klu

.control
set num_threads=1
run
let input = v(inp) - v(ctlep) + v(ctlen) - v(inn)
wrdata aperture.txt v(clk_even) v(xeven.xquartet.q00) v(xeven.xquartet.qb00) input
.endc

.end
