# CI CPU time, attempt 1: the lane transient and the strobe job of bench model

## 1 Design

The lane's PRBS transient was profiled on a 64-bit window at tt (benches/lane.sp, codes of
tests/cases/lane_codes_tt.json, extracted quartet): 2,493 MOSFETs and 14,475 equations, of which the two
quartets hold 708 devices, the ten thr_dac 600, deser4 528 and DELAY_LINE 440. Device evaluation took 77 %
of the transient, at 54 time points a UI with 22 % of the steps rejected and 5.4 Newton iterations a
point. A third of the points sat on the PWL corners of the pattern sources at the UI boundaries. Three
changes were made: the pattern sources became B sources of the same piecewise-linear wave, so their
corners are no breakpoints; the lane transient integrates by the trapezoidal rule; and the strobe job of
bench model stops after the noisy burst and leaves out the supply step and drift run, which the model does
not read (bench dqs keeps them). ngspice's own transient time turned out to be wall time in this build, so
every run now reports its process CPU from rusage.

## 2 Runs

`python3 -m arox.lane --corner tt --jobs 3 --segments 1` on the same codes before and after, and
`python3 -m arox.model --corner tt`, 2026-12-20, extracted quartet, on a machine under a load of about 10.

## 3 Figures

| Figure                    | Before    | After     |
|---------------------------|-----------|-----------|
| errors                    | 0 of 256  | 0 of 256  |
| eye_height_mv             | 164.61    | 165.74    |
| eye_width_ui              | 0.8281    | 0.8359    |
| energy_pj                 | 9.0804    | 9.0978    |
| points a UI               | 54.4      | 31.2      |
| CPU a bit (s)             | about 5.0 | 3.04      |
| bench model (CPU minutes) | 14.4      | 10.6      |

## 4 Outcome

Not met: the transient is at 3.04 CPU seconds a bit at tt against 2, and bench model at 10.6 CPU minutes
against 5. At ff the trapezoidal rule saves about 4 % of the iterations, because ff needs 6 to 10 Newton
iterations a point. Settings that moved a figure were not taken: a trtol of 12 to 40 (clock edges 31 to
63 ps later), the trapezoidal rule in the front-end edge run (responses within 2.6 mV, but the model's
training moves with them), a DAC transfer step of 1 ns (thresholds up to 1.45 mV off).
