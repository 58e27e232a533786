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


- Lane bench, deser timing at ss. With the divider reset gates in clock_buffer and the estimated wire load
  on deser_clk, deser_clk rose only 56 to 94 ps after the clk_even fall that captures the even bit into
  deser4, so the even bits of a word were undefined. The six-inverter path from the divider to deser_clk
  took 1.14 UI at ss and grows 1.6 times from ff to ss, so no fixed shift fits every corner. Fix: the path
  shortened to a predriver and a 6/3 um driver, which puts each word load at least 0.30 UI from a capture
  edge in the ss lane and 0.38 UI in the dqs bench. The bench stops when a word load lies within 0.15 UI
  of a capture edge.

- Lane at ss, odd phase. With the divider reset, the always-conducting DAC and the wire estimates, the ss
  lane found 31 to 37 errors in 256 bits, nearly all on the odd phase, each bit read as the phase's
  previous decision (python3 -m arox.lane --corner ss, 2026-12-20). A probe of sel_mux in the lane showed
  d rising through its tristate in about 200 ps from 10 to 70 % and then stalling near 1.2 V: clk_odd
  rises with a 20 to 80 % edge of 215 ps and stays high for only 585 ps, the tristate's enables fall about
  185 ps after the clock, and in that overlap the clocked keeper, still sensing a low d, pulled against
  the tristate. deser4 then captured a d of 1.2 V. Fix: tristate pfets of 10 um, a keeper of 0.42/0.5 um
  that a late enable overrides, and a clock_buffer with twice the drive in its last three stages (20 to
  80 % in 115 ps at ss), after which d passes 1.5 V 600 ps after the clock and the lane read 1 error in
  256 bits at ss.

- Sampling instant at DAC code 0. The model and the lane's eye took the slicer aperture at code 0
  (-39 ps at ss), while a slicer at a trained threshold samples later: at ss +61 ps at 64 codes and -79 ps
  at -48 codes, because the DAC current that one summer output carries alone changes its timing. The
  trained DQS code sat 49 to 98 ps from the transistor eye's centre, and the ss lane lost one bit in 256.
  Fix in the bench: the aperture is measured at +48 codes, the middle of the trained thresholds. Not
  mended in the design: the instant still moves by about 1.3 ps a code between the slicers of a phase.

- Word alignment at a low DQS code (ss, code 35). The first clk_odd rises after the strobe's start came up
  to half a UI late, so the alignment predicted from the clock edges had two candidates. Fix: rises before
  the divider's release, which sample bits of the history only, are left out of the prediction.

- deser4 capture moved to the rising clock (tried for the same fault). The pair order of each word turned
  to odd first, while arox_fifo pairs even first, so the logic's training on the model ended with half the
  bits wrong. Taken out.

- deser4 capture delayed by two long-channel inverters (tried for the same fault). At ss the odd capture
  moved to within 80 ps of the deser_clk load, the word flip-flops took the shift register before its
  update, and errors rose to 45. Taken out.

- Lane bench, lost first strobe pulse. At ss and code 160 the first DQS pulse after an idle start never
  reached clk_even, so the strobe delay was counted one period long and the wrong code chosen. Fix in the
  bench: strobe delays carry whole periods from code 0 at the nominal step.

- Lane bench, DAC transfer cost. The DAC transfer of every code, run inside the lane, took over 9 CPU
  minutes. Fix: benches/lane_dac.sp sweeps only the codes around each expected threshold.

7. Threshold DAC that stays conducting, offset bench
----------------------------------------------------

- Dump level. A first dump holder, an nfet diode from VDD, held the dump at 0.75 V against a 0.48 V summer
  source, and the 127 to 128 glitch was 341 mV at tt. A second, an lvt follower gated by iref, put it at
  0.17 V, the cascodes went into triode and the glitch stayed at 328 to 344 mV. Fix: followers gated by the
  CTLE outputs, which bring the glitch to 102 to 149 mV with zero input and the settling to 1.36 ns at tt.

