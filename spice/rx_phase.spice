* ==============================================================================
* rx_phase.spice : one half-rate phase, quartet to deserialised words
* ==============================================================================

.subckt RX_PHASE vdd vss clk deser_clk inp inn nbias iref0 iref1 iref2 iref3 iref4
+ s00_sign s00_mag7 s00_mag6 s00_mag5 s00_mag4 s00_mag3 s00_mag2 s00_mag1 s00_mag0
+ s01_sign s01_mag7 s01_mag6 s01_mag5 s01_mag4 s01_mag3 s01_mag2 s01_mag1 s01_mag0
+ s10_sign s10_mag7 s10_mag6 s10_mag5 s10_mag4 s10_mag3 s10_mag2 s10_mag1 s10_mag0
+ s11_sign s11_mag7 s11_mag6 s11_mag5 s11_mag4 s11_mag3 s11_mag2 s11_mag1 s11_mag0
+ err_sign err_mag7 err_mag6 err_mag5 err_mag4 err_mag3 err_mag2 err_mag1 err_mag0
+ dother d data3 data2 data1 data0 err3 err2 err1 err0

* ------------------------------------------------------------------------------
* Data slicers and select mux
* ------------------------------------------------------------------------------

Xquartet vdd vss clk inp inn nbias idac00p idac00n idac01p idac01n idac10p idac10n
+ idac11p idac11n dother d dself quartet

* ------------------------------------------------------------------------------
* Threshold DACs
* ------------------------------------------------------------------------------

Xdac00 vdd vss iref0 inp inn s00_sign s00_mag7 s00_mag6 s00_mag5 s00_mag4 s00_mag3 s00_mag2 s00_mag1 s00_mag0 idac00p idac00n thr_dac
Xdac01 vdd vss iref1 inp inn s01_sign s01_mag7 s01_mag6 s01_mag5 s01_mag4 s01_mag3 s01_mag2 s01_mag1 s01_mag0 idac01p idac01n thr_dac
Xdac10 vdd vss iref2 inp inn s10_sign s10_mag7 s10_mag6 s10_mag5 s10_mag4 s10_mag3 s10_mag2 s10_mag1 s10_mag0 idac10p idac10n thr_dac
Xdac11 vdd vss iref3 inp inn s11_sign s11_mag7 s11_mag6 s11_mag5 s11_mag4 s11_mag3 s11_mag2 s11_mag1 s11_mag0 idac11p idac11n thr_dac

* ------------------------------------------------------------------------------
* Error slicer
* ------------------------------------------------------------------------------

Xsum_err vdd vss inp inn nbias idacep idacen ep en summer
Xsa_err vdd vss clk ep en e eb strongarm
Xdac_err vdd vss iref4 inp inn err_sign err_mag7 err_mag6 err_mag5 err_mag4 err_mag3 err_mag2 err_mag1 err_mag0 idacep idacen thr_dac

* ------------------------------------------------------------------------------
* Deserialiser
* ------------------------------------------------------------------------------

Xdeser vdd vss clk deser_clk d e data3 data2 data1 data0 err3 err2 err1 err0 deser4

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

* Estimated wire at 0.2 fF/um of met2, from a floorplan of the quartet with
* the five thr_dac beside their summers, the error slicer at the near end and
* deser4 beyond it (about 200 by 80 um); the quartet's own nets are in spice/quartet.spice

* CTLE output branches to the error summer and the five DAC followers, 60 um
Cwinp inp vss 12f
Cwinn inn vss 12f

* DAC outputs to their summers, 30 um each
Cwdac00p idac00p vss 6f
Cwdac00n idac00n vss 6f
Cwdac01p idac01p vss 6f
Cwdac01n idac01n vss 6f
Cwdac10p idac10p vss 6f
Cwdac10n idac10n vss 6f
Cwdac11p idac11p vss 6f
Cwdac11n idac11n vss 6f
Cwdacep idacep vss 6f
Cwdacen idacen vss 6f

* error summer to its slicer, 15 um
Cwep ep vss 3f
Cwen en vss 3f

* clock on to the error slicer and deser4, 80 um
Cwclk clk vss 16f

* error decision to deser4, 40 um
Cwe e vss 8f

* held decision to deser4 and to the other phase's sel_mux, 100 um
Cwd d vss 20f

* deser clock across deser4, 60 um
Cwdeser deser_clk vss 12f

* DAC references from the phase edge to the five thr_dac, 100 um
Cwiref0 iref0 vss 20f
Cwiref1 iref1 vss 20f
Cwiref2 iref2 vss 20f
Cwiref3 iref3 vss 20f
Cwiref4 iref4 vss 20f

.ends RX_PHASE
