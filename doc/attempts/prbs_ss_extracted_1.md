# PRBS at ss on the extracted quartet, attempt 1: deser4 capture at the rising clock

## 1 Design

With the drawn quartet's extraction in both phases, the held decision d settles up to 676 ps after its
rising clock at ss, while the clock is high for about 645 ps and deser4 captured at the fall. deser4 now
captures at the rising clock, at the end of the window in which sel_mux holds d, and the divider runs on
clk_odd so that words stay even first. The model's deser4 and divider follow.

## 2 Runs

`python3 -m arox.lane --corner ss --own-codes --segments 1`, before and after, and `python3 -m arox.lane
--corner ss --jobs 2 --segments 1` on the logic's codes, 2026-12-20, extracted layout, wire estimates of the
first floorplan with the CTLE pair on met4 (doc/blocks/floorplan.txt).

## 3 Figures

| Run                                   | errors in 256 | eye_height_mv | eye_width_ui | dqs_offset_ps |
|---------------------------------------|---------------|---------------|--------------|---------------|
| own codes, capture at the fall        | 89            | 110.76        | 0.758        | -9.8          |
| own codes, capture at the rise        | 0             | 110.29        | 0.734        | 24.4          |
| logic's codes, capture at the rise    | 2             | 111.29        | 0.688        | 14.6          |

## 4 Outcome

The capture failure is gone, but on the codes that the logic trains on the model two bits are wrong. Both
are a 1 followed by a 0, decided against S10 or S11 (165.6 and 127.7 mV), with the CTLE output 66 and 78 mV
above the threshold at the instant the model samples (59 ps before the clock's 50 % crossing). A probe of
the summer outputs and slicer outputs over the first 132 ns shows the StrongARMs following the sign of
their summer output at about 124 ps after the clock's crossing, about 60 ps after it when referred to the
CTLE output, so the slicers decide on the falling edge of the next bit.
