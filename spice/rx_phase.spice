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
+ idac11p idac11n dother d dself QUARTET

* ------------------------------------------------------------------------------
* Threshold DACs
* ------------------------------------------------------------------------------

Xdac00 vdd vss iref0 s00_sign s00_mag7 s00_mag6 s00_mag5 s00_mag4 s00_mag3 s00_mag2 s00_mag1 s00_mag0 idac00p idac00n thr_dac
Xdac01 vdd vss iref1 s01_sign s01_mag7 s01_mag6 s01_mag5 s01_mag4 s01_mag3 s01_mag2 s01_mag1 s01_mag0 idac01p idac01n thr_dac
Xdac10 vdd vss iref2 s10_sign s10_mag7 s10_mag6 s10_mag5 s10_mag4 s10_mag3 s10_mag2 s10_mag1 s10_mag0 idac10p idac10n thr_dac
Xdac11 vdd vss iref3 s11_sign s11_mag7 s11_mag6 s11_mag5 s11_mag4 s11_mag3 s11_mag2 s11_mag1 s11_mag0 idac11p idac11n thr_dac

* ------------------------------------------------------------------------------
* Error slicer
* ------------------------------------------------------------------------------

Xsum_err vdd vss inp inn nbias idacep idacen ep en summer
Xsa_err vdd vss clk ep en e eb strongarm
Xdac_err vdd vss iref4 err_sign err_mag7 err_mag6 err_mag5 err_mag4 err_mag3 err_mag2 err_mag1 err_mag0 idacep idacen thr_dac

* ------------------------------------------------------------------------------
* Deserialiser
* ------------------------------------------------------------------------------

Xdeser vdd vss clk deser_clk d e data3 data2 data1 data0 err3 err2 err1 err0 deser4

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

* estimated wire
Cwep ep vss 3f
* estimated wire
Cwen en vss 3f
* estimated wire
Cwe e vss 4f
* estimated wire
Cwd d vss 8f

.ends RX_PHASE
