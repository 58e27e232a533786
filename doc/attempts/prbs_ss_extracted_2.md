# PRBS at ss on the extracted quartet, attempt 2: training order of the levels

## 1 Design

The lane's codes come from the logic's training on the model. A second failing set at ss (the CTLE pair as
a met3 pair) led to a new order of level training in arox_byte (the (a, b) pairs 10, 11, 00, 01, d = 1
first) and a re-adapt that starts at 4 codes. The lane was run again on the codes of that logic.

## 2 Runs

`python3 -m arox.lane --corner ss --jobs 4 --segments 1`, 2026-12-20, extracted layout, the design of
attempt 1 with the new logic.

## 3 Figures

| Figure          | attempt 1 | attempt 2 |
|-----------------|-----------|-----------|
| dqs_code        | 139       | 92        |
| errors in 256   | 2         | 6         |
| eye_height_mv   | 111.29    | 109.84    |
| eye_width_ui    | 0.688     | 0.672     |
| dqs_offset_ps   | 14.6      | 39.1      |
| model_eye_mv    | 193.20    | 172.23    |

## 4 Outcome

Six errors, all of the same kind: a 1 before a 0 decided as 0 against S10 or S11 (five), and one 0 after
two ones decided as 1. The DQS code lies within 40 ps of the transistor eye's centre at the instants that
the model takes, so the training is not the cause. The slicers sample later than the model's instant.
