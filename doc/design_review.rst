.. ==============================================================================
.. design_review.rst : findings against the AROX plan and what covers them
.. ==============================================================================

Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
Each finding below gives the failing case, its severity, the fix taken into the design, and the test or
run that covers it. A finding whose part is not built yet says so, and its part stands in
``signoff/pending``.

1. First review
---------------

The table below lists the nine findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A raw mux output is valid for one UI only. With bits 0, 1, 1 and the first 1 between S_0b and
       S_1b, the odd decision reselects the even mux 225 ps before the next even edge at ss, so a
       flip-flop stores the wrong bit. The two muxes also close a combinational loop.
     - Blocks every PRBS row
     - sel_mux holds each decision in an output latch (open while its clock is high) and a self latch
       (open while it is low). The other phase selects from the output latch, and deser4 loads held
       values only.
     - Bench ``decision`` (row decision_patterns, both phases on transistors, all eight three-bit
       patterns); lane rows prbs_typical and prbs_corners.
   * - R2
     - The model lacks the summer and the timing from pad to decision, so a DQS code trained on the
       model lands 0.1 to 0.25 ns off the transistor eye centre at ss.
     - Blocks eye_width and model_agreement at ss
     - The model takes the summer and the pad-to-decision timing of each corner and code from block
       runs.
     - Lane bench prints ``dqs_offset_ps``, the distance of its code from the transistor eye centre.
       The model is not built yet.
   * - R3
     - Codes trained with random mismatch offsets are applied to lane slicers that have none, which
       shifts each threshold by up to 20 mV.
     - Blocks eye_height at ss
     - The lane runs on the codes that the logic trained on the model of the same corner, whose slicer
       offsets are the lane's own (lane_offsets, without mismatch); random offsets belong to the logic
       bench and the offset row.
     - Lane bench (block benches and training in the same run); row eye_height.
   * - R4
     - 128 delay codes reach only 700 to 768 ps at ff, less than one UI plus an eye, so both copies of
       the eye are cut and the centre is 42 to 78 ps off.
     - Degrades margin at ff
     - DELAY_LINE of 20 cells and 160 unary steps, step at most 25 ps at ss, range of two UI at ff
       (see S1); centring on the widest window that the range ends do not cut.
     - Bench ``dqs`` (rows dqs_range, dqs_step, dqs_monotonic); logic bench case ``centre_near_0``
       (row logic_bench).
   * - R5
     - The training budget was counted in 200 MHz clocks, so the step time-outs summed to 56,000 word
       clocks, over the 50,000 limit.
     - Blocks training_time
     - Word clock of 100 MHz; budget 23,000; step time-outs sum to 45,000 and a global time-out sits at
       48,000.
     - Logic bench cases ``every_timeout`` (47,002 word clocks, every step flagged) and ``nominal``;
       row training_time of bench ``model``.
   * - R6
     - A free-running 100 MHz core clock cannot absorb 2 Gb/s, and at 1.6 Gb/s a 100 ppm offset
       exhausts the FIFO slack in about 40,000 clocks.
     - Blocks the 2 Gb/s stretch row
     - The word clock comes from the controller clock at one sixteenth of the data rate, so the FIFO
       absorbs phase only.
     - Logic bench cases ``word_phase_1g6`` and ``rate_2g``, each with an arbitrary phase between the
       word and deser clocks (row logic_bench).
   * - R7
     - A DQ stuck low passes a self-synchronising PRBS7 check, and a stopped DQS delivers no words, so
       training reports done.
     - False done, caught by no row
     - The checker counts seven zeros or eight ones in a row as an error; every step counts its words
       and times out on a shortfall.
     - Logic bench cases ``stuck_low``, ``stuck_high`` and ``dqs_stopped``, each ending in time-out
       flags (row logic_bench).
   * - R8
     - The out-of-range time-out can never fire when every level is clipped inside the DAC's reach.
     - Blocks logic_timeout
     - Thresholds clamp at 100 codes; thr_dac reaches at least 350 mV at every corner.
     - Bench ``dac`` prints the reach at every corner. Logic bench cases ``beyond_reach`` (row
       logic_timeout) and ``clamp_20`` (the adapt time-out at a clamp of 20 codes).
   * - R9
     - Offset runs, the flow, the 2 Gb/s lane and faults that rerun lane rows take CI past 30 minutes.
     - Degrades the CI aim
     - Each offset trim in one transient; faults on short benches; CPU table of the plan.
     - CI time of each landing, recorded in the README's results.

