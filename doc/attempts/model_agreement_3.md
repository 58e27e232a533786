# Model agreement, attempt 3: sampling instant at DAC code +48

## 1 Design

The aperture run loads a positive sign first, from a decision on a 200 mV input, and then holds the DAC
at +48 codes with the step centred on that code's threshold from the DAC transfer bench. The model and
the lane's eye sample there (+22.3 ps at tt, +20.9 ps at ss, +18.1 ps at ff). The lane's word alignment
leaves out the rises before the divider's release, where a runt first strobe pulse moved them.

## 2 Runs

`python3 -m arox.lane --corner tt --jobs 3`, `--corner ss` and `--corner ff`, 2026-12-20, schematic view,
256 bits compared at each corner.

## 3 Figures

| Figure           | tt        | ss        | ff        | Limit         |
|------------------|-----------|-----------|-----------|---------------|
| errors           | 0         | 0         | 0         | 0             |
| eye_height_mv    | 165.91    | 115.47    | 231.03    | at least 60   |
| eye_width_ui     | 0.828     | 0.672     | 0.859     | at least 0.4  |
| model_eye_mv     | 215.16    | 215.30    | 236.21    |               |
| model_error_pct  | 29.68     | 86.45     | 2.24      | at most 20    |
| dqs_offset_ps    | 97.7      | 73.2      | 53.7      |               |

## 4 Outcome

Met at ff, unmet at tt and ss. The remaining difference is not in the timing: at ss the transistor CTLE
output under PRBS fits 0.915 times the superposed model waveform less 42 mV at its best shift of -5 ps,
the difference being 62 mV below the model during high bits and 22 mV during low bits, with a 10 ns mean
that moves from -72 to -14 mV with the pattern. Edge responses of 16 UI, whose tails are tapered onto the
levels 16 UI after each edge, do not hold this slow, pattern-dependent baseline. Longer responses from
the front-end bench, or a model of the baseline, are the next step. The slicers' instant also moves by
about 1.3 ps a code from one slicer to the next, which a single sampling instant in the model cannot
follow.
