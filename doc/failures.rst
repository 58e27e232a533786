.. ==============================================================================
.. failures.rst : design failures met and how each was fixed
.. ==============================================================================

Design failures
===============

Each note below records a design attempt that failed, its cause and its fix, with the run that showed it.
A note whose fix has not been made says so.

1. Front end: termination, reference, bias and CTLE
---------------------------------------------------

- odt48, +-15 % over corners. A single res_generic_po of 48 ohm at tt reads 60.8 ohm at ss and 39.6 ohm at
  ff (+26.7 % and -17.4 %, benches/dev/odt48.sp). Cause: the kit's sheet resistance moves by +15.4 % and
  -12.7 % between the res corners and the temperature coefficient adds about +9.5 % at 125 C and -6 % at -40
  C. The model has no head term to dilute this, so no length fits both ends. Not fixed: the resistor stays
  at 48 ohm at tt and the miss is recorded.

- ctle, first load sizing. Loads drawn as one res_high_po_0p35 with mult = 4 read four times the intended
  resistance, and the output common mode fell to 0.79 V. Cause: ngspice ignores m on the kit's two-level
  res_high_po wrapper. Fix: single res_high_po_1p41 instances sized to the full value, and no mult on any
  resistor.

- ctle.sp transient. With a 2 ps step the run stopped with "timestep too small" at a fixed pad edge (21.3 or
  39.5 ns) at every corner, before and after switching to Gear. Cause: the step control landing next to a
  PWL breakpoint, not the circuit (the failing node changed from run to run). Fix: tran 1p 90n 0 5p. The
  runner now fails on "aborted", because ngspice still printed figures from the partial run.

- ctle, tail mirror. A single tail nfet of W = 20, L = 1 carried about 0.9 mA per side instead of 200 uA,
  because the W = 1 reference diode has a much higher threshold (narrow-width effect). Fix: each tail is 15
  copies of the reference unit (W = 1, L = 1, mult = 15).

- bias_gen, start-up pull-up. A pfet of W = 0.42, L = 20 stopped the ss run with a fatal model check
  (negative Pclm in that bin). Fix: W = 0.42, L = 8, which gives 1 to 2 uA at every corner.

2. Summer and threshold DAC
---------------------------

- summer and thr_dac, first sizing. Tails of 9 nbias units, a 10 um degeneration resistor, a 32-unit DAC
  reference and bit switches up to 8 um wide gave a 1.79 mV step at tt, so 100 codes reached only 176 mV
  (python3 -m arox.dac, tt). The wide switches also put enough capacitance on the summer source to peak the
  gain by 3.3 dB at +-100 codes. Fixed with a 13 um degeneration resistor, an 8 um load, 7 tail units, a
  30-unit reference and 1 um switches (2 um for bit 7, 2 um steering), which give 2.45 mV and 1.2 dB.

- summer and thr_dac, input common-mode edges. With the input common mode forced to 1.1 V at ss, the DAC
  runs out of compliance on the low side above code 191 and the threshold steps back by 0.15 mV (two
  reversals). With 1.3 V at ff the high-side input device enters triode near full scale and the step grows
  to 4.28 mV. Both pass at the CTLE's own common mode (1.15 V at ss, 1.27 V at ff). A DAC that sources
  current into the high-side source (pfet cells) would remove both limits and is not built.

3. StrongARM and select mux
---------------------------

- strongarm, first sizing. With the NAND SR latch hung directly on the StrongARM outputs and 1 um precharge
  pfets, clock to output was 302 ps at ss for 20 mV, and alternating inputs of 2 mV were not resolved at ff
  (the slicer repeated its previous decision). Cause: the NAND pfet that switches its own output adds Miller
  load only to the side that must change state, and the small precharge left the outputs up to 19 mV apart
  at the next evaluation. Fix: 2 um precharge and two skewed buffer inverters between StrongARM and latch.
  These runs used a development deck (slicer alone, 100 ohm source, 5 fF load) that is not kept.