2. Second review
----------------

The table below lists the four cases of the second review, which found them by reading the plan and
the specification. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a range of 1000 ps at ff, an eye 0.8 UI wide can leave both of its copies cut by the range
       ends (for a skew that puts one window at -65 to 435 ps), so centring finds no window on a healthy
       link. About one skew in five fails.
     - Blocks training at ff
     - DELAY_LINE range of at least 1250 ps (two UI) at ff, with the step limit at ss kept.
     - Project row ``dqs_range_two_ui`` of bench ``dqs``; logic bench cases ``skew_quarter``,
       ``skew_half`` and ``skew_three_q``, which sweep the DQS-to-DQ skew over one UI.
   * - S2
     - The clamp of 100 codes gives only 137 mV at a corner whose step is 1.37 mV, below the required
       200 mV, so a post-cursor of 190 mV times out.
     - Blocks training at a slow-step corner
     - thr_dac is sized for a step of about 2.3 mV, so 100 codes give at least 200 mV at every corner
       while no step exceeds 4 mV.
     - Bench ``dac``: ``range_mv`` is the smaller reach at the clamp code (row dac_range).
   * - S3
     - All eight DQ trained on the same PRBS7 phase make the crosstalk look like intersymbol
       interference, so the LMS moves each threshold by the coupled term (20 mV in the example).
     - Degrades the margin
     - Each DQ sends its own PRBS7 phase, with adjacent phases chosen so that a neighbour's bits do not
       correlate with the victim's three-bit pattern, and the margin is computed with uncorrelated
       neighbours.
     - Logic bench case ``one_phase`` (the codes trained with one phase on every DQ move by the
       coupled term, 3 codes); the budget of bench ``model`` takes uncorrelated neighbours.
   * - S4
     - A jump of the DQS code back to the centre releases many loads at once while DQS runs, bunching
       the clock edges and shortening one deser period from 5 ns to about 3 ns.
     - Wrong state in the divider and FIFO
     - The thermometer code moves by at most one step per word clock everywhere, including the return
       to the centre and the start of a sweep.
     - The model's one-step assertion on ``dqs_code`` in every logic bench case; case
       ``dqs_step_assert`` and the planted fault ``logic_dqs_jump``.

3. Review of the first lane
---------------------------

