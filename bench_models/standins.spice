* ==============================================================================
* standins.spice : behavioural stand-ins of the leaf cells, bench use only
* ==============================================================================

* Same names and ports as the transistor cells, so that a lane bench can swap one
* block at a time. Never part of the receiver.

.model sa_adc   adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1e-12 fall_delay=1e-12)
.model sa_dac   dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=30e-12 t_fall=30e-12)
.model sa_dff   d_dff(clk_delay=60e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model sa_latch d_dlatch(data_delay=40e-12 enable_delay=40e-12 set_delay=1e-12 reset_delay=1e-12
+                       rise_delay=1e-12 fall_delay=1e-12)
.model sa_inv   d_inverter(rise_delay=10e-12 fall_delay=10e-12)
.model sa_and   d_and(rise_delay=10e-12 fall_delay=10e-12)
.model sa_or    d_or(rise_delay=10e-12 fall_delay=10e-12)
.model sa_zero  d_pulldown

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------

.subckt odt48 pad vddq
R1 pad vddq 48
.ends

.subckt vref_gen vddq vss pd vref
B1 vref vss V = V(pd) > 0.9 ? V(vddq, vss) : 0.707 * V(vddq, vss)
.ends

.subckt bias_gen vdd vss pd nbias_ctle nbias_sum nbias_dqs
+ iref_dac0 iref_dac1 iref_dac2 iref_dac3 iref_dac4 iref_dac5 iref_dac6 iref_dac7 iref_dac8 iref_dac9
I1 vdd nbias_ctle 10u
I2 vdd nbias_sum 10u
I3 vdd nbias_dqs 10u
X1 nbias_ctle nbias_ctle vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
X2 nbias_sum nbias_sum vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
X3 nbias_dqs nbias_dqs vss vss sky130_fd_pr__nfet_01v8 W=1 L=1
I10 vdd iref_dac0 10u
I11 vdd iref_dac1 10u
I12 vdd iref_dac2 10u
I13 vdd iref_dac3 10u
I14 vdd iref_dac4 10u
I15 vdd iref_dac5 10u
I16 vdd iref_dac6 10u
I17 vdd iref_dac7 10u
I18 vdd iref_dac8 10u
I19 vdd iref_dac9 10u
.ends

* Peaking of +6 dB at 800 MHz over a DC gain of 0.5, limited to +-300 mV: a zero at
* 350 MHz and poles at 1.4 and 3 GHz, built of ideal buffers and RC sections
.subckt ctle vdd vss vddq in vref cal pd nbias outp outn
B1 diff vss V = V(cal) > 0.9 ? 0 : 0.5 * (V(in) - V(vref))
Rz diff zero 1k
Cz diff zero 0.455p
Rp zero vss 250
E1 lead vss zero vss 5
R2 lead pole 1k
C2 pole vss 53f
B2 outp vss V = 1.2 + 0.15 * tanh(V(pole) / 0.3)
B3 outn vss V = 1.2 - 0.15 * tanh(V(pole) / 0.3)
.ends

* ------------------------------------------------------------------------------
* Decision path
* ------------------------------------------------------------------------------

* The DAC's currents are read at 1 V sense sources; 1 uA gives 2.3 mV of threshold
.subckt summer vdd vss inp inn nbias idacp idacn outp outn
Vsensep senp vss 1
Vsensen senn vss 1
Rsensep idacp senp 1
Rsensen idacn senn 1
B1 outp vss V = 1.2 + 0.5 * (V(inp) - V(inn) - 2300 * (I(Vsensep) - I(Vsensen)))
B2 outn vss V = 1.2 - 0.5 * (V(inp) - V(inn) - 2300 * (I(Vsensep) - I(Vsensen)))
.ends

* 1 uA a step into the side that the sign selects
.subckt thr_dac vdd vss iref inp inn sign mag7 mag6 mag5 mag4 mag3 mag2 mag1 mag0 ioutp ioutn
Riref iref vss 10k
B1 code vss V = (V(mag7) > 0.9 ? 128 : 0) + (V(mag6) > 0.9 ? 64 : 0) + (V(mag5) > 0.9 ? 32 : 0)
+ + (V(mag4) > 0.9 ? 16 : 0) + (V(mag3) > 0.9 ? 8 : 0) + (V(mag2) > 0.9 ? 4 : 0)
+ + (V(mag1) > 0.9 ? 2 : 0) + (V(mag0) > 0.9 ? 1 : 0)
B2 ioutp vss I = V(sign) > 0.9 ? 0 : -1u * V(code)
B3 ioutn vss I = V(sign) > 0.9 ? -1u * V(code) : 0
.ends

* Clocked comparator, held for the whole clock period
.subckt strongarm vdd vss clk inp inn q qb
B1 raw vss V = V(inp) > V(inn) ? 1.8 : 0
A1 [raw clk] [rawd clkd] sa_adc
A2 rawd clkd nul nul qd qbd sa_dff
A3 [qd qbd] [q qb] sa_dac
A4 nul sa_zero
.ends

* Output latch open while clk is high, self latch open while it is low
.subckt sel_mux vdd vss clk q00 q01 q10 q11 dother d dself
A1 [q00 q01 q10 q11 dother clk] [q00d q01d q10d q11d ad clkd] sa_adc
A2 clkd clkbd sa_inv
A3 dselfd bn sa_inv
A4 [q00d bn] t00 sa_and
A5 [q01d dselfd] t01 sa_and
A6 [t00 t01] a0sel sa_or
A7 [q10d bn] t10 sa_and
A8 [q11d dselfd] t11 sa_and
A9 [t10 t11] a1sel sa_or
A10 ad an sa_inv
A11 [a0sel an] u0 sa_and
A12 [a1sel ad] u1 sa_and
A13 [u0 u1] y sa_or
A14 y clkd nul nul dd ddb sa_latch
A15 dd clkbd nul nul dselfd dselfb sa_latch
A16 [dd dselfd] [d dself] sa_dac
A17 nul sa_zero
.ends

* Shift on the falling clock edge, load on the deser clock
.subckt deser4 vdd vss clk deser_clk d e data3 data2 data1 data0 err3 err2 err1 err0
A1 [clk deser_clk d e] [clkd dclkd dd ed] sa_adc
A2 clkd clkbd sa_inv
A3 dd  clkbd nul nul s3 s3b sa_dff
A4 s3  clkbd nul nul s2 s2b sa_dff
A5 s2  clkbd nul nul s1 s1b sa_dff
A6 s1  clkbd nul nul s0 s0b sa_dff
A7 ed  clkbd nul nul r3 r3b sa_dff
A8 r3  clkbd nul nul r2 r2b sa_dff
A9 r2  clkbd nul nul r1 r1b sa_dff
A10 r1 clkbd nul nul r0 r0b sa_dff
A11 s3 dclkd nul nul w3 w3b sa_dff
A12 s2 dclkd nul nul w2 w2b sa_dff
A13 s1 dclkd nul nul w1 w1b sa_dff
A14 s0 dclkd nul nul w0 w0b sa_dff
A15 r3 dclkd nul nul v3 v3b sa_dff
A16 r2 dclkd nul nul v2 v2b sa_dff
A17 r1 dclkd nul nul v1 v1b sa_dff
A18 r0 dclkd nul nul v0 v0b sa_dff
A19 [w3 w2 w1 w0 v3 v2 v1 v0] [data3 data2 data1 data0 err3 err2 err1 err0] sa_dac
A20 nul sa_zero
.ends

* ------------------------------------------------------------------------------
* Strobe path
* ------------------------------------------------------------------------------

.subckt dqs_rx vdd vss inp inn nbias clk
B1 raw vss V = 0.9 + 0.9 * tanh((V(inp) - V(inn)) / 0.02)
R1 raw clk 100
C1 clk vss 50f
.ends

* 30 ps a cell plus 6 ps for each load switched on
.subckt delay_cell vdd vss in out load7 load6 load5 load4 load3 load2 load1 load0
B1 count vss V = (V(load7) + V(load6) + V(load5) + V(load4) + V(load3) + V(load2) + V(load1) + V(load0)) / V(vdd, vss)
B2 target vss V = V(in, vss) > 0.5 * V(vdd, vss) ? 0 : V(vdd, vss)
B3 vss out I = (V(target) - V(out)) / (1k * (1 + 0.2 * V(count)))
C1 out vss 30f
.ends

.subckt clock_buffer vdd vss in div_reset clk_even clk_odd deser_clk
A1 [in] [ind] sa_adc
A2 ind indb sa_inv
A3 halfb ind nul nul half halfb sa_dff
A4 quarterb half nul nul quarter quarterb sa_dff
A5 [ind indb quarter] [clk_even clk_odd deser_clk] sa_dac
A6 nul sa_zero
.ends
