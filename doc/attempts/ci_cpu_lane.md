# CI CPU time of the lane's PRBS transient

## 1 Design

The lane transient (benches/lane.sp, extracted quartet) holds 2,493 MOSFETs in 14,475 equations. Each
RX_PHASE holds 951 of them (QUARTET 354 with 796 extracted capacitors, five thr_dac 300, deser4 264, the
error slicer 33), DELAY_LINE 440, clock_buffer 70, bias_gen 36, dqs_rx 27, the CTLE 15 and vref_gen 3.
The bench adds three pod_driver (24 MOSFETs) and the fitted channels (216 and 140 elements). Device
evaluation takes 78 % of the transient's time, the matrix factor 8 % and the solve 3 %.

Runs of 60 bits on the codes of the clean-clone CI run of 7d64909 were profiled at tt and ff. The figures
are listed below, counted by ngspice's rusage.

| Figure                              | tt        | ff        |
|-------------------------------------|-----------|-----------|
| time points a UI                    | 31.4      | 35.8      |
| rejected points                     | 26 %      | 25 %      |
| Newton iterations a point           | 4.93      | 7.71      |
| operating point, Newton iterations  | 1,407     | 5,691     |
| operating point, CPU seconds        | about 36  | about 140 |

Three causes were found:

1. The step is set by the bench's channel, not by the receiver. The drivers, channels and terminations
   alone, with the lane's stimulus and options, take 1,879 points in 60 bits, as many as the whole lane
   (1,881). With the channels replaced by 40 ohm the same deck takes 970 accepted points and rejects none.
   Raising the T lines' rel from 10 to 1000 changes nothing, and removing the pad capacitors saves 1 %.
   The step is held by the fastest pole pair of the CHANNEL_DQ3 fit (-2.54e10 +/- j2.0e10 per second,
   the series RLC of 48.6 ohm, 0.956 nH and 1 pF in every port), whose charge and flux set the
   truncation error. With that pair taken out, the channel deck takes 1,108 accepted and 186 rejected
   points.
2. At ff the cost is Newton work in the clocked receiver. Iterations a UI stay near 280 however the
   points fall: with the fast channel poles taken out the ff lane takes 25.6 points a UI at 11.4
   iterations a point, at equal CPU. With DQS held idle the ff lane needs 3.4 iterations a point (91 a
   UI), and with the delay_cell stand-in 253 iterations a UI against 276, so the delay line is not the
   main part. No point reaches the limit of 10 iterations (itl4 of 30 gives the same counts).
3. At ff the dynamic gmin stepping of the operating point fails and true gmin stepping finishes it, in
   5,691 iterations. It leaves the deser4 latches of both phases at 0.89 V.

ff thus costs 1.7 times tt through 1.56 times the Newton iterations a point, 1.14 times the points and the
slower operating point.

## 2 Runs

Every run is `benches/lane.sp` written by `arox/lane.py` for 60 bits of the lane's PRBS patterns on the
DQS and slicer codes of the CI run of 7d64909 (dqs_code 141 at tt, 109 at ff), extracted quartet unless
named, one ngspice process each, 2026-12-21. A run folder script varied the deck options, the channel
model file or the stand-ins. Full 295-bit runs of the bench were not made.

## 3 Figures

The variants below were run at tt on 60 bits. Each eye is the smallest distance of 20 sampled bits from
their thresholds (CI thresholds, sampling instants of each run), and each clock shift is the mean change
of the clk_even rises after the release.

