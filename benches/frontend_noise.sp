* ==============================================================================
* frontend_noise.sp : noise of ctle and summer at the slicer input
* ==============================================================================

* frontend_set.spice holds the corner models, the cells, the SPICE levels and
* the supplies vd and vq; frontend_phase.spice holds RX_PHASE less its
* deserialiser. Both come from arox/frontend.py.
.include frontend_set.spice
.include frontend_phase.spice

* ------------------------------------------------------------------------------
* Supplies and the pad, held at vref by a 34 ohm driver against odt48
* ------------------------------------------------------------------------------

Vdd     vdd  0 {vd}
Vddq    vddq 0 {vq}
Vdrv    drv  0 dc {0.4976 * vq} ac 1
Rdrv    drv  dq 34
Cpad    dq   0 200f

* ------------------------------------------------------------------------------
* Front end and both phases, slicers in reset with their clocks low
* ------------------------------------------------------------------------------

Xodt_dq dq vddq odt48
Xvref   vddq 0 0 vref vref_gen
Xbias   vdd 0 0 nbias_ctle nbias_sum nbias_dqs
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 bias_gen
Xctle   vdd 0 vddq dq vref 0 0 nbias_ctle outp outn ctle
* Estimated wire loads of AROX_LANE, from spice/arox_lane.spice
* (frontend_wires.spice, written by arox/frontend.py)
.include frontend_wires.spice

Xeven vdd 0 0 0 outp outn nbias_sum iref0 iref1 iref2 iref3 iref4
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ d_odd d_even 0 0 0 0 0 0 0 0 RX_PHASE_LOAD
Xodd  vdd 0 0 0 outp outn nbias_sum iref5 iref6 iref7 iref8 iref9
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ d_even d_odd 0 0 0 0 0 0 0 0 RX_PHASE_LOAD

* ------------------------------------------------------------------------------
* Output noise of one data summer from 1 MHz to 10 GHz, and that summer's gain
* ------------------------------------------------------------------------------

* No KLU here: ngspice's .noise runs on the default solver only
.control
set num_threads=1
noise v(xeven.xquartet.sp00, xeven.xquartet.sn00) Vdrv dec 20 1e6 1e10
setplot noise2
print onoise_total
print inoise_total
ac lin 1 400e6 400e6
let summer_gain = mag((v(xeven.xquartet.sp00) - v(xeven.xquartet.sn00)) / (v(outp) - v(outn)))
print summer_gain
quit
.endc
.end