The first lane was reviewed from its netlists, benches and measurement code, with a clean-clone CI run
beside the reading. The table below lists its circuit findings, C1 to C9. Figures are schematic, from the
block benches named, run on 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The strobe path holds about 4 ns of inverter delay on the bare VDD, so supply noise and drift
       after training move the sampling point against the data (3.6 ps per mV at tt, code 80).
     - Degrades the margin
     - Measured, not yet treated. The strobe bench applies 5 mV rms of seeded VDD noise, flat from 1 to
       500 MHz, and measures 13.5, 15.4 and 11.7 ps rms at clk_even (tt, ss, ff), 5.9 to 7.7 ps per mV
       and a drift of 124 to 156 ps for 20 mV and 10 C. The model takes the jitter into its margin. No
       supply treatment is built, because an RC rail would need about 40 nF and drift passes any
       filter; the item stands in ``signoff/pending``.
     - Bench ``dqs`` (``ps_per_mv``, ``jitter_ps``, ``drift_ps``); bench ``model`` (``jitter_ps``,
       ``margin_mv``).
   * - C2
     - A one-code change of thr_dac drove the threshold about 470 mV off for nanoseconds, because an off
       bit left its cell node at ground.
     - Wrong LMS and trim decisions
     - Every bit steers into a dump node when off, held near the summer source by lvt followers gated
       by the CTLE outputs, so every unit conducts at every code. The logic discards a slicer's samples
       after each code write for the register DISCARD (round trip plus settling).
     - Bench ``dac`` (``glitch_mv``, ``settle_ns``: 2.17, 3.63 and 1.55 ns at tt, ss, ff); logic bench
       case ``code_write``.
   * - C3
     - The divide-by-4 deser clock had no reset, so each DQ picked its word boundary at random.
     - Wrong word boundary
     - clock_buffer takes div_reset from the logic; training aligns each DQ's words to its known PRBS
       phase and reports the rotation as latency.
     - Bench ``dqs`` (``divider_start`` must be 2); logic bench cases ``divider_lag`` and
       ``extra_edge``.
   * - C4
     - vref_gen hung on VDD while the POD levels follow VDDQ, and the cal switch's pfet well sat on VDD.
     - Offset against the POD centre of up to 130 mV at the pad
     - vref_gen divides VDDQ (12/17); the cal switch pfets sit in a VDDQ well with their gate drive from
       VDDQ.
     - ``python3 -m arox.frontend --bench dc`` at the crossed corners vddq_high and vddq_low: no
       pad-side junction forward biased, vref within 6 mV of the POD centre.
   * - C5
     - The CTLE tail left saturation at the POD low level at ss, halving the gain for lows.
     - Data-dependent gain and common mode
     - Tail units and the nbias_ctle diode of W/L 16.
     - ``python3 -m arox.frontend --bench dc --corner ss``: tail vds - vdsat of +38 mV at the POD low
       level.
   * - C6
     - No estimated wire load sat on the lane's long nets.
     - Optimistic timing and eye
     - Cw capacitors from a floorplan length estimate on the long nets of AROX_LANE, RX_PHASE and
       QUARTET, copied into the block benches.
     - ``tests/test_netlist.py``; bench ``decision`` (0 errors at tt, ss, ff) and the lane.
   * - C7
     - Power-down reached only bias_gen.
     - 555 uA in power-down at ss
     - pd-gated header on the CTLE load dividers and footer on vref_gen.
     - ``python3 -m arox.frontend --bench dc`` (``pd_current_ua``: 0.01, 0.18 and 0.003 uA at tt, ss,
       ff).
   * - C8
     - Slicer offset and hysteresis were measured from 100 ohm, not through the summer.
     - Optimistic offset row
     - Bench ``offset``: summer, thr_dac and StrongARM on the real CTLE and bias, successive-approximation
       trim in one transient.
     - Row slicer_offset, 16 seeds a corner (2.25, 2.25 and 4.00 mV at tt, ss, ff).
   * - C9
     - Between bursts both DQS pads sit at VDDQ and dqs_rx had no hysteresis or gate.
     - Slipped lane
     - dqs_rx holds its last state with both pads at VDDQ; no gate is needed.
     - Bench ``dqs`` idle strobe case (``idle_edges`` = 0 at tt, ss, ff and five crossed corners).

The table below lists the findings on the benches and their measurement code, B1 to B8.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Thresholds were judged against a DAC bench with a resistor-made reference and a lighter load.
     - Eye and DAC rows on a surrogate
     - The transfer is measured on bias_gen, vref_gen, odt48 and the CTLE at cal, with the summer loaded
       by its StrongARM.
     - Bench ``dac`` (rows dac_step, dac_range at tt, ss, ff).
   * - B2
     - The eye height was the best of 128 phases, not the height where the clocks sample.
     - Optimistic eye rows
     - The rows use the eye at each phase's sampling instants from the PRBS run itself, each the clock's
       rise plus the slicer's aperture measured at +48 codes (the instant moves with the DAC code); the
       best phase is printed beside it.
     - ``tests/test_eye.py`` (``test_sampled_eye_*``), ``tests/test_offset.py`` (aperture code and
       centre); bench ``lane`` (``eye_height_mv``, ``eye_height_best_mv``, ``sampling_delay_ps``).
   * - B3
     - The comparison took the better of two phase orders and 25 latencies, and word pins were read at a
       bare VDD/2.
     - A swapped clock pair or word pairing passed
     - One latency and word order, predicted from the design's clock edges or given by a training result,
       printed; a pin between 30% and 70% of VDD counts as an error.
     - ``tests/test_bits.py`` and ``tests/test_lane.py`` (wrong order or latency, swapped phases,
       reversed pins, a pin stuck at mid-rail all give errors).
   * - B4
     - The code-choice test used a symmetric step, so swapped S01 and S10 or a negated code passed.
     - A wrong threshold passed its test
     - A test with an asymmetric response and unequal thresholds in both cursor orders.
     - ``tests/test_lane.py::test_code_choice_asymmetric_response``.
   * - B5
     - The dqs bench drove typed-in pad levels from 24 ohm and a lumped 95 fF load.
     - Optimistic strobe timing
     - The strobe bench drives the DQS driver pair, CHANNEL_DQS and odt48, loaded by the clock pins of
       both phases.
     - Bench ``dqs``; its pin load matched the full RX_PHASE cells within 0.53 ps over every code at tt.
   * - B6
     - The README's ff lane column came from an earlier design, and the ff lane only just fitted its
       limits.
     - Stale figures
     - The README shows only figures of the current design, each with its run.
     - README results table.
   * - B7
     - Clock edges moved by up to 10 ps between two solvers at the same tolerances.
     - Timing figures not repeatable to a DQS step
     - Delays under KLU and SPARSE agree within 0.6 ps at every code; halving the maximum step moves the
       printed figures by 1.7 ps and the absolute delays by up to 7.2 ps, which doc/blocks/clocking.txt
       states.
     - Solver study of the dqs bench, doc/blocks/clocking.txt section 4.3.
   * - B8
     - Documents disagreed with the code.
     - Misleading records
     - README sections 4, 5 and 7 and the block documents of every changed block rewritten with the
       benches; the strobe delay is measured at every code.
     - None beyond the documents themselves; they were not all read against the code line by line.