- strongarm, second edge. With the buffers in place the falling output still took two NAND delays after the
  rising one (266 ps at ss for 20 mV, same deck). Fix: a direct pull-down on q from the buffered opposite
  output, and on qb alike, so both edges take one gate (202 ps at ss in the same deck).

- sel_mux, pass-gate chain. Pass gates for both stages, an inverter, a clocked pass gate and an output
  inverter gave a loop of 557 ps from clock to held d at ss in python3 -m arox.decision, 18 ps of margin
  after the 50 ps edge-spacing allowance. Cause: rising edges through series pass gates whose nfets barely
  conduct near VDD at ss. A first stage of AOI22 gates with one pass-gate level and a clocked inverter was
  no better (578 ps, on a falling d, because the clocked inverter loaded the pfet stack of the AOI). Fix:
  the second stage and the output latch became two tristate inverters enabled by clk and a or clk and not a
  (464 ps).

4. Strobe path and deserialiser
-------------------------------

- delay_cell with an nfet switch in series with a gate-capacitor load (tt, DQS bench at codes 0 to 5). The
  switch passes a high level only up to VDD - Vth, so a rising output charged the load over its whole swing
  and a falling one over a third of it. Steps alternated between 9.8 and 18.4 ps at tt, and at code 160 the
  duty-cycle error reached 84 ps. Fixed by a MIM load whose bottom plate the switch grounds, which is linear
  and loads both edges alike.

- delay_cell as one inverter with eight MIM loads on its output (ss pilot at code 160). Each cell took about
  290 ps and its edges no longer reached the rails within the 625 ps half period, so the strobe died by the
  fifth cell. Fixed by a cell of three inverters with four loads on each of the two inner nodes, which
  halves the load on any node.

- dqs_rx output followed inn (first tt run). The two pull-up mirrors took their gates from the wrong load
  diode. Fixed by swapping the mirror gates; the bench counts edges from rest and caught the inversion as a
  delay one half period too long.

- deser4 odd phase at ss. The word flops loaded on deser_clk about 370 ps after clk_odd fell, while the
  shift flops were still switching through slow local clocks, and the odd words came out mixed. Fixed by two
  more inverters on deser_clk in clock_buffer and local clock inverters of 1.5/3 um in deser4.

- DQS bench with a settling window per code. At 10 ps steps ngspice needs about 2 CPU s per ns here, and
  five periods per code cost about 30 CPU minutes. Replaced by one period per code, with each load switched
  in the quiet gap at its own cell and a check that fails the run if any switch lands near an edge.

- delay_cell of three inverters with four MIM loads on each inner node (ss, DQS bench). tt and ff met every
  bound, but at ss the steps alternated between about 14 and 30 ps above code 100 and reached 39.7 ps, with
  a range of 3.8 ns against 1.5 ns at ff. Each loaded node at ss takes so long that an edge starts before
  the previous one has settled, and the first pulses after power-up were swallowed at code 160. A smaller
  load would drop the ff range below 1250 ps first, in part because a load's MIM capacitance is 6.0 fF at ss
  and 3.8 fF at ff. Replaced by MOS loads on both nodes (note 7).

- delay_cell with each load split into two MOS capacitors, one on each inner node (DQS bench, all corners).
  The steps were even (ss 16.8 ps at most, ff range 1507 ps), but the clk_even duty error at ff reached
  -23.3 ps. The line no longer shifts the duty, so the -21 ps that dqs_rx and clock_buffer leave at ff
  showed, where the old line had offset it. Fixed by a 0.7 um pull-down in the output inverter of the cell,
  whose slower falling edge at the clock buffer input trims the duty by about +9 ps at ff.

5. Driver and channel (bench blocks)
------------------------------------

