.. ==============================================================================
.. crossed.rst : block benches at the crossed corners
.. ==============================================================================

Crossed corners
===============

The crossed corners of ``arox/corners.py`` (``CROSSED``) set process against temperature, passives against
transistors, and VDD against VDDQ at opposite ends of their 5 %. They run outside CI. Each section below
gives the figures of one block's benches at every crossed corner, what failed and what was mended.

``make crossed`` runs the front-end operating point, the dqs, dac, offset (four seeds) and decision benches at
every crossed corner, one log each in ``build/crossed``, and lists every failure at the end. The figures below
come from the separate runs that each section names, not from one ``make crossed`` run.

1. Slicers: threshold DAC and offset
------------------------------------

The threshold DAC bench (``python3 -m arox.dac``) ran once at every crossed corner on 2026-12-20, with
``SIGNOFF_CORNER`` set to the corner, on the schematic netlists. Those runs read each code's first input step
3 ns after the code change; the locked-corner runs of ``doc/blocks/slicer_frontend.txt`` read it after 6 ns.
The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
     - vddq_high
     - vddq_low
     - Limit
   * - Largest step (mV)
     - 2.549
     - 2.570
     - 2.506
     - 3.683
     - 2.486
     - 2.827
     - at most 4
   * - Range at +-100 codes (mV)
     - 216.6
     - 237.7
     - 202.0
     - 266.2
     - 225.5
     - 256.9
     - at least 200
   * - Reach at +-255 codes (mV)
     - 442.7
     - 547.3
     - 390.1
     - 672.8
     - 486.1
     - 605.5
     - plan: at least 350
   * - Reversals
     - 0
     - 0
     - 3
     - 0
     - 0
     - 0
     -
   * - Longest settling of a one-code step (ns)
     - 2.55
     - 2.41
     - 7.57
     - 1.98
     - 2.34
     - 2.03
     - 10
   * - Largest glitch (mV)
     - 289.8
     - 322.1
     - 201.8
     - 423.9
     - 308.0
     - 380.3
     -
   * - CTLE output common mode (V)
     - 1.121
     - 1.121
     - 1.112
     - 1.246
     - 1.118
     - 1.241
     -
   * - CPU time (min)
     - 2.48
     - 2.33
     - 1.85
     - 1.46
     - 1.66
     - 2.56
     -

Every row of the specification holds at every crossed corner. At ss_rc_low the range is 202.0 mV against
the limit of 200 mV, the closest of any corner, and the DAC reverses three times beyond the training clamp
(191 to 192 by 2.7 mV, -191 to -192 by 3.5 mV and -223 to -224 by 0.4 mV), where the summer side that takes
the current nears its compliance. Inside the clamp its steps lie between 1.36 and 2.51 mV. The settling of
7.57 ns at ss_rc_low (127 to 128) is the longest of all corners and still inside one word clock. Nothing
was changed for the crossed corners.

The offset bench (``python3 -m arox.offset --corner CORNER --samples 4``) ran once at every crossed corner
on 2026-12-20 with seeds 1 to 4, not the 16 of the locked corners, to fit the run into the time available.
Four samples prove nothing about yield. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
     - vddq_high
     - vddq_low
     - Limit
   * - Worst offset after trim (mV)
     - 1.75
     - 2.75
     - 1.75
     - 3.38
     - 1.75
     - 4.00
     - at most 15
   * - Worst offset before trim (mV)
     - 27.50
     - 32.50
     - 27.50
     - 37.50
     - 27.50
     - 32.50
     - 
   * - Worst hysteresis (mV)
     - 0.50
     - 0.00
     - 0.50
     - 1.25
     - 0.00
     - 0.50
     - 
   * - CPU time of 4 samples (min)
     - 2.58
     - 2.38
     - 2.52
     - 3.04
     - 2.64
     - 2.73
     - 

Every sample holds the row slicer_offset, the worst being 4.00 mV at vddq_low. Residuals beyond 3 mV
(ff_rc_high seed 1 and vddq_low) fall in the 2 mV steps of the ramps, so their offset and hysteresis are
read to about 1 mV only.

