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

Not met, and the bench is kept for the record and as `make aperture` (outside CI). At the low codes the
slicers act on the CTLE output as the model assumes. At the high codes of S10 and S11 no instant and no
threshold at the CTLE output explains the decisions, so the slicer path adds memory of its own that grows
with the code. The summer output carrying the DAC current sits lower as the code rises (sp reaches down to
0.69 V at code 76 against 0.81 V at code 12 in the probe run), which is the code-dependent common mode and
sampling instant of the threshold DAC. The fix belongs in thr_dac, which must steer its units between the
summer's sides so that the summer's current and common mode do not depend on the code. The best figure
stays attempt 1's: 2 errors in 256 bits at ss on the logic's codes.
