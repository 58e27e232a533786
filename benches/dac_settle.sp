AROX threshold DAC settling after one-code steps
* ==============================================================================
* dac_settle.sp : glitch and settling of one-code steps
* ==============================================================================

.include "setup.inc"

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd     vdd     0          {vdd}
Vddq    vddq    0          {vddq}
Vss     vss     0          0
Vsummer vdd     vdd_summer 0
Vdac    vdd     vdd_dac    0
Vpd     pd      0          0
Vcal    cal     0          {vdd}
Vclk    clk     0          0

* ------------------------------------------------------------------------------
* Front end at its calibration point
* ------------------------------------------------------------------------------

Xbias vdd vss pd nbias_ctle nbias_sum nbias_dqs iref iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9
+ bias_gen
Xvref vddq vss pd vref vref_gen
Xodt  pad vddq odt48
Xctle vdd vss vddq pad vref cal pd nbias_ctle inp inn ctle

* ------------------------------------------------------------------------------
* Summer, DAC and slicer load
* ------------------------------------------------------------------------------

Xsummer vdd_summer vss inp inn nbias_sum idacp idacn outp outn summer
Xdac    vdd_dac vss iref inp inn sign mag7 mag6 mag5 mag4 mag3 mag2 mag1 mag0 idacp idacn thr_dac
Xslicer vdd vss clk outp outn q qb strongarm

Cwinp  inp   vss 30f
Cwinn  inn   vss 30f

* Slice 00's own wire (wire_* in setup.inc): the drawn quartet's extraction
* and RX_PHASE's estimated DAC output wire
Cwoutp outp  vss {wire_outp}
Cwoutn outn  vss {wire_outn}
Cwdacp idacp vss {wire_idacp}
Cwdacn idacn vss {wire_idacn}

* ------------------------------------------------------------------------------
* Code pins with 50 ps edges, and the test voltage Vdiff across the CTLE outputs
* ------------------------------------------------------------------------------

.include "codes.inc"

.option klu

.control
set num_threads=1
tran 10p 120n 0 10p
let difference = v(outp) - v(outn)
wrdata settle.txt difference
.endc

.end