Two faults were found and mended on the locked corners before these runs. At ss the trim search read the
slicer 0.5 ns after the clock and met a decision that had not yet regenerated, so q is now read 1.125 ns
after the clock. At ff seed 14 has a raw offset beyond 40 mV and is left 4 mV from its threshold after the
trim, both beyond the ramps that measured them, so the run failed. The ramps after the trim now
reach +-15 mV (0.5 mV steps inside +-3 mV, 2 mV beyond), and the raw ramp +-60 mV.

2. Front end: termination, VREF, bias and CTLE
----------------------------------------------

The front end's shortest bench, ``python3 -m arox.frontend --corner CORNER --bench dc`` (operating points,
two-point gains and ac response of ``benches/frontend_dc.sp``), ran once at every crossed corner on
2026-12-20 with ``SIGNOFF_DIR=/work/runs/frontend``, on the schematic view with the converged
CHANNEL_DQ3 of that date, taking 0.07 to 0.41 CPU minutes each. The block bench transient and the noise
bench ran at tt, ss and ff only. The figures are listed below. The POD centre is the mean of the pad
levels with the DRAM driver high and low, and the gains are from the pad to outp - outn.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD / VDDQ (V)
     - Pad low (V)
     - vref - POD centre (mV)
     - Largest pad-side forward bias (mV)
     - Tail vds - vdsat at the pad low (mV)
     - Gain near vref
     - Gain, 0.70 to 0.75 V
     - Gain, 50 mV above the pad low
     - Gain, 50 mV below the pad high
     - Peaking at 800 MHz (dB)
     - Power-down current (uA)
   * - ss_cold
     - 1.71 / 1.71
     - 0.680
     - +13.5
     - -0.55
     - 3.7
     - 0.527
     - 0.242
     - 0.180
     - 0.405
     - 6.98
     - 0.0001
   * - ff_hot
     - 1.71 / 1.71
     - 0.789
     - -39.7
     - -0.51
     - 126.3
     - 0.463
     - 0.345
     - 0.403
     - 0.347
     - 4.78
     - 9.98
   * - ss_rc_low
     - 1.71 / 1.71
     - 0.789
     - -40.2
     - -0.52
     - 49.2
     - 0.488
     - 0.336
     - 0.416
     - 0.378
     - 5.32
     - 0.181
   * - ff_rc_high
     - 1.89 / 1.89
     - 0.700
     - +40.3
     - -0.60
     - 115.5
     - 0.557
     - 0.111
     - 0.111
     - 0.375
     - 7.27
     - 0.003
   * - vddq_high
     - 1.71 / 1.89
     - 0.770
     - +5.9
     - -0.58
     - 110.1
     - 0.500
     - 0.142
     - 0.277
     - 0.232
     - 6.02
     - 0.013
   * - vddq_low
     - 1.89 / 1.71
     - 0.711
     - -1.9
     - -0.52
     - 28.1
     - 0.515
     - 0.385
     - 0.400
     - 0.430
     - 6.18
     - 0.012

No pad-side junction of the CTLE is forward biased at any corner (the closest sits 0.5 mV reverse biased),
and at vddq_high and vddq_low vref stays within 5.9 mV of the POD centre, so vref_gen on VDDQ and the cal
switch in the VDDQ well work with VDD and VDDQ at opposite ends of their 5 %. With cal asserted and the pad
at 1.89 V (vddq_high), the M1 gate stays within 0.02 mV of vref, so the pad switch is off. The pad-side tail
stays in saturation at every corner. Nothing was mended at these corners. The cases below are listed as
unmet, each with its cause where it is known.

- ss_cold. The gain over 50 mV above the pad low is 0.34 of the gain near vref (0.46 from 0.70 to
  0.75 V), with the tail only 3.7 mV above vdsat. An nfet_01v8_lvt pair (tail 54 mV above vdsat) and a
  pair of W = 30 um (13 mV) were tried on the same bench and give 0.38 and 0.37, which points to the
  pair's full steering at a pad low of 0.68 V, 0.53 V under vref, rather than the tail. Neither change
  was kept.
