AROX lane thresholds: DAC codes against the CTLE output difference
* ==============================================================================
* lane_dac.sp : slicer thresholds of some DAC codes at the lane's front end
* ==============================================================================

* arox/lane.py writes lane_models.spice (models, cells, VDDQ) into the run folder.
.include lane_models.spice

* ------------------------------------------------------------------------------
* Supplies, bias and front end at its calibration point
* ------------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vddq vddq 0 {vddq_bench}
Vpd  pd   0 0
Vcal cal  0 {vdd}
Vclk clk  0 0

Xbias vdd 0 pd nbias_ctle nbias_sum nbias_dqs iref iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9
+ bias_gen
Xvref vddq 0 pd vref vref_gen
Xodt  pad vddq odt48
Xctle vdd 0 vddq pad vref cal pd nbias_ctle inp inn ctle

* The difference is forced across the CTLE outputs, so the summer keeps the
* CTLE's own common mode
Vdiff inp inn dc 0

* ------------------------------------------------------------------------------
* One summer with its DAC and slicer, as in RX_PHASE
* ------------------------------------------------------------------------------

Xsummer vdd 0 inp inn nbias_sum idacp idacn outp outn summer
Xdac    vdd 0 iref inp inn sign mag7 mag6 mag5 mag4 mag3 mag2 mag1 mag0 idacp idacn thr_dac
Xslicer vdd 0 clk outp outn q qb strongarm
* summer outputs as sp00 and sn00 of build/extracted/quartet.spice
Cwoutp  outp 0 12.3f
Cwoutn  outn 0 12.3f

* Sign and magnitude pins of the code
.param code=0
.param mag={abs(code)}
Vsign sign 0 {vdd*(code<0)}
Vmag7 mag7 0 {vdd*(floor(mag/128)-2*floor(mag/256))}
Vmag6 mag6 0 {vdd*(floor(mag/64)-2*floor(mag/128))}
Vmag5 mag5 0 {vdd*(floor(mag/32)-2*floor(mag/64))}
Vmag4 mag4 0 {vdd*(floor(mag/16)-2*floor(mag/32))}
Vmag3 mag3 0 {vdd*(floor(mag/8)-2*floor(mag/16))}
Vmag2 mag2 0 {vdd*(floor(mag/4)-2*floor(mag/8))}
Vmag1 mag1 0 {vdd*(floor(mag/2)-2*floor(mag/4))}
Vmag0 mag0 0 {vdd*(floor(mag/1)-2*floor(mag/2))}

* ------------------------------------------------------------------------------
* Threshold of each code: the difference at which the summer output is zero
* ------------------------------------------------------------------------------

* Each sweep spans the nominal 2.3 mV a code with room for the corners, because
* every DC point costs a gmin step under the HSPICE compatibility mode. A
* threshold outside its span fails the measurement.
.option klu
.control
foreach step -255 -221 -187 -153 -119 -85 -51 -17 17 51 85 119 153 187 221 255
  alterparam code = $step
  reset
  let centre = $step * 2.3e-3
  let half = 40e-3 + abs($step) * 0.8e-3
  let low = centre - half
  let high = centre + half
  dc Vdiff $&low $&high 0.01
  let output = v(outp) - v(outn)
  meas dc crossing when output=0
  echo "threshold $step $&crossing"
  destroy all
end
quit
.endc

.end