The channel and the cost of the lane were reviewed too. The table below lists those two findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Channel
     - The 120 ps ladder read 9.50 dB against 8.83 dB for the distributed line, 57 against 22 dB at
       2.4 GHz, and tripled the first pre-cursor. CHANNEL_DQS followed the DQ line only to 1 GHz.
     - The loss row passed through coarseness
     - A ladder of 100 trace sections of 12 ps and 4 connector sections (9.48 dB), fitted by a rational
       model behind lossless T lines with rel=10 for the benches (within 0.008 dB and 0.6% of the main
       cursor of the ladder).
     - ``tests/test_channel.py`` (convergence at N and 2N sections, DQS against DQ to 2.4 GHz, fit
       against ladder, pulse against FFT of S21); row channel_loss.
   * - Cost
     - Five of the lane's seven transients characterised the whole lane, at about 5 CPU seconds a bit
       under the SPARSE solver.
     - CI over its time
     - Block benches ``frontend``, ``dqs`` and ``dac`` characterise the corner; the lane runs one PRBS
       transient under KLU in one segment. Benches share no results, so the lane runs the model bench's
       block benches again; two CI runs took 166.8 and 145.8 CPU minutes against 150 (``signoff/pending``, ci_cpu).
     - CPU minutes of each bench and of ``.ci/run``, recorded in the README.

4. Review of the changes after the first lane
---------------------------------------------

