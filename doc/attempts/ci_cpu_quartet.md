# CI CPU time: the quartet bench

## 1 Design

The quartet bench makes five ngspice runs at each corner. They are the DC sweep of the four summer
thresholds, the clocked threshold search, the input network with the slicers in reset, the judged run over
every pattern and select state, and the dother setup search of the sel_mux latch. At tt the runs took 67,
113, 62, 239 and 40 CPU seconds before the change, 521 s in all.

The judged run held 86 % of its 4016 time points at its 5 ps maximum step, so that step set its cost. It
now runs at 20 ps (1300 points at ss). Against the 5 ps run at tt, a 10 ps step moved the loop margin by
0.05 ps, 15 ps by 0.3 ps, 20 ps by 1.0 ps and 40 ps by 5.1 ps, and the same run took 167, 131, 111 and
82 CPU s. The network run sat at its 20 ps maximum step as well. It now runs at 50 ps, which moves the
predistorted source levels by 0.04 mV at most, where 100 ps moved them by 0.70 mV.

The direct Newton solve fails on every operating point of these decks. Each of the 51 points of the DC
sweep fell back to gmin stepping, and the setup deck went through dynamic and true gmin stepping before
source stepping found its operating point, which took 20 of the deck's 40 s. The decks now skip the direct
solve (noopiter), and the setup deck goes straight to source stepping (gminsteps=0). The DC sweep and the
setup run write the same numbers as before to the last digit. A larger itl2, rshunt, abstol, vntol, gmin or
reltol did not make Newton converge at the sweep points, and the cause was not found.

The threshold search ends in a dither at 1 mV. After the halving down to 1 mV the level lies within 1 mV
of the threshold. Four further 1 mV steps give a rising and a falling flip for every threshold position in
reach as long as the slicer's hysteresis stays below 1 mV, which was checked on a model of the search over
611 positions. Two or three steps fail already at 0.2 mV of hysteresis, and the offset bench reads
0.5 mV on the slicer at tt. The search now takes four such steps instead of five, which leaves 42 clocks of
46. The dither repeats the same two levels in these runs, so the thresholds are unchanged.

The setup search was already a bisection of the dother lead from 128 ps down to 1 ps, nine trials for each
edge direction. A 40 ps maximum step in its run moved the falling setup by 8.2 ps at tt, so the run keeps
its 20 ps step. The patterns, select states, lead-in and checks of every run are unchanged, and the
clocked thresholds now also fail on a missing or non-finite column of their run.

One seed of the offset bench was profiled at tt. Its run took 13.8 CPU s for 3372 accepted and 940 rejected
time points at 4.5 Newton iterations each, and its operating point took 0.15 s. Skipping the direct solve
gained nothing there, and the offset bench was not changed.

## 2 Runs

Every run is `python3 -m arox.quartet --corner CORNER` with its own SIGNOFF_DIR, on the extracted quartet
of this tree, 2026-12-21. The runs before the change used commit 75c764e, and those after it the tree of
this record. The machine carried a load average of about 5 from other work throughout, which adds about
half to the CPU time of the same run on a quiet machine (8.69 CPU minutes at tt against 5.84 in the
clean-clone CI run of 7d64909), and the same deck varied by up to 15 % from run to run. The offset profile is `python3 -m arox.offset --corner tt --samples 2`.

## 3 Figures

The figures of the runs before and after the change are listed below. The clocked thresholds are the same
before and after at every corner (tt -51.70, -11.77, 26.77 and 65.70 mV).

| Figure                      | tt before | tt after | ss before | ss after | ff before | ff after |
|-----------------------------|-----------|----------|-----------|----------|-----------|----------|
| errors                      | 0 of 25   | 0 of 25  | 0 of 25   | 0 of 25  | 0 of 25   | 0 of 25  |
| clock to held decision (ps) | 555.9     | 556.0    | 627.5     | 628.5    | 415.3     | 415.0    |
| loop margin (ps)            | 425.7     | 424.7    | 184.0     | 183.1    | 609.9     | 609.0    |
| setup, rising dother (ps)   | 203.1     | 203.1    | 282.7     | 282.7    | 144.7     | 144.7    |
| setup, falling dother (ps)  | 275.8     | 275.8    | 312.5     | 312.5    | 225.2     | 225.2    |
| input error (mV)            | 0.44      | 0.52     | 0.36      | 0.37     | 0.21      | 0.34     |
| DC sweep (CPU s)            | 67.0      | 50.4     | 56.5      | 24.9     | 76.3      | 39.2     |
| threshold search (CPU s)    | 112.8     | 96.7     | 99.6      | 72.9     | 109.2     | 101.2    |
| network (CPU s)             | 62.4      | 34.5     | 56.2      | 33.9     | 45.8      | 32.4     |
| judged run (CPU s)          | 238.5     | 94.0     | 223.1     | 74.4     | 234.5     | 96.7     |
| setup search (CPU s)        | 40.0      | 20.1     | 18.7      | 12.5     | 24.6      | 12.8     |
| bench (CPU min)             | 8.69      | 4.94     | 7.58      | 3.66     | 8.19      | 4.72     |

## 4 Outcome

Met by the measure of these runs. On the same loaded machine the bench took 57 %, 48 % and 58 % of its
earlier CPU time at tt, ss and ff, which is about 3.3, 2.5 and 3.6 CPU minutes on the CI run's scale against
the budget of 4.5. The figures stay within 1.0 ps of the earlier runs at every corner, every run decided all
25 bits right, and the clocked thresholds and both setups did not move. The judged run is now about a third
of the bench, and the threshold search at 73 to 101 CPU s is the largest run left. Its cost is one
clock of four slicers and the move of the search at a time, and a cut there needs fewer clocks. The DC
sweep still falls back to gmin stepping at each of its points. The offset bench is unchanged.