- DAC bench cost. A nested DC sweep ran over 10 minutes, because each DC point with bias_gen needs gmin
  stepping. Fix: one transient with PWL codes and input steps, in two passes.

- DAC read timing. Reading 3 ns after a code change lay inside the settling at ss (3.6 to 4.3 ns), so the
  largest step moved from 2.54 to 2.73 mV with the code order. Fix: read after 6 ns.

- Offset bench at ss. Reading q 0.5 ns after the clock caught an unregenerated decision. Fix: read at 0.9
  of the period. At ff, seed 14 had a raw offset beyond the 40 mV ramp. Fix: ramps of 60 mV raw and 15 mV
  after trim.

- Offset bench cost. Ramps of 60 mV raw and 15 mV after trim took 106 clocks a seed and about 4.1 CPU
  minutes a corner at tt. Fix: searches closed around the slicer in the deck (an integrator steered by each
  decision), 34 clocks a seed, 1.45 to 1.60 CPU minutes a corner, the same trim codes on all 48 seeds and
  the same offset_mv at tt, ss and ff (python3 -m arox.offset, 2026-12-20). The first clock after an idle
  period sees the summer outputs about 5 mV off, so every trial keeps its three clocks.

8. Front end after the first lane
---------------------------------

- CTLE tail (C5). Tail units of W/L 1 had a vdsat of 0.30 V at ss with the pair's source near 0.13 V. Fix:
  tail units and the nbias_ctle diode of W = 8, L = 0.5.

- CTLE peaking. The larger tails raised the peaking to 7.3 to 8.8 dB. Fix: the degeneration capacitor cut
  from 12 x 12 to 10 x 10 um.

- CTLE common mode. A 60 um power-down header dropped the output common mode to 1.099 V at ss. Fix: a
  100 um header (1.115 V).

- Front-end edge bench. 7 mV of StrongARM kickback ripple and the victim's slow tail (9 mV between 16 and
  32 UI) corrupted the crosstalk responses. Fix: the victim's edges run last, and each edge's pre-edge
  clock-period ripple is subtracted.

- Crossed corners, not mended. At ss_cold the gain for lows is 0.34 of the gain near vref, and at
  ff_rc_high 0.20; at ff_hot, ss_rc_low and ff_rc_high vref sits about 40 mV off the POD centre, because the
  low level follows the ratio of driver to odt48 while vref follows VDDQ only (doc/crossed.rst).

9. Strobe bench
---------------

- Noise started while the last code's edges were still in the line, so the misfit read 11.5 ps. Fix: the
  noise starts after the last level's edges leave the path.

- With one period a code, a rising edge's delay depended on the previous period's code (3.3 ps at ss,
  code 153). Fix: each code is held two periods.

- Trapezoidal integration at 10 ps steps makes delays about 8 ps too long (doc/blocks/clocking.txt,
  section 4.3).

- The lane's wire estimates raise clk_even's duty error to 22.2 ps at ss and 26.4 ps at ff, over the plan's
  20 ps. Not mended.

10. Channel
-----------

- Ladder convergence. The 120 ps sections overstated the loss (9.50 against 8.83 dB), because a lossy pi
  ladder adds attenuation of about a(bD)^2/8. Fix: a generated ladder of 100 trace sections of 12 ps and 4
  connector sections, and a test at N and 2N sections.

- DQS loss. With the DQ values the DQS line lost 1.2 dB less than the victim at 2.4 GHz, because it has no
  neighbours to lose energy to. Fix: its second skin branch scaled by 1.25.

- Cost. The converged ladder made the lane's PRBS transient 51% more expensive (228 to 344 CPU s for 50
  bits). Fix: a vector fit of the ladder behind lossless T lines (282 CPU s), which still leaves the lane
  above its old cost.