The revised plan was reviewed once more. The table below lists its five findings.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The divider reset is released at an unknown phase to DQS, so the dividers of a byte can start
       one strobe edge apart, and a noise edge on an idle DQS slips a lane by 2 UI.
     - One DQ of a byte 2 UI off
     - Word alignment against each DQ's known PRBS phase, rotation reported as latency, rerun after a
       time-out; dqs_rx quiet with both pads at VDDQ.
     - Logic bench cases ``divider_lag`` and ``extra_edge``; bench ``dqs`` (``idle_edges``).
   * - P2
     - The discard after a code write counted the DAC's settling but not the sample pipeline, so trims
       ended about 32 codes off.
     - Wrong trims, biased thresholds
     - The discard covers the round trip (deser4, pairing, FIFO, read register) plus settling, 6 word
       clocks by default (register DISCARD).
     - Logic bench cases ``trims`` (every trim within one code of the model's offsets of both signs)
       and ``code_write``.
   * - P3
     - 5 mV rms of VDD noise at 3.6 ps per mV gives 18 ps rms of sampling jitter, and slow drift
       passes any filter.
     - Margin unmet or resting on an assumption
     - The noise is stated as a spectrum and applied as a seeded PWL in the strobe bench; the model
       takes the measured jitter. The supply treatment and the drift are open (see C1).
     - Bench ``dqs`` (``jitter_ps``, ``drift_ps``); bench ``model`` (``margin_mv``, ``jitter_ps``).
   * - P4
     - Under KLU the lane still runs at about 2.2 CPU seconds a bit, and a transient limit equal to the
       bench limit stops the ff lane.
     - No ff lane figure
     - Budget from the measured rate, with the transient's and the bench's limits above what they
       take.
     - CPU minutes of each bench and of ``.ci/run``, recorded in the README.
   * - P5
     - With cal asserted a data slicer is visible through sel_mux only when the two previous decisions
       select it.
     - Missing or wrong trims
     - Data slicers are trimmed one at a time, the others parked at full-scale codes that steer the
       mux, samples attributed by (a, b).
     - Logic bench case ``trims``.

5. Findings that the QUARTET layout covers
------------------------------------------

QUARTET is drawn in Magic (``layout/quartet.tcl``) and judged on its extracted netlist by its own
configuration; the lane still simulates its schematic. The table below lists the earlier findings that
the drawn block bears on, and the findings that the layout and its bench raised.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C6
     - The quartet's own nets carry floorplan estimates of their wire load (24 fF on the clock, 3 fF
       from summer to slicer).
     - Optimistic timing and eye
     - Measured, not yet taken into the lane. The extraction (capacitance only, 795.7 fF of wiring)
       holds 62.1 fF on the clock, 40.5 and 42.7 fF on inp and inn, and 12.34 fF on each summer output.
       With it in both phases the lane was error-free at tt and ff, but training on the model failed at
       ss, so ``signoff/arox.toml`` keeps the schematic quartet.
     - Configuration ``signoff/quartet.toml`` (DRC, LVS, extraction, bench ``quartet``);
       ``signoff/pending`` (quartet_layout).
   * - C8
     - Slicer offset measured on one slice wired by the bench, without the quartet's wiring or the
       other three slicers on the same CTLE outputs.
     - Optimistic offset row
     - Not covered yet. A bench through the quartet, the other three slicers parked, was built and run
       on the schematic quartet (offset_mv 2.88 and 2.75 mV at tt and ss, 16 seeds; the parked slicers'
       side moves the slicer under test by +6.75 or -7.25 mV). It took 7.5 to 10 CPU minutes a corner,
       and made the model bench 11.2 CPU minutes at tt, more than CI can hold; the row stays on one slice.
     - ``signoff/pending`` (offset_quartet).
   * - L1
     - The DAC's sign pair put the steer node's capacitance on one summer source, so under the
       StrongARM's kickback each slicer's threshold moved 15 to 19 mV with the sign bit.
     - Thresholds off by up to 19 mV, trims of the wrong sign
     - thr_dac carries a dummy sign pair and a twin of the steer node on the other source.
     - Bench ``quartet`` (clocked against DC thresholds, ``threshold_*_mv`` and ``dc_threshold_*_mv``).
   * - L2
     - A slicer is judged on its DC threshold, while it decides at its clocked one, 1.5 to 12.5 mV
       above it on the extracted quartet at tt.
     - A test that fails the design for the wrong reason, or passes it for one
     - Bench ``quartet`` searches each clocked threshold and places its inputs 10 mV beyond it, with the
       input network pre-distorted so that each sampled input lands on its level.
     - Row quartet_decisions (0 of 25 at tt, ss and ff) and ``input_error_mv``.

6. Review of the drawn quartet and the lane on trained codes
------------------------------------------------------------

