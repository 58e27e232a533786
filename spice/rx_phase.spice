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

* Routes of the floorplan in doc/blocks/floorplan.txt, at the capacitance per
* um of make wires (met2 0.0914, met3 pair 0.1756, met3 single 0.1248, met4
* 0.0957 fF/um). Each length runs from the phase's edge on the lane's channel
* or from its outer clock edge; the quartet's own nets are in its extraction.

* CTLE output taps: five DAC followers (16 um each), the quartet's bus port and
* the error summer (76 um each), met4 2 um from the other output
Cwinp inp vss 22.2f       $ 232 um met4 x 0.0957 = 22.2 fF
Cwinn inn vss 22.2f       $ 232 um met4 x 0.0957 = 22.2 fF

* the error summer's own input wiring, as one summer of the drawn quartet
Cwsum_inp inp vss 4.9f    $ make wires, summer_input_ff = 4.86 fF
Cwsum_inn inn vss 4.9f    $ make wires, summer_input_ff = 4.86 fF

* summer bias taps to the quartet's bus port and the error summer, 76 um each
Cwnbias nbias vss 13.9f   $ 152 um met2 x 0.0914 = 13.9 fF

* DAC outputs up to the quartet's pins, 4 um across the row gap; idac00p and
* idac11p also run 21 um beyond their DAC's edge
Cwdac00p idac00p vss 3.0f $ 21.1 um met3 x 0.1248 + 4 um met2 x 0.0914 = 3.0 fF
Cwdac00n idac00n vss 0.37f $ 4 um met2 x 0.0914 = 0.37 fF
Cwdac01p idac01p vss 0.37f $ 4 um met2 x 0.0914 = 0.37 fF
Cwdac01n idac01n vss 0.37f $ 4 um met2 x 0.0914 = 0.37 fF
Cwdac10p idac10p vss 0.37f $ 4 um met2 x 0.0914 = 0.37 fF
Cwdac10n idac10n vss 0.37f $ 4 um met2 x 0.0914 = 0.37 fF
Cwdac11p idac11p vss 3.0f $ 21.0 um met3 x 0.1248 + 4 um met2 x 0.0914 = 3.0 fF
Cwdac11n idac11n vss 0.37f $ 4 um met2 x 0.0914 = 0.37 fF
Cwdacep idacep vss 0.37f  $ 4 um met2 x 0.0914 = 0.37 fF
Cwdacen idacen vss 0.37f  $ 4 um met2 x 0.0914 = 0.37 fF

* error summer to its slicer: the drawn slice's sp00 and sn00, extracted
Cwep ep vss 12.3f         $ sp00 of build/extracted/quartet.spice = 12.34 fF
Cwen en vss 12.3f         $ sn00 of build/extracted/quartet.spice = 12.34 fF

* clock along the outer edge to the error slicer, deser4 and the quartet
Cwclk clk vss 18.9f       $ (186 + 3 x 4) um met4 x 0.0957 = 18.9 fF

* error decision to deser4
Cwe e vss 4.1f            $ 45 um met2 x 0.0914 = 4.1 fF

* held decision to deser4, and down across the DAC row to the channel
Cwd d vss 15.3f           $ 80 um met2 x 0.0914 + 64 um met3 x 0.1248 = 15.3 fF

* deser clock along the outer edge to deser4
Cwdeser deser_clk vss 9.4f $ (94 + 4) um met4 x 0.0957 = 9.4 fF

* DAC references from the channel into each thr_dac
Cwiref0 iref0 vss 0.55f   $ 6 um met2 x 0.0914 = 0.55 fF
Cwiref1 iref1 vss 0.55f   $ 6 um met2 x 0.0914 = 0.55 fF
Cwiref2 iref2 vss 0.55f   $ 6 um met2 x 0.0914 = 0.55 fF
Cwiref3 iref3 vss 0.55f   $ 6 um met2 x 0.0914 = 0.55 fF
Cwiref4 iref4 vss 0.55f   $ 6 um met2 x 0.0914 = 0.55 fF

.ends RX_PHASE