- Vector fit. The transient stopped with "Timestep too small", because a reflection and its echo had
  nearly equal bases and least squares gave coefficients near 1e5 of opposite sign. Fix: a ridge term. A
  direct term and a pole pair at 37 GHz made the fit active out of band. Fix: no direct term, a 4 GHz band
  and a passivity check to 10 THz. A nearly undamped pole held down the time step. Fix: a damping floor.
  T lines at the default rel doubled the time points. Fix: rel=10.

11. Logic and model
-------------------

- First synthesis of arox_byte gave about 31,000 cells, from 64 combinational threshold and code paths and
  16 parallel LMS datapaths. Fix: registered codes updated by one shared LMS unit, and error codes loaded by
  sweeps.

- A d = 0 level's threshold was judged against its untrained partner, so a post-cursor of 95 codes timed
  out. Fix: adapt judges at the d = 1 level only.

- When every coarse DQS point was equally bad, DQS went to code 0, outside the eye. Fix: ties go to the
  point nearest the middle of the range. At 2 Gb/s every point had errors with thresholds at trim only.
  Fix: coarse DQS ranks points by their PRBS bit errors when none is clean.

- Verilator lost updates of inout array elements inside forked tasks, so the noise state stayed 0 and every
  trim came out 8 codes high. Fix: the state passed by value.

- The model's sel_mux was selected by d(k-4) instead of d(k-2), so two trims saturated. Fix: the held
  d(k-2).

- The model cost 13.5 s a training. Fix: a masked ring index, one block per phase, a response window ending
  at 1 uV and an edge queue.

- The model bench's first sampling instant took the pulse peak half a UI early, so the budget sampled near
  the bit boundary and printed a margin of -313 mV at tt. Fix: the pulse read as r(t) - r(t - ui).

12. QUARTET layout and its bench
--------------------------------

- Magic's ``gds write`` after ``drc style drc(full)`` in the same session dropped the high-resistance poly
  implant, so the summer's res_high_po resistors extracted as res_generic_po and LVS failed. Fix: the
  layout script writes the GDS and runs no DRC; DRC runs in signoff's own session.

- summer, first layout: 32 met1 width errors where the wire drops met the device source and drain strips
  of sel_mux, and guard rings of two abutted summers 0.26 um apart against the 0.27 um tap spacing.
  Fix: wider joints in sel_mux, and the two summers of a pair 0.2 um apart with their met1 rails bridged.

- strongarm: an n-well that stopped short of the cell edge left neighbouring slices' wells 0.17 um apart.
  Fix: the well runs to both side edges, so slices side by side share one well.

- thr_dac, sign-dependent slicer offset. With the clocks running, each slicer's threshold lay 15 to 19 mV
  away from its DC threshold at DAC code 0, in the direction of the sign bit (schematic summer, thr_dac and
  strongarm, clocked ramp against a DC sweep, tt, 2026-12-20). Cause: the sign pair hangs the steer node,
  with the drains of the eight bit switches, on one summer source only, and the StrongARM's kickback (about
  240 mV on the summer outputs at each rising clock) turns that capacitance difference into a differential
  error. Fix: a dummy sign pair (M44, M45) puts a twin of the steer node (M46, M47, off copies of the bit
  switches) on the other source, which brings the offset at code 0 to 0.0 mV in the same run. About 0.2 mV
  a code remains from the on bits' cell capacitance (13.5 mV at code -26), not fixed.

- quartet bench, first form. With each input placed 10 mV beyond the summer's DC threshold, 10 of 25
  decisions were wrong at tt (schematic quartet, the thr_dac before the fix above). After the fix, on the
  extracted quartet, the clocked thresholds lay 4.5 to 15.5 mV above the DC ones at tt: about +10 mV common
  to all four, from 0.37 fF more wiring on sp than on sn under the kickback, and the code term above. The
  strongarm's input tracks now swap places at the centre line and its inp pin sits 0.47 um nearer the
  centre, so sp and sn carry 12.339 and 12.344 fF in every slice, and the clocked thresholds lie 1.5 to
  12.5 mV above the DC ones. Fix for the bench: it finds each slicer's threshold with the clocks running,
  by a closed-loop search from the DC threshold, and places the inputs 10 mV beyond those. Two circuit
  changes were tried on a hand-edited copy of the extracted netlist and not taken: summer loads of L = 5
  instead of 8 (0 errors at tt and 1 at ff, but the clocked thresholds moved 13.5 to 26.5 mV from the DC
  ones) and a StrongARM input pair of W = 4 instead of 8 (1 error at tt and at ff, decisions 26 ps slower).

