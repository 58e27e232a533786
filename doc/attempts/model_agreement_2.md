# Model agreement, attempt 2: sampling instant at DAC code -48

## 1 Design

The offset bench showed that the slicer's sampling instant moves with its DAC code, because the DAC
current that one summer output carries alone changes that output's timing. At ss the aperture with a
20 mV step is -39.0 ps at code 0 and +60.9 ps at code 64 (code pins held by sources). The model bench
measured the aperture at code -48, the offset bench's sign register clearing to negative, with the step
centred on the threshold of the DAC transfer bench at that code.

## 2 Runs

`python3 -m arox.lane --corner ss --jobs 4` and `--corner ff`, 2026-12-20, schematic view, 256 bits each.
tt was not run in this form.

## 3 Figures

| Figure            | ss        | ff        | Limit         |
|-------------------|-----------|-----------|---------------|
| sampling_delay_ps | -79.1     | -61.9     |               |
| errors            | 11        | 0         | 0             |
| eye_height_mv     | 125.17    | 213.54    | at least 60   |
| model_error_pct   | 81.16     | 11.18     | at most 20    |

## 4 Outcome

Unmet, and worse at ss. The instant at a negative code moves the other way (-79 ps at ss), while every
trained threshold of the three corners is positive (20 to 75 codes).
