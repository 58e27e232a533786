# PRBS at ss on the extracted quartet, attempt 5: the lane transient's time step

## 1 Design

A profile of the lane's transient found its slicer clocks late by the simulator's own error. At the
40 ps largest step the strobe's edges gather the truncation error of every delay cell and of
clock_buffer, so clk_even and clk_odd rose 54 and 52 ps late at tt against a run at 5 ps, while the
CTLE output agreed within 2 mV (doc/failures.rst, section 13). The strobe bench, from which the model
takes its delays, runs at 10 ps. A late clock in the lane makes the slicers decide later than the
trained DQS code intends, which is the signature of the lost bits (a 1 before a 0, against S10 and S11).
The lane transient now runs at a 10 ps largest step, 5 ps late against the 5 ps run. No circuit changed.

## 2 Runs

`python3 -m arox.lane --corner tt|ss|ff --jobs 2 --segments 1`, 2026-12-21, extracted layout for the
quartet, with bench model's own strobe run and the quartet's parallel fingers merged.

## 3 Figures

| Figure                   | tt     | ss     | ff     |
|--------------------------|--------|--------|--------|
| dqs_code                 | 29     | 139    | 43     |
| errors in 256 (295 simulated) | 0 | 0      | 0      |
| eye_height_mv            | 171.30 | 116.02 | 206.60 |
| eye_width_ui             | 0.828  | 0.695  | 0.789  |
| dqs_offset_ps            | 14.6   | 4.9    | -24.4  |
| model_error_pct          | 15.87  | 77.61  | 3.69   |
| PRBS transient, CPU s a bit | 5.54 | 5.17  | 5.75   |

Before, at the 40 ps step (clean-clone CI of 7d64909): 0, 6 and 0 errors, dqs_offset_ps 63.5, 39.1 and
39.1.

## 4 Outcome

Met at tt, ss and ff on the logic's codes. The DQS code now lies within 25 ps of the transistor eye's
centre at every corner. The model's eye at ss still stands far above the transistor eye
(model_agreement), and the code-dependent common mode of thr_dac stays open for that row.
