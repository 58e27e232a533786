# CI CPU time, attempt 3: every bench of the extracted lane

## 1 Design

Each bench was profiled at tt and cut at its cause, and the record of each is in the files named below.
Figures were compared with the runs before the cut, at tolerances of 2 ps for delays and timing, 1 mV
for thresholds and levels and 5 % for noise and jitter.

| Bench or job                  | Cut                                                               | Record             |
|-------------------------------|-------------------------------------------------------------------|--------------------|
| bench model, strobe job       | a run of its own: six load levels, no check codes, idle strobe or supply step, a 40 ps pilot | ci_cpu_strobe.md   |
| bench model, front end        | operating point by source stepping alone                          | ci_cpu_frontend.md |
| bench model, dead band        | 50 ps largest step                                                | ci_cpu_frontend.md |
| decision                      | 15 ps step with B-source data, gmin-stepped threshold sweep       | ci_cpu_decision.md |
| quartet                       | 20 ps clocked step, 50 ps network step, four dither steps         | ci_cpu_quartet.md  |
| every bench on the quartet    | the extraction's parallel fingers merged into one instance        | this record        |
| lane transient                | none; its profile and a step error in the strobe path             | ci_cpu_lane.md     |

Magic writes every finger of a drawn device as its own instance, so the quartet's extraction holds 374
MOSFETs where its schematic holds 198. The benches now simulate it with the fingers that share every
net, model, width and length merged into one instance of m fingers (arox/spice.py simulated_cells(),
arox/netlist.py merge_parallel()). Each finger's drain and source areas and perimeters are summed on the
net they sit on, so the junctions stay as extracted, and every net and capacitor is kept. The quartet
then holds 189 instances.

The lane transient's profile found its clocks 54 ps late at tt at the 40 ps largest step, against a run
at 5 ps. The lane now runs at 10 ps (5 ps late), which costs about 1.5 times the CPU of its transient.

## 2 Runs

2026-12-21, extracted layout for the quartet, schematic for the rest.

- Front-end edge run, `frontend.edge_responses` at tt, one process each, with and without merged fingers.
- The runs of each record above.
- Lane transient, 60 bits at tt on the codes of the clean-clone CI run of 7d64909, at largest steps of
  40, 20, 10 and 5 ps and with other integration settings.

## 3 Figures

| Run at tt                               | before        | after          |
|-----------------------------------------|---------------|----------------|
| front-end edge run, merged fingers      | 225.2 CPU s   | 161.5 and 179.6 CPU s |
| front-end responses, largest change     |               | 0.097 mV       |
| strobe job of bench model               | 309.3 CPU s   | 229.4 CPU s (side by side) |
| decision bench                          | 5.6 CPU min   | 2.47 CPU min   |
| quartet bench (machine loaded)          | 8.69 CPU min  | 4.94 CPU min   |
| lane transient, 60 bits, clock error    | 275 CPU s, 54 ps late | 422 CPU s, 5 ps late |

| Lane transient at tt, 60 bits | CPU s | clk_even late by (ps) |
|-------------------------------|-------|-----------------------|
| trap, reltol 2e-3, 40 ps      | 275   | 54.4                  |
| trap, reltol 2e-3, 20 ps      | 258   | 25.2                  |
| trap, reltol 1e-3, 20 ps      | 269   | 21.5                  |
| trap, trtol 2, 20 ps          | 312   | 16.0                  |
| trap, trtol 1, 40 ps          | 412   | 8.4                   |
| Gear, reltol 2e-3, 40 ps      | 301   | 56.4                  |
| Gear, reltol 2e-3, 20 ps      | 276   | 50.1                  |
| trap, reltol 2e-3, 10 ps      | 422   | 5.2                   |
| trap, reltol 1e-3, 5 ps       | 757   | reference             |

## 4 Outcome

Not met. The cuts save about a third of the strobe job, half of the decision and quartet benches and a
fifth of the front-end edge run, but bench model stays near 10 CPU minutes a corner against 5, and the
lane's transient grows by half to hold its clock timing. The clean-clone `.ci/run` of commit c4ebda4
(2026-12-21) took 291.1 CPU minutes and 57.3 wall minutes on 8 cores, against 285.0 and 59.5 for 7d64909:
bench model 12.8, 12.0 and 14.2 CPU minutes at tt, ss and ff (14.4, 13.5 and 16.4 under the fault), the
lane 40.1, 38.9 and 43.5, the quartet bench 4.43, 3.60 and 4.83, the DAC bench 2.2 to 2.5, the offset
bench 13.1 over 48 seeds and the logic bench 7.5.
