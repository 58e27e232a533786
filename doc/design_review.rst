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
     - The lane's codes come from its own characterisation at that corner; random offsets belong to the
       logic bench and the offset row.
     - Lane bench (characterisation in the same run); row eye_height.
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