- quartet bench, input settling. Through the CTLE's 1 kohm output resistance the two quartets' inputs
  settle with a time constant near 170 ps, so after a step of 84 mV between neighbouring levels the input
  at the sampling instant lay 10 mV short of its level and one decision of 25 was wrong at ff (pattern 0, 1,
  1). Moving the data phase by 100 or 160 ps did not help. Fix: a run with the slicers held in reset fits
  the input network's response over four UI, and the judged run's source levels are pre-distorted so that
  each sampled input lands on its level; the bench fails if any misses by more than 2 mV (0.20 to 0.28 mV
  at tt, ss and ff).

- quartet bench, DC sweep. The DC threshold sweep of the extracted quartet stepped gmin at every point and
  took about 8 CPU minutes at 0.5 mV steps. Fix: KLU and 4 mV steps from -100 to +100 mV, which the
  clocked search refines.

- offset bench through the quartet. The slicer under test as one position of a quartet, its trim search
  as before and the other three slicers parked at full scale, gave offset_mv 2.88 and 2.75 mV at tt and
  ss over 16 seeds (schematic quartet, 2026-12-20), but took 10.0 and 7.5 CPU minutes a corner against
  1.7 and 1.6 for one slice, about 15 on the extracted quartet, and made bench model 11.2 CPU minutes at
  tt through its lane offsets and aperture. Cause: every seed simulates four slices, four thr_dac and the
  front end; the three parked DACs took about 40% of it. Some seeds also needed itl1=1000 and xmu=0.49 to
  find an operating point with the quartet's five latches. Not taken: the offset row stays on one slice
  and the item stands in ``signoff/pending``. On the extracted quartet, an aperture step centred on the
  DAC transfer's threshold at code 48 lay off the clocked threshold and gave -125 ps, so such a run must
  first search the clocked threshold.

- lane on the extracted quartet. With the extraction in both phases of every bench (clean-clone .ci/run of
  commit 91a2223, 2026-12-20) the lane carried 256 bits without error at tt and ff, eye 163.1 and 197.9 mV,
  width 0.83 and 0.80 UI, and the model's eye came within 14.3 and 11.3 % of the transistor eye. At ss the
  logic's training on the model ended with the no-window and verify-errors flags: one DQ's odd S10
  threshold adapted to code 5 instead of about 66, and the model's margin fell from 95.4 to 57.9 mV.
  Cause: the extracted wiring on the CTLE outputs (40.5 and 42.7 fF a phase on inp and inn, against the
  20 fF estimate) and on the summer outputs (12.3 fF against 3 fF) slows the front end and adds ISI. The
  same run without the extracted clock wire in the strobe bench still failed at ss (margin 67.1 mV,
  no-window flag), so the clock load is not the cause. That run also took 163.3 CPU minutes, against 150,
  because the extracted quartet doubled bench model to 8 to 9 CPU minutes a corner in its three uses. Not
  fixed: signoff/arox.toml keeps the schematic quartet and the item stands in ``signoff/pending``.

