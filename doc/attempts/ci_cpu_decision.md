# CI CPU time: the decision bench

## 1 Design

The decision bench runs at tt, ss and ff in every CI run. Its runs were profiled at tt on the extracted
quartet, each ngspice process timed from its own rusage. The pattern transient took 281 of 337 CPU
seconds. It wrote 4,016 time points over 18.4 ns, 3,461 of them at the 5 ps maximum step and 305 in the
1.5 ns lead-in, so the maximum step set its cost. Its set-up took about 10 s (6.9 s of subcircuit and
parameter expansion) and its operating point 187 Newton iterations with gmin stepping. The threshold DC
sweep took 46 s for 201 points in 22,375 Newton iterations. At tt its warm-started Newton failed on 102 of
the points and each of them fell back to gmin stepping. At ss only 6 points fell back, and at ff 188. The
three slicer runs took about 3 s each.

Three changes were made, none of them to a circuit, pattern, decision or check:

- The pattern transient runs with a maximum step of 15 ps. Its decisions need only correct bits, and its
  loop delay is timed by linear interpolation between the simulated points.
- The data inputs of the pattern run are B sources of the same piecewise-linear wave. The corners of a PWL
  source are breakpoints, at which ngspice restarts at first order with a tenth of its step, and the data
  corners fall 370 to 450 ps after each clock edge, inside the decisions that are timed. The clocks stay
  PWL sources, whose breakpoints hold the step small on the timed clock edges.
- The threshold sweep goes straight to gmin stepping at every point (`.option noopiter`). This took 10,464
  iterations at tt against 22,375, 9,416 at ss against 9,527, and 26,833 at ff against 45,190, and the swept
  outputs agree within 2.6 uV.

The slicer runs keep their 5 ps step. The bench now fails on a table that holds NaN or inf or has no rows.

## 2 Runs

`python3 -m arox.decision --corner tt` and `--corner ss`, before and after, 2026-12-21, extracted quartet,
on a machine under a load of 5 to 9. The after run at ff was made too. The ff reference at 5 ps is the
pattern deck of the after run with its transient line set back to a 5 ps step and PWL inputs, and the ff
threshold deck without noopiter, each run alone on the same day. Variants of the pattern deck were run
alone at one corner each.

## 3 Figures

The printed figures before and after are listed below.

| Figure               | tt before | tt after | ss before | ss after | ff 5 ps | ff after |
|----------------------|-----------|----------|-----------|----------|---------|----------|
| threshold_00_mv      | -63.58    | -63.58   | -59.28    | -59.28   | -69.80  | -69.80   |
| threshold_01_mv      | -22.05    | -22.05   | -20.57    | -20.57   | -24.21  | -24.21   |
| threshold_10_mv      | 22.05     | 22.05    | 20.57     | 20.57    | 24.21   | 24.21    |
| threshold_11_mv      | 63.58     | 63.58    | 59.28     | 59.28    | 69.80   | 69.80    |
| r1_cases             | 2         | 2        | 2         | 2        |         | 2        |
| errors of decisions  | 0 of 25   | 0 of 25  | 0 of 25   | 0 of 25  | 0 of 25 | 0 of 25  |
| loop_ps              | 530.9     | 531.2    | 615.7     | 616.3    | 397.4   | 397.1    |
| loop_margin_ps       | 44.1      | 43.8     | -40.7     | -41.3    | 177.6   | 177.9    |
| slicer_ps            | 161.2     | 161.2    | 209.5     | 209.5    |         | 122.9    |
| slicer_2mv_ps        | 182.7     | 182.7    | 234.2     | 234.2    |         | 138.4    |
| pattern points       | 4,016     | 1,449    | 4,016     | 1,449    | 4,016   | 1,449    |
| CPU, pattern (s)     | 281.1     | 121.0    | 227.9     | 107.3    | 274.5   | 123.7    |
| CPU, thresholds (s)  | 45.7      | 17.5     | 11.5      | 19.4     | 66.0    | 33.6     |
| CPU, slicers (s)     | 9.3       | 9.5      | 9.8       | 8.1      |         | 9.1      |
| CPU, bench (minutes) | 5.6       | 2.47     | 4.15      | 2.25     |         | 2.77     |

The slicer decks are unchanged and gave identical tables. Against the 5 ps run, the delay of every loop
window moved by at most 0.82 ps at tt, 0.69 ps at ss and 1.99 ps at ff, and every clock crossing by at most
0.10, 0.18 and 0.60 ps. The CPU of one deck varies with the load of the machine: the same threshold deck
took between 15.6 and 20.8 s at tt, and between 11.5 and 23.9 s at ss at equal iteration counts.

The variants that were not taken are listed below, each against the 5 ps run of its corner.

| Variant                            | Corner | Points | CPU (s) | loop_ps moved | Worst window |
|------------------------------------|--------|--------|---------|---------------|--------------|
| 20 ps, PWL inputs                  | tt     | 1,277  | 107     | +0.1 ps       | 2.12 ps      |
| 20 ps, PWL inputs                  | ss     | 1,277  | 95      | +0.7 ps       | 0.90 ps      |
| 20 ps, PWL inputs                  | ff     | 1,277  | 128     | +1.5 ps       | 2.22 ps      |
| 50 ps, PWL inputs                  | tt     | 898    | 84      | +3.5 ps       | 7.85 ps      |
| 20 ps, trtol 1                     | tt     | 1,802  | 183     | 0.0 ps        | 1.16 ps      |
| 20 ps, B source inputs             | ff     | 1,136  | 116     | +1.6 ps       | 2.22 ps      |
| 18 ps, B source inputs             | ff     | 1,223  | 119     | +0.4 ps       | 1.99 ps      |
| 15 ps, PWL inputs                  | ff     | 1,575  | 119     | -0.2 ps       | 1.97 ps      |

For the threshold sweep, itl2 of 10 or 200, itl1 of 10, looser reltol, abstol or vntol, 1 kohm instead of
1 Mohm to the input common mode and the sparse solver left the number of failing points at tt unchanged.
A summer alone, without its DAC, fails in the same way, so the cause lies in the summer's devices at tt and
was not found further. A gminfactor of 100 took more iterations.

## 4 Outcome

Met at tt, narrowly: the bench took 2.47 CPU minutes at tt against 2.5, 2.25 at ss and 2.77 at ff, down
from 5.6 and 4.15 at tt and ss. Every printed figure is within 0.6 ps (timing) and 0.01 mV (thresholds)
of its 5 ps run, and every decision is right. The margin to the target is smaller than the run-to-run
spread of the CPU on a loaded machine. A 20 ps step would save about 10 % more and moves the loop at ff by
1.5 ps. The set-up of the pattern deck, about 10 s, and the pattern's operating point are left as they were.