- ff_hot, ss_rc_low and ff_rc_high. vref sits 40 mV off the POD centre, because the pad low follows the
  ratio of the driver to odt48 while vref follows VDDQ alone. At ff_rc_high this drives the lows into the
  CTLE's limit, and the gain over 50 mV above the pad low falls to 0.20 of the gain near vref.
- vddq_high. The gain over 50 mV below the pad high is 0.46 of the gain near vref, with the pad high at
  1.89 V on a CTLE at a VDD of 1.71 V. Its cause has not been analysed.
- ff_hot. The power-down current of ctle, vref_gen and bias_gen is 10 uA, of which the ctle draws 9.85 uA.
  No limit applies to it.

3. Strobe path
--------------

The strobe testbench (``python3 -m arox.dqs --corner CORNER``, doc/blocks/clocking.txt, section 3) was run
once at each crossed corner on 2026-12-20, on schematics with junction areas and estimated wire loads and
the clock_buffer of twice the output drive (doc/failures.rst, section 6). The figures of the six runs are
listed below.

==============  =======  =======  =========  ==========  =========  ========
Figure          ss_cold  ff_hot   ss_rc_low  ff_rc_high  vddq_high  vddq_low
==============  =======  =======  =========  ==========  =========  ========
step_ps         15.41    11.98    14.98      10.89       13.23      11.61
range_ps        2267.8   1675.3   2128.9     1510.0      1901.8     1664.4
reversals       0        0        0          0           0          0
duty_ps         16.12    15.52    37.06      9.13        17.39      12.78
ps_per_mv       11.130   4.927    7.868      4.253       7.454      4.874
jitter_ps       21.59    11.35    15.54      11.36       15.13      11.09
drift_ps        199.7    110.3    153.7      94.9        144.0      109.6
idle_edges      0        0        0          0           0          0
misfit_ps       0.82     1.46     0.83       1.42        1.06       1.64
divider_start   2        2        2          2           2          2
deser_delay_ps  360.1    249.9    356.8      206.9       297.2      250.3
==============  =======  =======  =========  ==========  =========  ========

Every delay row is met at the six corners: the largest step is 15.4 ps (ss_cold), the smallest range
1510 ps (ff_rc_high) and no step reverses. No corner shows a clock edge while both pads idle at VDDQ, and
deser_clk first rises on the second clk_even rise after the release everywhere. ff_rc_high, which stopped
on its 2 ps check with the earlier clock_buffer (a check code 2.2 ps off its delay built from the levels),
now passes with a misfit of 1.42 ps. ss_cold is the worst corner for the supply: 11.1 ps per mV, 21.6 ps
rms of jitter under the 5 mV rms noise and 200 ps of drift for 20 mV and 10 C. The duty-cycle error
reaches 37.1 ps at ss_rc_low against the plan's 20 ps (32.2 ps at ss, listed as duty_error).

4. Decision path
----------------

The decision testbench (``python3 -m arox.decision --corner CORNER``, doc/blocks/decision.txt, section 2)
was run once at each crossed corner on 2026-12-20, on schematics with the sel_mux of 10 um tristate pfets
and the weak keeper (doc/failures.rst, section 6). Both phases decide every three-bit pattern with samples
between the thresholds. The figures are listed below.

================  =======  =======  =========  ==========  =========  ========
Figure            ss_cold  ff_hot   ss_rc_low  ff_rc_high  vddq_high  vddq_low
================  =======  =======  =========  ==========  =========  ========
errors            0        0        0          0           0          0
loop_ps           502.8    410.0    541.7      306.7       447.3      375.9
loop_margin_ps    72.2     165.0    33.3       268.3       127.7      199.1
slicer_ps         202.8    154.4    209.5      122.9       173.0      151.8
slicer_2mv_ps     261.6    172.7    234.2      138.4       202.9      166.6
================  =======  =======  =========  ==========  =========  ========

Row decision_patterns holds at every crossed corner. The loop from the slicer clock through sel_mux to the
held decision leaves 33 ps of the UI, less the 50 ps allowed for clock edge spacing, at ss_rc_low, the
least of any corner, locked ones included (27.6 ps at ss).
