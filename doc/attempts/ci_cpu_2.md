# CI CPU time, attempt 2: the block runs of bench model

## 1 Design

Bench model runs nine times in a CI run (tt, ss and ff in bench model itself, inside bench lane, and under
the fault ctle_rs_narrow). Its jobs were profiled at tt with one worker: strobe 313 CPU s (pilot 49, main
264), front-end edges 194, DAC transfer 127, dead band 65, settle 38, offsets 28, operating point 17, aperture
17, noise 15, 813 s in all. The strobe and settle runs are held to their 10 ps maximum step, the DAC
transfer to its 200 ps step, and the front-end edge run needs gmin stepping for its operating point. The DAC
transfer and the settle job ran the same first pass over 11 codes; that pass now runs once and serves both.

## 2 Runs

`python3 -m arox.model --corner tt` and `--corner ss`, one worker, before and after, 2026-12-20,
extracted quartet.

## 3 Figures

The parameter file and every printed figure are identical before and after at tt and at ss (tt: dqs_code
87, margin 63.27 mV, jitter 14.53 ps). The cut saves one run of 5.5 to 7 CPU seconds a corner.

## 4 Outcome

Not met: bench model stays at about 13.5 CPU minutes of ngspice at tt against 5. Each larger cut moved a
figure that the model reads: the strobe run without its three check codes moved the delays by up to 1.6 ps
and the trained DQS code by one UI, a 20 ps strobe step moved the delays by about 20 ps, and a 1 ns DAC step
moved thresholds by up to 1.2 mV. The front-end, strobe and DAC transfer runs, about 630 of the 813 s, are
set by their maximum step and the circuit at equal figures.
