* ==============================================================================
* quartet.spice : four summer and slicer pairs with their select mux
* ==============================================================================

.subckt quartet vdd vss clk inp inn nbias idac00p idac00n idac01p idac01n idac10p idac10n
+ idac11p idac11n dother d dself

* ------------------------------------------------------------------------------
* Summers, one threshold each
* ------------------------------------------------------------------------------

Xsum00 vdd vss inp inn nbias idac00p idac00n sp00 sn00 summer
Xsum01 vdd vss inp inn nbias idac01p idac01n sp01 sn01 summer
Xsum10 vdd vss inp inn nbias idac10p idac10n sp10 sn10 summer
Xsum11 vdd vss inp inn nbias idac11p idac11n sp11 sn11 summer

* ------------------------------------------------------------------------------
* Slicers
* ------------------------------------------------------------------------------

Xsa00 vdd vss clk sp00 sn00 q00 qb00 strongarm
Xsa01 vdd vss clk sp01 sn01 q01 qb01 strongarm
Xsa10 vdd vss clk sp10 sn10 q10 qb10 strongarm
Xsa11 vdd vss clk sp11 sn11 q11 qb11 strongarm

* ------------------------------------------------------------------------------
* Select mux and decision latches
* ------------------------------------------------------------------------------

Xmux vdd vss clk q00 q01 q10 q11 dother d dself sel_mux

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

* Estimated wire at 0.2 fF/um of met2, from a floorplan of four summer and
* slicer columns 25 um wide with sel_mux at the far end (about 120 by 40 um)

* CTLE output branches along the four summers, 100 um
Cwinp inp vss 20f
Cwinn inn vss 20f

* summer bias along the four summers, 100 um
Cwnbias nbias vss 20f

* summer to slicer, 15 um
Cwsp00 sp00 vss 3f
Cwsn00 sn00 vss 3f
Cwsp01 sp01 vss 3f
Cwsn01 sn01 vss 3f
Cwsp10 sp10 vss 3f
Cwsn10 sn10 vss 3f
Cwsp11 sp11 vss 3f
Cwsn11 sn11 vss 3f

* slicer to sel_mux, 20 to 95 um by column
Cwq00 q00 vss 19f
Cwq01 q01 vss 14f
Cwq10 q10 vss 9f
Cwq11 q11 vss 4f

* clock to four slicers and sel_mux, 120 um
Cwclk clk vss 24f

* self latch inside sel_mux, 15 um
Cwdself dself vss 3f

.ends quartet