- lane on the extracted quartet at ss, deser4 capture. With the drawn quartet in both phases, the ss lane
  on its own codes read 89 errors in 256 bits with an inner eye of 110.8 mV (python3 -m arox.lane --corner
  ss --own-codes --segments 1, 2026-12-20, extracted layout). A rerun of its first 100 ns with the slicer
  outputs and held decisions probed showed every slicer output settled within 376 ps of its rising clock,
  but the held d settling 597 ps after it in the median and 676 ps at worst, while clk_even stays high for
  about 645 ps and deser4 captured at the clock's fall. Read at each rising clock, the held decisions
  matched all 128 compared bits, and read at the fall 21 did not. Cause: the drawn quartet's wiring on q
  and d slows the path to the held decision by 50 to 80 ps against the schematic, and the fall sits at the
  start of the window in which d is valid. Fix: deser4 captures on the rising clock, at the end of that
  window, and the divider in clock_buffer runs on clk_odd, so every word load still lies between an odd
  capture and the next even one and words stay even first; the model's deser4 and divider follow. The
  same run then read 0 errors in 256 bits, eye 110.3 mV, and the strobe bench at ss passed with the
  divider starting on the second clk_odd rise and deser_clk 365.7 ps after it (python3 -m arox.dqs
  --corner ss, 2026-12-20). The deser capture was tried at the rising clock once before, without moving
  the divider, and then turned every word odd first (section 6).

13. Lane on the extracted quartet
---------------------------------

- Training on the extracted quartet at ss. On tests/cases/model_ss_extracted.txt (python3 -m arox.logic
  --train, 2026-12-20, model) DQ 5's odd S10 adapted to code 5, centring found no window and verify
  counted errors, while the conditional midpoints at the chosen DQS code (88) lay at 17, 31, 65 and 50 codes
  and the noiseless eye was 216 mV. Cause: adapt files each sample by the decisions. L(0,1,0) was trained
  first against its partner's start value and settled at -17 codes, which put S10 near 7 codes, so about a
  third of the 1,607 samples filed under L(1,1,0) were zeros decided as ones. An early down vote halved the
  step at each reversal and that level settled at 30 codes instead of about 139. Centring then saw errors
  at every code, and re-adapt, starting at a step of two codes, could not recover. Eight seeds of the same
  set failed four times. Fix: a level sample votes only where the PRBS check passes on its bit and both
  previous bits. The set then trained clean, and so did eight seeds on each of the tt, ss, ff and nominal
  sets (python3 -m arox.logic, 2026-12-20). Two other changes to the LMS were tried in copies and not
  taken (a majority of four votes, and that with a step that doubles after three moves the same way), because
  both gave re-adapt time-outs on the ss set.

- Case beyond_reach passed by a failed training. On model_reach the logic samples where the late part of
  each edge is the main cursor, and at the DQS code it chose (136) every midpoint is in reach and the eye
  is 131 mV, so the expected time-out came only from the misfiled samples above. Fix in the bench: the case
  holds the strobe at code 96, where the midpoints are -138 and +119 codes, and expects the adapt time-out.
  Not fixed: with the strobe free, model_reach still ends with no window and verify errors.

- Lane wire loads from the floorplan. With every estimate of AROX_LANE and RX_PHASE taken from a floorplan
  at the quartet's own capacitance per um (doc/blocks/floorplan.txt), each CTLE output carries 137 fF
  against 70 fF before, and the CTLE's peaking at 800 MHz falls from 6.57 to 4.11 dB at ss (python3 -m
  arox.frontend --corner ss --bench dc, 2026-12-20, schematic cells with the extracted quartet). The main
  cursor falls from 454.5 to 415.9 mV and the first post-cursor rises from 184.8 to 193.1 mV. A first
  floorplan put deser4 at the CTLE end of its phase, where deser_clk carried 69.5 fF and rose 420 ps after
  clk_odd at ss; deser4 and the error slice now stand at the strobe end (43.9 fF, 390.8 ps).

- Latch setup search of the quartet bench. The search first judged each trial by the sign of d against
  VDD/2, but the latch can close on a d between the rails and hold it there through its weak keeper, so the
  search stalled. Fix: a trial passes only when d lies within 25 % of VDD of the new rail. A first dother
  ramp of 100 ps gave setups of 214 and 259 ps at ss, while held d edges there take up to 360 ps from 10 to
  90 %; the ramp is now 450 ps (setups 280.3 and 311.3 ps).