- pod_driver, output stage of transistors only (nfet 13 x 5 um, pfet 32 x 5 um). The pull-down read about 31
  ohm at VDDQ/2 but only 20 ohm at its low level, because the 0.15 um nfet leaves its linear region well
  below 0.9 V, so the far-end low sat at 0.61 V at tt instead of near 0.746 V. Scaled from the same run, a
  pull-down sized for the low level would read about 45 ohm at VDDQ/2. Fix: each arm is now about half
  transistor and half res_generic_po (W=10, L=3.5), which flattens the output curve. The pull-down then
  reads 31 ohm at VDDQ/2 and the far-end low is 0.740 V at tt (benches/dev/pod_driver.sp).

- Channel ladder of 10 sections of 120 ps, scaled plainly from the 40 sections of 30 ps (python3 -m
  arox.channel with the trial model). Impedance and delay were kept, but the victim lost 10.19 dB at 800 MHz
  and the DQS line 10.21 dB, because a lumped ladder adds loss of its own as the frequency nears its cutoff
  (about 2.6 GHz here). Fix: the first skin branch is trimmed to 1.56 ohm and 0.443 nH per 30 ps on the DQ
  lines and 1.61 ohm and 0.462 nH on the DQS lines, which brings both back to 9.50 dB.

6. Lane bench
-------------

- Lane bench, superposed edge responses. The first prediction of the CTLE output from the rising and falling
  step responses drifted upward over the PRBS7 pattern, so the predicted 1 level sat near +350 mV against a
  settled +247 mV and the thresholds came out about 90 mV high (edge run of python3 -m arox.lane at tt). Cause:
  the recorded steps had not settled to the same magnitude (+493 mV against -488 mV after 20 UI), and every
  pair of edges added the difference. Fix: each response's tail is tapered onto the exact step between the
  two levels, so a rise and a fall cancel.

- Lane bench, memory. The first PRBS run on stand-ins grew to 4.3 GB and ran for over ten minutes, because
  ngspice kept every node. Fix: the deck saves only the probed vectors.

- Lane bench, CPU time. With a 10 ps maximum step and the 40-section channel the whole lane cost about 16
  CPU seconds a nanosecond (python3 -m arox.lane at tt, 112 ns of PRBS in 42 minutes). A 5 ns benchmark
  showed the channel forcing the step down (414 time points against 243 with the channel replaced by
  resistors). Fix: a 40 ps maximum step (the step responses then differ by at most 26 mV on the steep edge
  and 2 mV elsewhere), reltol of 2e-3 in the lane deck, and a channel of ten 120 ps sections. The bench
  still exceeds the planned 12 CPU minutes a corner.

- Lane bench under signoff. The first signoff sim of the lane stopped all three corners at the bench's
  25-minute limit. Fix: the lane bench is given 60 minutes.

- Stand-in CTLE. Written as an XSPICE s_xfer with its coefficients in the wrong order, it gave a derivative
  gain, and once corrected it still slowed the stand-in lane to a crawl. Fix: a zero and two poles of ideal
  RC sections and buffers, in the bench-only stand-in file. A stand-in latch written as d_latch failed to
  load, because this ngspice names the model d_dlatch.

- Lane bench, DQS code at tt. The lane at tt made 34 errors in 274 bits with a 324 mV eye at the CTLE output
  (signoff sim of bench lane, code 98), while ss and ff were error-free. A probe run showed both phases
  sampling about 290 ps after the eye centre, almost at the crossing. Cause: the strobe delay was measured
  at three codes modulo one DQS period and unwrapped across them, but at tt 80 codes add 1.2 ns, more than
  the half period that unwrapping can follow. Fix: the first clk_even rise after the strobe starts fixes the
  whole periods of each delay, five codes are measured, and the bench prints the measured distance of the
  clk_even rises from the transistor eye centre (dqs_offset_ps). A delay on dother inside sel_mux, tried
  first on the suspicion of a hold race between the phases, changed nothing in the same probe run and was
  taken out.

- Lane bench, sampling phase. The first code choice took the first latency at which the predicted eye was
  largest, which for a flat-topped eye is its early edge. Fix: the middle of the opening above half the best
  height.