The design with QUARTET drawn and the lane on the logic's codes was reviewed again, and the plan's
review was repeated for the changes that came of it. The table below lists the findings that this work
covers. Figures are from the runs named, all on 2026-12-20. The front-end and DAC findings of the same
review (Q1, Q2, Q3, Q7, Q8) and the plan findings T1 to T3 are not covered yet and stand in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 15 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q4
     - The lane's wire estimates were low by two to four times where the extraction can check them (CTLE
       outputs 40.5 and 42.7 fF inside one quartet against 20 fF, summer outputs 12.3 fF against 3 fF).
     - Optimistic eye, margin and timing
     - The quartet's own nets are its extraction. Every other estimate of AROX_LANE and RX_PHASE is a
       route of the floorplan in ``doc/blocks/floorplan.txt`` at the capacitance per um that
       ``make wires`` takes from the quartet's extraction (met2 0.0914, met3 pair 0.1756, met3 single
       0.1248, met4 0.0957 fF/um), with the arithmetic beside each capacitor, and the benches read the
       levels' values instead of copies.
     - ``make wires`` and ``tests/test_wires.py``; lane, model and block benches on the new loads.
   * - Q5
     - The margin counted Gaussian noise and jitter only, while a slow slicer gives a wrong or late
       decision inside a dead band.
     - Margin that a slow slicer does not meet
     - The quartet bench prints the loop margin at 10 mV of overdrive against the other phase's sel_mux
       latch, with the closing edge as simulated and the latch setup from a run of the leaf sel_mux. The
       model bench measures the dead band on the extracted quartet (``python3 -m arox.deadband``) and
       subtracts it from every sample's distance to its threshold.
     - Row loop_margin of ``signoff/quartet.toml`` (434.1, 192.6 and 613.4 ps at tt, ss and ff, bench
       ``quartet``); ``deadband_mv`` of bench ``model`` (0.25 mV, the search's resolution, at every
       corner).
   * - Q6
     - Training failed on the extracted quartet at ss with 57.9 mV of margin left: one DQ's odd S10
       adapted to code 5, centring found no window and verify counted errors.
     - A link with margin that does not train
     - Adapt files each sample by the decisions. With L(0,1,0) trained first against its partner's start
       value, S10 stood near 7 codes, a third of the zeros of that pattern were decided as ones and filed
       under L(1,1,0), and that level settled at 30 codes instead of about 139. A level sample now votes
       only where the PRBS check passes on its bit and both previous bits.
     - Logic bench case ``extracted_ss`` on ``tests/cases/model_ss_extracted.txt``; seed sweep of eight
       seeds on each of four parameter sets (row training_seeds); row training_clean.
   * - Q9
     - CI took 146 to 167 CPU minutes before the flow, the 2 Gb/s lane and the fourth fault.
     - CI over its limit on two cores
     - Not met. The strobe job of bench model, the decision and quartet benches and the front-end edge
       run were cut, and every bench simulates the extraction with its parallel fingers merged, but the
       lane's transient needs a 10 ps step for its strobe timing, and the clean-clone run of c4ebda4 took
       291.1 CPU minutes (three attempts in ``doc/attempts/ci_cpu_*.md``; ``signoff/pending``, ci_cpu
       and lane_cpu).
     - CPU minutes printed by ``.ci/run`` and by each bench.
   * - T4
     - The failing training case would be lost once the front end and DAC change.
     - Training failure with no test
     - The extracted parameter files of tt, ss and ff were committed before any circuit changed
       (``tests/cases/model_*_extracted.txt``, commit 9b26fd9).
     - Logic bench case ``extracted_ss`` and the seed sweep.
   * - T5
     - A dead band against the plan's deadline of a UI less 50 ps has no finite value at ss.
     - Margin row unmeasurable at ss
     - The deadline is the other phase's latch closing edge as simulated, less that latch's setup.
     - Row loop_margin; bench ``model`` (``deadband_mv``).
   * - L3
     - On the extracted quartet at ss the held decision settles up to 676 ps after its rising clock,
       after the fall at which deser4 captured it, so the lane read 89 errors in 256 bits with an inner
       eye of 110.8 mV.
     - PRBS errors at ss
     - deser4 captures at the rising clock and the divider runs on clk_odd (``doc/failures.rst``,
       section 12).
     - Lane rows prbs_corners and prbs_bits at ss; bench ``dqs`` (``divider_start``).
   * - L4
     - At ss the slicers of S10 and S11 (codes 59 and 76) add a memory of their own, so that no instant
       and threshold at the CTLE output explain their decisions, and the lane on the logic's codes loses
       2 to 7 bits in 256 on the extracted quartet. The slicer clock's edge is not the cause: under the
       lane's own clock the aperture is -89.5 ps at code 48 against the offset bench's -59 ps (python3 -m
       arox.aperture --corner ss, 2026-12-21, extracted layout). The lane transient's own clocks were
       54 ps late at tt at its 40 ps step (``doc/attempts/ci_cpu_3.md``).
     - PRBS errors at ss
     - The lane transient runs at a 10 ps largest step, which put the clocks 54 ps late at 40 ps
       (``doc/failures.rst``, section 13); the lane then reads 0 errors at tt, ss and ff
       (``doc/attempts/prbs_ss_extracted_5.md``).
     - Lane rows prbs_corners and prbs_bits; ``make aperture`` (``tests/test_aperture.py``).