- Lane at ss on the logic's codes, sampling instant. With the capture fixed and the CTLE pair on met4,
  the ss lane on the codes that the logic trained on the model read 2 errors in 256 bits, and 6 after the
  logic's new level order (python3 -m arox.lane --corner ss --jobs 4 --segments 1, 2026-12-20, extracted
  layout), with an inner eye of 110 mV at the model's sampling instants. Every wrong bit is a 1 before a 0
  decided against S10 or S11 (or the 0 that follows such a bit). A probe of the summer and slicer outputs
  over the first 132 ns showed the StrongARMs following the sign of their summer output 124 ps after the
  clock's crossing, while the model samples 59 ps before it. The slower clock edge of clock_buffer was
  suspected first, but widening its last two stages by 1.6 times did not help (7 errors), and an aperture
  run under the lane's own clock (make aperture, python3 -m arox.aperture --corner ss, 2026-12-21,
  extracted layout) gives -89.5 ps at code 48, earlier than the offset bench's -59 ps. Read against the
  CTLE output, the decisions of S00 and S01 (codes 12 and 34) are split by one instant and threshold
  with 165 mV to spare, those of S11 (code 59) by 1.9 mV, and those of S10 (code 76) by no instant at
  all. Two causes fit: the summer output that carries the DAC current sits lower as the code rises (the
  code-dependent common mode of thr_dac), and the lane transient's own clock timing error described in
  the next note. Fixed by the next note: at a 10 ps largest step the lane read 0 errors in 256 bits at
  tt, ss and ff (python3 -m arox.lane, 2026-12-21, extracted layout), and the DQS code lies within 25 ps
  of the transistor eye's centre (doc/attempts/prbs_ss_extracted_5.md).

- Lane transient, strobe timing against the time step. A profile of the lane's transient (60 bits at tt
  on the codes of the clean-clone CI run of 7d64909, 2026-12-21, extracted layout) compared the deck at
  its 40 ps largest step with runs at 20, 10 and 5 ps. The CTLE output agreed within 2 mV at the
  sampling instants, but clk_even and clk_odd rose 54 and 52 ps late at 40 ps, 25 ps late at 20 ps and
  5 ps late at 10 ps, against the 5 ps run. Cause: the strobe's edges gather the truncation error of
  every delay cell and of clock_buffer, and the step control of the trapezoidal rule at reltol 2e-3 does
  not hold it (Gear gave 50 to 56 ps at 20 and 40 ps, trtol of 1 gave 8.4 ps at 1.5 times the CPU).
  Fix: the lane runs at a 10 ps largest step, as the strobe bench does, at about 1.5 times the CPU of
  its transient.

- DAC transfer read before the summer settles. Profiling bench model's DAC transfer (dac.transfer at tt
  and ss, 2026-12-21, extracted slice wiring) showed that each input level is read 1 ns after its step
  while the summer output still settles at the larger codes: read 0.2 ns earlier, the thresholds at tt
  move by 2.5 mV in the median and 4.0 mV at most, and every change of that run's time step moves them
  too. Cause: the read instant was set for the small codes. Not fixed: a settled read moves every
  threshold of the model and the aperture step centred on code 48 by a few mV, and stands in
  ``signoff/pending`` (dac_transfer_read).

- Lane at ff on the schematic quartet. The lane transient did not start at ff with the schematic quartet
  in place of the extraction: its operating point failed under gmin and source stepping, with the
  trouble at xline.xcell7 (hand run, 2026-12-21, schematic). On the extraction, which CI simulates, the
  operating point converges by gmin stepping in about 6,900 iterations. Not fixed, because the schematic
  quartet serves no bench of CI; it only limits the comparison of extracted and schematic lane CPU to tt.
