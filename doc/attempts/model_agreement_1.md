# Model agreement, attempt 1: the lane on the logic's codes, sampling instant at code 0

## 1 Design

The lane runs on the DQS code and slicer codes that arox_byte found on the real-number model of the same
corner. The model and the lane's eye both sample at the slicer aperture that the offset bench measures
at DAC code 0 with a 20 mV step (-37.6 ps at tt, -39.0 ps at ss after the clock's 50 % crossing). The
clock_buffer and sel_mux are those of doc/failures.rst section 6 (note "Lane at ss, odd phase").

## 2 Runs

`python3 -m arox.lane --corner tt --jobs 4` and `--corner ss`, 2026-12-20, schematic view, 256 bits
compared at each corner (332 simulated). ff was not run in this form.

## 3 Figures

| Figure           | tt        | ss        | Limit         |
|------------------|-----------|-----------|---------------|
| errors           | 0         | 1         | 0             |
| eye_height_mv    | 182.13    | 121.43    | at least 60   |
| model_eye_mv     | 236.48    | 230.89    |               |
| model_error_pct  | 29.84     | 90.15     | at most 20    |
| dqs_offset_ps    | 92.8      | 48.8      |               |

## 4 Outcome

Unmet. The trained DQS code sat 49 to 93 ps from the transistor eye's centre. At ss the one wrong bit
was right at the CTLE output until 78 ps after the clock, while every right bit needed at least 80 ps, so
the slicers in the lane sample about 120 ps later than the aperture at code 0 says. A run at ss with the
DQS code 8 steps earlier (`--codes`, same codes otherwise) gave 0 errors in 256 bits.
