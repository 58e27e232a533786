# CI CPU time, attempt 3: the strobe job of bench model

## 1 Design

Bench model reads four things from the strobe job: the delay of every code to clk_even and clk_odd, the
deser delay and the jitter under VDD noise. The old job ran the dqs bench's pilot and its main run up to
the end of the noisy burst. At tt that main run held 11,317 time points over 88.4 ns, and the pilot 2,249
over 21.2 ns. The step sat at its 10 ps maximum for most of both runs, and the PWL corners of the code bits,
the DQS inputs and the noise samples added 10 to 40 %, so the CPU follows the simulated time at 23 to 27
ms a point. The main run spent its points as listed below.

| Part of the main run, tt           | Time     | Points |
|------------------------------------|----------|--------|
| six periods at code 0              | 7.8 ns   | 856    |
| nine levels and three check codes  | 30.0 ns  | 4,298  |
| idle strobe and preamble           | 13.8 ns  | 1,538  |
| four skipped noisy periods         | 5.0 ns   | 626    |
| 20 judged edges and the tail       | 31.9 ns  | 3,998  |

The job now has a run of its own, `arox.dqs.model_strobe()`. It holds code 0 for four periods and then
the six levels 0, 20, 40, 80, 120 and 160, builds the levels between them linear in the code, and starts
the noise once the last level's clk_even edge has left the path. The check codes, idle strobe, preamble
and supply step stay in the dqs bench. The 20 judged edges see the same noise at the same time after
the first of them as in the dqs bench, because the noise now takes its phase origin apart from its
start. The pilot runs at a 40 ps maximum step, since it only places the load switching and the noise,
and the switching is still checked against the edges of the run itself. The dqs bench is unchanged. Its
run at tt printed the figures of the README again (step 12.47 ps, range 1772.2 ps, jitter 13.23 ps,
duty 3.28 ps, misfit 1.68 ps). Level 20 is run because at ff the first load adds 4 ps less than the
others, and five levels without it left code 22 2.2 ps from the nine-level delay.

## 2 Runs

At tt and ss `python3 -m arox.model --corner CORNER` ran before and after, on 2026-12-21, with the
schematic levels and the extracted quartet, on a machine shared with four other workers. The runs before
used two workers, those after one, with both corners side by side. At ff the old job
(`characterise(supply_step=False)` of the previous commit) and the new one were started by hand side by
side. The dqs bench ran once at tt after the change (`python3 -m arox.dqs --corner tt`).

## 3 Figures

Values written to model_params.txt and printed by bench model are listed below.

| Figure                                | tt before | tt after | ss before | ss after | ff before | ff after |
|---------------------------------------|-----------|----------|-----------|----------|-----------|----------|
| largest change of a code's delay (ps) |           | 1.74     |           | 1.73     |           | 2.01     |
| deser_delay (ps)                      | 375.60    | 375.56   | 508.45    | 507.51   |           |          |
| jitter_ps (6 ps included)             | 14.53     | 13.81    | 16.41     | 16.84    |           |          |
| strobe jitter alone (ps)              | 13.23     | 12.44    | 15.27     | 15.73    | 11.00     | 10.72    |
| dqs_code                              | 141       | 85       | 92        | 139      |           |          |
| margin_mv                             | 77.14     | 76.48    | 75.65     | 71.71    |           |          |
| margin_mv, training of the run before | 77.14     | 77.57    | 75.65     | 75.41    |           |          |
| largest change of a trained threshold |           | 9.5 mV   |           | 6.5 mV   |           |          |
| ngspice points, pilot and main        | 13,566    | 8,471    | 14,066    | 8,729    | 13,557    | 8,353    |
| ngspice CPU of the job (s)            | 364.5     | 188.9    | 377.6     | 181.5    | 353.5     | 217.5    |

Every other line of model_params.txt is unchanged. The deser delay at ff is that of the strobe job
alone (227.55 and 227.21 ps, the model adds the same aperture to both). The delays differ on average by
-0.4 to +0.3 ps and at single codes by up to 2.0 ps, as the single readings of a level scatter with the
time steps (the two rises of one code in the old run differ by up to 1.3 ps). The jitter follows the
quiet delay of code 160, because the burst's mean deviation (about -10 ps) dominates its rms.

Training moves far more than these figures. It was rerun on the old tt parameter file with every delay
0.2 ps shorter, 0.2 ps longer and 1.0 ps longer, and with the jitter 0.1 ps larger. These gave dqs_code
141, 84, 85 and 141, trained codes up to 5 apart (a code is about 2.6 mV), and margins of 77.07, 72.73,
74.63 and 79.40 mV. The margin of the new parameter file with the old training is therefore the figure to
compare, and it moved by +0.43 mV at tt and -0.24 mV at ss.

The CPU of one job depends on the machine's load, which was lower for the runs after at tt and ss: the
other jobs of bench model took 22 % less CPU in them than in the runs before. Taken at equal load, the
job's CPU falls by about a third, as its points fall by 38 %. With five levels, the old and the new job at
tt started side by side took 309.3 s (pilot 50.0, main 259.3) and 229.4 s (pilot 37.1, main 192.3), and
at ff 353.5 s and 249.3 s. The six-level job at ff ran later, beside the one at tt. A
point of the 40 ps pilot takes 40 to 49 ms against 23 to 30 ms in the main run, and a point of the noisy
burst, with its noise samples every 0.2 ns, costs more than one of the idle strobe.

B sources for the supply and the code bits, whose corners are no breakpoints, cut the main run's points
at tt by 15 % (6,084 against 7,140, five levels) while its CPU stayed at 162 s against 164 s, and they
lengthened every delay by 0.4 to 2.3 ps (1.5 ps on average). They were not taken.

The jitter is linear in the noise. At tt each edge's deviation is -6.0 ps per mV of the mean VDD noise
from 2.0 to 6.75 ns after its DQS edge (R2 = 0.998), and at ss -7.5 ps per mV from 2.0 to 8.0 ns (R2 =
0.949). Over 200 seeds of that fit, the 20-edge figure spreads by 26 % at tt and 28 % at ss, a 16-edge
figure by 28 and 30 %, and a 10-edge one by 34 and 37 %. The first 10 and 16 judged edges of the old run
give 9.83 and 12.16 ps at tt, and 12.13 and 15.85 ps at ss. The margin falls by about 0.35 mV per ps of
strobe jitter at tt and 0.6 mV per ps at ss.

## 4 Outcome

Not met: the job takes about 190 to 240 CPU seconds at tt against the target of 90, about a third
less than before, and bench model 10.7 to 13.5 CPU minutes against 5. What is left is set by the 20 judged edges
(25 ns, about 3,100 points), the levels, and the line delay that the noise and the run's end must wait
for. A burst of 10 edges would save about 1,300 points (30 to 35 s) at a spread of 34 % instead of 26 %.
It was not taken, because it would change the jitter by a quarter at tt. The largest delay change, 2.01
ps at code 22 at ff, is at the 2 ps tolerance, and the trained thresholds cannot be held to 1 mV
by any new run, as the training reruns above show.
