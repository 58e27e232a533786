# CI CPU time, attempt 3: the front-end, DAC and dead-band jobs of bench model

## 1 Design

Four jobs of bench model were profiled at tt, each run alone with its own ngspice process, CPU from the
process's rusage and counts from ngspice's `rusage all`. The front-end edge run (benches/frontend.sp) costs
245 CPU s: about 9.5 s of netlist expansion, an operating point that takes 1,488 Newton iterations because
plain Newton fails and gmin stepping follows, and a transient of 100 UI (a lead of 4 UI and six events of
16 UI) with 2,779 accepted and 444 rejected points at 4.5 iterations a point. The model reads all six
responses over their whole 16 UI. The DAC transfer costs 105 CPU s, of which the first pass over 11 codes
takes 6 s and the sweep of all 511 codes 99 s (41,907 points over 4.6 us, about 45 a code from the 200 ps
step and the rest from the corners of the input steps). The dead band costs 71 CPU s for 1,183 points
over 19.4 ns, seven trials of a bisection from 8 mV down to 0.25 mV. The settle job costs 24 CPU s after the
shared first pass, 3.4 for the sweep of its ten codes and 20.2 for the 120 ns settling run at 10 ps.

Two changes were kept. The front-end edge run now finds its operating point by source stepping alone
(`.option gminsteps=0`), which reaches the same point (outputs within 0.12 uV at tt, ss and ff) in 580 to
780 iterations instead of 1,410 to 1,750. The dead-band run takes a largest time step of 50 ps instead of
25 ps. Its op stays with gmin stepping, which needs 305 iterations there against 651 by source stepping.

Tried and not kept:

- DAC transfer as a DC sweep (code pins and input as B sources of a swept index). Newton fails at almost
  every point of the sweep and each failure falls back to gmin stepping, so the DC sweep ran slower than
  the transient.
- DAC transfer with a largest step of 300 ps and 400 ps. The thresholds moved by at most 0.30 mV (tt) and
  0.28 mV (ss) at 300 ps for 15 % fewer iterations, and by 0.80 mV and 0.53 mV at 400 ps for 20 % fewer.
  The aperture job centres its step on the threshold of code 48, and its 20 ps grid of step instants
  turned a 0.12 mV shift of that threshold at ss into a 20 ps later sampling instant (-59.1 ps against
  -39.1 ps), which moves every strobe delay of the parameter file by 20 ps.
- Code pins of the transfer as B sources: their corners coincide with those of the input, so the run was
  unchanged point for point. The input as a B source leaves no time point at the reads, which then fell
  between points across an input step.
- Device bypass in the front-end run: 13 % less CPU, but the crosstalk responses moved by up to 0.76 mV
  of their 5.8 mV peak. The sampling clocks as B sources: 4 % less CPU, responses moved by 0.45 mV.
- A settling run at a 20 ps step stopped with "Timestep too small" at 72 ns.

The transfer reads every input level 1 ns after its step, while the summer output still settles at the
larger codes: read 0.2 ns earlier, the thresholds at tt move by 2.5 mV in the median and 4.0 mV at most.
Every change of the time step of that run therefore moves the thresholds, and a settled read would move
them by a few millivolts too.

## 2 Runs

Each job was run alone through its own function (`frontend.edge_responses`, `dac.first_pass` with
`dac.transfer`, `dac.settling`, `deadband.measure`) at tt and ss on 2026-12-21, with the extracted
quartet and one ngspice thread a run. The machine was shared with four other workers, so equal runs
differ by up to 20 % in CPU seconds, and the iteration counts are the firmer measure. Bench model's figures
come from its own code (`arox.model.run`) on the blocks of one `characterise()` run at the commit before,
with the front-end responses and the dead band replaced by those of the new runs.

## 3 Figures

The cost of the changed jobs before and after is given below.

| Job                                    | tt before | tt after | ss before | ss after |
|----------------------------------------|-----------|----------|-----------|----------|
| front-end edge run, CPU s              | 245.4     | 250.0    | 204.8     | 192.9    |
| front-end edge run, Newton iterations  | 15,946    | 15,033   |           |          |
| front-end operating point alone, CPU s | 25.6      | 12.7     | 22.4      | 14.7     |
| dead band, CPU s                       | 70.8      | 54.5     | 63.7      | 54.8     |
| dead band, transient iterations        | 5,058     | 4,512    |           |          |

The DAC transfer with its first pass (105.2 CPU s at tt, 134.5 at ss) and the settle job (23.6 and 39.5)
are unchanged.

The figures of bench model before and after are given below.

| Figure           | tt before | tt after | ss before | ss after |
|------------------|-----------|----------|-----------|----------|
| dqs_code         | 141       | 141      | 92        | 92       |
| margin_mv        | 77.14     | 77.09    | 75.65     | 75.65    |
| margin_quiet_mv  | 91.08     | 91.07    | 87.80     | 87.80    |
| margin_single_mv | 35.13     | 35.09    | 11.85     | 11.85    |
| margin_ratio     | 0.847     | 0.847    | 0.862     | 0.862    |
| deadband_mv      | 0.25      | 0.25     | 0.25      | 0.25     |
| model_eye_mv     | 226.50    | 226.43   | 193.04    | 193.05   |
| train_clocks     | 17,586    | 17,586   | 18,371    | 18,371   |

The trained codes of every slicer, noise_mv and jitter_ps are unchanged. In the parameter file the edge
and crosstalk responses moved by at most 0.085 mV at tt and 0.010 mV at ss, and every other line is equal.
The clocked threshold of S11 found by the dead-band search moved from 65.72 mV to 65.46 mV at tt (one
decision of its last 0.25 mV step) and from 62.92 mV to 62.91 mV at ss. At ff the dead band stays at
0.25 mV, its clocked threshold moves from 71.50 mV to 71.99 mV, and the run costs 86.5 CPU s against 91.4
(5,405 transient iterations against 5,708). Its operating point there takes 2,001 iterations of gmin
stepping, which was not tried by source stepping at ff.

## 4 Outcome

Not met: the four jobs cost about 430 CPU s at tt against 150, and the cut is about 900 Newton
iterations of the front-end's operating point and 550 transient iterations of the dead band. The
front-end edge run and the DAC transfer, about four fifths of the four jobs, are set by the length and
step of their transients at equal figures. A cheaper transfer needs a settled read first, which moves the
thresholds by a few millivolts and the aperture job with them.