| Variant                                  | Points | Iterations | CPU s | Clock shift | Eye (mV) |
|------------------------------------------|--------|------------|-------|-------------|----------|
| lane.sp as it is                         | 1,881  | 9,274      | 275   |             | 216.1    |
| bypass=1                                 | 1,893  | 9,340      | 257   | -2.2 ps     | 214.7    |
| abstol=1e-10, vntol=1e-5                 | 1,891  | 9,155      | 277   | -0.4 ps     | 213.1    |
| DQ3 fit poles bounded to 2e10 per second | 1,574  | 8,026      | 240   | +15.6 ps    | 205.8    |
| both fits bounded to 2e10 per second     | 1,267  | 6,844      | 238   | +30.5 ps    | 193.3    |
| schematic quartet                        | 1,898  | 9,664      | 247   | -10.8 ps    | 209.7    |
| maximum step 20 ps                       | 1,954  | 9,059      | 258   | -29.2 ps    | 231.3    |
| maximum step 10 ps, reltol 1e-3          | 3,848  | 15,355     | 422   | -49.1 ps    | 239.1    |
| maximum step 5 ps, reltol 1e-3           | 7,641  | 28,434     | 757   | -54.4 ps    | 240.8    |

The CPU seconds carry the load of a shared machine (load 8 on 8 cores) and about 47 s of set-up and
operating point. Source stepping of the operating point (gminsteps=0) takes 881 iterations at ff and
1,089 at tt, but it fails at ss, and noopiter saves only 100 iterations at ff.

The fit bounded to 2e10 per second passes the channel's own checks at tt (`arox.channel` comparison and
stability against the converged ladder): victim S21 within 0.020 dB to 2.4 GHz, any S entry within 0.0019,
cursors within 0.69 % of the main cursor, and 17.8 and 18.0 mV over the first and last 100 of 500 bits,
against 0.0075 dB, 0.00046, 0.58 %, 16.7 and 18.5 mV of the present fit (the last two from
doc/blocks/channel.txt, 2026-12-20).

Every change of the time points moves the lane's clock edges. Single edges move by up to 14 ps under
bypass or tolerances that leave the points alone, and the strobe arrives 15 ps later with 16 % fewer
points. Runs with a 10 ps and a 5 ps maximum step and reltol 1e-3 show that the lane's strobe timing
is not converged in the time step. Against the 5 ps run, the lane deck as it is puts clk_even and
clk_odd 54 and 52 ps late, a 20 ps maximum step 25 ps and a 10 ps step 5 ps, while the CTLE output at
the same instants agrees within 2 mV in every run. With a 20 ps maximum step only 18 points of 1,954 are
rejected, against 492 of 1,881, so that run takes 2 % fewer iterations than the lane deck as it is.

At ff a 20 ps maximum step gives 2,102 points with 97 rejected and 13,383 iterations, against 2,146,
545 and 16,545 (19 % fewer iterations, 469 against 555 CPU s), with the clocks 29 and 35 ps earlier.

## 4 Outcome

Not met: the transient stays at 3.41 and 5.85 CPU seconds a bit at tt and ff (CI of 7d64909) against 2,
and no change of the deck was taken. The bench now prints its Newton iterations a point, the share of
rejected points and the operating point's iterations beside the CPU a bit.

The lane's strobe timing carries a numerical error of about 54 ps at tt from the 40 ps maximum step, so
every cut that moves the time points moves the sampling instants, and the lane as it is cannot serve as
the reference for such a cut. A 20 ps maximum step halves the error and takes 2 % fewer iterations at
tt and 19 % fewer at ff, and a 10 ps step leaves 5 ps at 1.6 times the transient's CPU at tt. Either
moves the lane's eye, dqs_offset_ps and model error by more than their tolerances, and it needs full
runs at every corner, so it was not taken here. The error is of the size of dqs_offset_ps at tt
(63.5 ps) and may account for part of the rows model_agreement and prbs_corners.

Bounding the DQ3 fit's poles cuts the transient's iterations by 13 % at tt and 7 % at ff (1,867 points
and 15,327 iterations against 2,146 and 16,545), and bounding both fits cuts them by 26 % at tt, within
the channel's checks. It changes every bench that uses the channel, the model's edge responses and its
training included, and it adds to the strobe's step error. At ff no cut of the points helps while the
clocked receiver needs about 280 Newton iterations a UI. The extracted quartet costs 11 % more CPU than
the schematic one at tt. At ff the lane on the schematic quartet does not start: its operating point
fails under gmin and source stepping.

The lane was then moved to a 10 ps largest step, with full runs at every corner (doc/attempts/ci_cpu_3.md).
