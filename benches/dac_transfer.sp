AROX threshold DAC transfer on bias_gen
* ==============================================================================
* dac_transfer.sp : threshold of every DAC code at the slicer input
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
* Code pins and input steps
* ------------------------------------------------------------------------------

* The test voltage Vdiff is forced across the CTLE outputs, so the summer keeps
* the CTLE's own common mode. Each code holds while Vdiff climbs in steps, and
* the bench reads the settled end of every step.
.include "codes.inc"

.option klu
.tran 200p {transfer_stop} 0 200p

.control
set num_threads=1

* operating point at code 0
op
let summer_a = i(vsummer)
let dac_supply_a = i(vdac)
let ctle_cm_v = (v(inp) + v(inn)) / 2
let summer_source_v = v(idacp)
let dump_v = v(xdac.dump)
print summer_a dac_supply_a ctle_cm_v summer_source_v dump_v

* every code
run
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let supply = i(vsummer)
let input = v(inp) - v(inn)
wrdata sweep.txt difference common supply input
.endc

.end
