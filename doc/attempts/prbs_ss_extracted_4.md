# PRBS at ss on the extracted quartet, attempt 4: aperture under the lane's clock

## 1 Design

Attempt 3 left the model's sampling instant as the suspect, because its aperture run clocks the slicer
with a sharp bench inverter. A bench of its own (`make aperture`, arox/aperture.py, benches/aperture.sp)
measures the aperture as the lane clocks it: clock_buffer driven at dqs_late, the even RX_PHASE with the
extracted quartet, its DACs, error slicer and deser4, the odd phase's clock pins as the strobe bench loads
them, and the lane's wires on the clock, deser clock and CTLE output nets. The front end sits at its
calibration point and a 20 mV step in series with the CTLE outputs crosses the threshold of code 48 at 31
instants from 300 ps before to 300 ps after clk_even's 50 % rise. A pilot run of four clocks finds
clock_buffer's delay first, so that the steps straddle the rise.

## 2 Runs

- `python3 -m arox.aperture --corner ss`, 2026-12-21, extracted layout (DAC transfer of the same run).
- The probe run of attempt 1 (`python3 -m arox.lane --corner ss` on the logic's codes with the summer and
  slicer outputs of both quartets saved, 132 ns), read again for every even-phase decision of each slicer
  against the CTLE output at instants from 200 ps before to 300 ps after the clock's crossing.

## 3 Figures

The aperture under the lane's clock is -89.5 ps at ss and code 48, against -59 ps from the offset bench's
aperture run. The clock edge therefore does not move the instant later, and the model's instant would move
30 ps earlier, not 120 ps later.

The probe run shows where the slicers part from the model. For each slicer the table gives the widest
separation, over every instant, between the lowest CTLE output decided 1 and the highest decided 0. A
positive separation means that one instant and one threshold at the CTLE output explain every decision.

| Slicer | code | DAC threshold (mV) | best instant (ps) | separation (mV) |
|--------|------|--------------------|-------------------|-----------------|
| s00    | 12   | 26.7               | -60               | 164.8           |
| s01    | 34   | 75.5               | -60               | 164.8           |
| s11    | 59   | 129.4              | +80               | 1.9             |
| s10    | 76   | 165.4              | +190              | -34.1           |

## 4 Outcome

Not met, and the bench is kept as `make aperture` (outside CI). The clock edge is not the cause. At the low
codes the slicers act on the CTLE output as the model assumes, and at the codes of S10 and S11 they do not.
Two causes remain open, and the probe run cannot tell them apart.

- The summer output that carries the DAC current sits lower as the code rises (sp reaches down to 0.69 V
  at code 76 against 0.81 V at code 12 in the probe run). This is the code-dependent common mode of
  thr_dac, which adds a memory of its own to the slicers of high thresholds.
- The lane transient itself placed the slicer clocks late. Its largest step of 40 ps let the strobe's
  edges gather a timing error through the delay line and clock_buffer, 54 ps late at tt against a run at
  5 ps (60 bits on the codes of the clean-clone CI run of 7d64909, 2026-12-21, extracted layout). A late
  clock with a spread of about 10 ps from edge to edge matches the lost bits (a 1 before a 0), and S10
  and S11 have the least margin to lose. The lane now runs at a 10 ps largest step (5 ps late).

The best figure stays attempt 1's: 2 errors in 256 bits at ss on the logic's codes.
