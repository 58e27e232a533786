# PRBS at ss on the extracted quartet, attempt 3: sharper slicer clocks

## 1 Design

The extracted quartet carries 62 fF of wiring on its clock, against a 24 fF estimate, so clock_buffer's
edges at the slicers are slower (20 to 80 % in about 140 ps at ss). A slower clock edge delays the
StrongARM's effective sampling instant. The last two stages of clock_buffer were widened by 1.6 times
(nfet 16 um and pfet 32 um at the output, 5.76 and 11.52 um before them) in a copy of the design.

## 2 Runs

`python3 -m arox.lane --corner ss --jobs 4 --segments 1`, 2026-12-20, extracted layout, the design of
attempt 2 with the wider clock_buffer (not taken into the design).

## 3 Figures

| Figure          | attempt 2 | attempt 3 |
|-----------------|-----------|-----------|
| dqs_code        | 92        | 93        |
| errors in 256   | 6         | 7         |
| eye_height_mv   | 109.84    | 93.03     |
| eye_width_ui    | 0.672     | 0.625     |
| dqs_offset_ps   | 39.1      | 53.7      |

## 4 Outcome

Not met, and the change was not taken. The model's sampling instant comes from the offset bench's aperture
run, whose slicer clock comes from a kit inverter of 8 um driving one StrongARM and 15 fF, much sharper than
the lane's clock. With a 20 mV step centred on the DAC transfer's threshold the run gives -59 ps at code 48
and -79 ps at code 76 at ss, and -39 ps with steps of 60 or 100 mV (python3 -m arox.offset's aperture,
2026-12-20), while the lane's slicers follow their input about 60 ps after the clock's crossing. The next
step is an aperture run with the lane's own clock edge: the slicer clock driven by a stage of
clock_buffer's size into the clock load of one phase. The best figure is attempt 1's: 2 errors in 256 bits
at ss on the logic's codes.
