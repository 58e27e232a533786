AROX drawn slicer quartet, summer thresholds at DC
* ==============================================================================
* quartet_dc.sp : thresholds of the drawn quartet's four summers
* ==============================================================================

* models, the quartet netlist and the load cells
.include "setup.inc"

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
+ iref0 iref1 iref2 iref3 iref4 iref5 iref6 iref7 iref8 iref9 bias_gen

* ------------------------------------------------------------------------------
* Input at the lane's common mode, clock held low

* 4 mV steps: the summers' transfer is smooth, and the clocked search starts from here
* ------------------------------------------------------------------------------

Vcm   cm  vss 1.2
Vdiff inp_src inn_src dc 0
Rcmp  cm inp_src 1e6
Rcmn  cm inn_src 1e6
Rinp  inp_src inp 1k
Rinn  inn_src inn 1k

Vclk  clk vss 0
Vdoth dother vss 0

* ------------------------------------------------------------------------------
* Quartet and its threshold DACs at -60, -20, +20 and +60 mV
* ------------------------------------------------------------------------------

Xq vdd vss clk inp inn nbias idac00p idac00n idac01p idac01n idac10p idac10n idac11p idac11n
+ dother d dself quartet

Xdac00 vdd vss iref0 inp inn vdd vss vss vss vdd vdd vss vdd vss idac00p idac00n thr_dac
Xdac01 vdd vss iref1 inp inn vdd vss vss vss vss vdd vss vss vdd idac01p idac01n thr_dac
Xdac10 vdd vss iref2 inp inn vss vss vss vss vss vdd vss vss vdd idac10p idac10n thr_dac
Xdac11 vdd vss iref3 inp inn vss vss vss vss vdd vdd vss vdd vss idac11p idac11n thr_dac

.control
set num_threads=1
dc vdiff -0.1 0.1001 4m
wrdata thresholds.txt v(inp)-v(inn) v(xq.sp00)-v(xq.sn00) v(xq.sp01)-v(xq.sn01) v(xq.sp10)-v(xq.sn10) v(xq.sp11)-v(xq.sn11)
.endc

.end
