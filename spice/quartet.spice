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

.ends quartet
