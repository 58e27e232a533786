# AROX read lane

AROX is the read-data receiver slice of a DDR-style memory controller on SKY130. One lane receives a DQ
bit at 1.6 Gb/s with its differential DQS strobe over a lossy, coupled board channel. A CTLE equalises the
line and a speculative four-threshold decision equaliser decides each bit. Each half-rate phase holds four
StrongARM slicers at thresholds S00, S01, S10 and S11, and a mux keeps the one selected by the two previous
decisions, so the trained thresholds cancel the linear post-cursors and their cross term. A DQS delay line
of 160 unary steps places the sampling clocks, and 1:4 deserialisers hand 8-bit words to the logic.

## 1 Block diagram

The data and strobe paths are shown below. Names in capitals are hand-written SPICE levels, the others
xschem leaf cells. The driver and channels are bench blocks.

```
 PRBS7 --> pod_driver --> CHANNEL_DQ3 --> pad --+-- odt48 (to VDDQ)
 PRBS9/11 neighbours (34 ohm) --^                |
                                                 +--> ctle <-- vref_gen, bias_gen
                                                       | outp/outn
                         +-----------------------------+-----------------------------+
                         | RX_PHASE even (clk_even)         RX_PHASE odd (clk_odd)   |
                         | QUARTET: 4 x (summer + strongarm) + sel_mux              |
                         | thr_dac x 4, error slicer (summer + strongarm + thr_dac) |
                         | deser4 (data and error) -> 4 + 4 bits at 200 MHz          |
                         +-----------------------------------------------------------+
 DQS_t/c --> pod_driver x 2 --> CHANNEL_DQS --> odt48 x 2 --> dqs_rx --> DELAY_LINE (20 delay_cell)
                                                   --> clock_buffer --> clk_even, clk_odd, deser_clk
```

## 2 Results

The figures below come from the clean-clone `.ci/run` of commit c4ebda4 on 2026-12-21, each the bench
named in its row as signoff ran it at the corner of its column. QUARTET's extraction (capacitance only)
serves both phases of the lane and of every block bench, so the lane, decision, DAC, offset, dead-band and
quartet figures rest on extracted slicers; the rest of the lane is the schematic view with the wire loads
of `doc/blocks/floorplan.txt`. The model's figures are marked as such, and the channel is the project's own
model. A short run proves no low error rate: each lane figure rests on the bits counted in its row, and the
model's margin is an estimate at 1e-12 with the noise, jitter and dead band that it states. The lane runs
on the codes that arox_byte found on the model of the same corner.

| Figure | View | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s, both neighbours switching | extracted quartet | 0 | 0 (a) | 0 | 0 | lane |
| PRBS7 bits compared (bits simulated) | extracted quartet | 256 (295) | 256 (295) | 256 (295) | at least 254 | lane |
| DQS code trained on the model | model | 29 | 139 | 43 | | lane, model |
| inner eye height at the CTLE output, at the sampling instants | extracted quartet | 171.3 mV | 116.0 mV | 206.6 mV | at least 60 mV | lane |
| eye width at the selected thresholds | extracted quartet | 0.83 UI | 0.70 UI | 0.79 UI | at least 0.4 UI | lane |
| DQS code's distance from the transistor eye centre | extracted quartet | 14.6 ps | 4.9 ps | -24.4 ps | | lane |
| model eye at the lane's sampling instants and thresholds | model | 198.5 mV | 206.1 mV | 199.0 mV | | lane |
| model eye against the transistor eye | model | 15.9% | 77.6% | 3.7% | at most 20% (b) | lane |
| receiver energy per bit from VDD, driver and termination excluded | extracted quartet | 9.06 pJ | 8.20 pJ | 10.75 pJ | at most 18 pJ | lane |
| lane bench CPU time, block benches and training included | | 40.1 min | 38.9 min | 43.5 min | (c) | lane |
| training time in word clocks | model | 17,496 | 18,568 | 17,688 | at most 50,000 | model |
| failed checks at the end of training (time-out flags, verify errors) | model | 0 | 0 | 0 | project row: 0 | model |
| vertical margin at 1e-12, neighbours switching, dead band subtracted | model | 79.6 mV | 71.7 mV | 80.8 mV | at least 20 mV | model |
| slicer dead band on the extracted quartet | extracted quartet | 0.25 mV | 0.25 mV | 0.25 mV | | model |
| margin switching over margin quiet | model | 0.85 | 0.84 | 0.90 | stretch: at least 0.8 | model |
| margin of one trained VREF on the same responses | model | 37.6 mV | 11.4 mV | 64.5 mV | | model |
| input-referred noise sigma assumed (ctle and summer, .noise) | schematic | 1.67 mV | 1.76 mV | 1.63 mV | plan: 2 mV | model |
| sampling jitter sigma assumed (6 ps and the supply-noise jitter) | schematic | 13.8 ps | 16.8 ps | 12.3 ps | | model |
| worst slicer offset after trim, 16 seeds | extracted slice wiring | 3.00 mV | 2.25 mV | 3.25 mV | at most 15 mV | offset |
| wrong decisions over every three-bit pattern, both phases | extracted quartet | 0 of 25 | 0 of 25 | 0 of 25 | 0 | decision |
| decision loop, clock to held decision, samples between the thresholds | extracted quartet | 531 ps | 622 ps | 397 ps | | decision |
| wrong decisions of the drawn quartet, every pattern and select state, inputs 10 mV beyond the clocked thresholds | extracted layout | 0 of 25 | 0 of 25 | 0 of 25 | 0 | quartet |
| loop margin to the other phase's sel_mux latch, 10 mV beyond the threshold | extracted layout | 424.7 ps | 182.8 ps | 609.0 ps | project row: 0 ps | quartet |
| clock to held decision, 10 mV beyond the threshold | extracted layout | 556.0 ps | 609.3 ps | 415.0 ps | | quartet |
| QUARTET DRC errors (Magic full rules, KLayout deck), LVS | extracted layout | 0, 0, match (198 devices, 17 ports) | | | 0, 0, match | signoff |
| QUARTET area and wiring capacitance | extracted layout | 5790.4 um2, 795.7 fF | | | | signoff |
| largest threshold DAC step at the slicer input | extracted slice wiring | 2.70 mV | 2.75 mV | 2.95 mV | at most 4 mV | dac |
| DAC reach at the clamp of 100 codes (smaller side) | extracted slice wiring | 241 mV | 215 mV | 265 mV | at least 200 mV | dac |
| largest DQS delay step | schematic | 12.5 ps | 15.1 ps | 10.5 ps | at most 30 ps | dqs |
| DQS delay range, from the DQS driver to clk_even | schematic | 1772 ps | 2130 ps | 1510 ps | at least 625 ps; project row 1250 ps | dqs |
| DQS delay reversals | schematic | 0 | 0 | 0 | 0 | dqs |
| clk_even jitter under 5 mV rms of VDD noise, and ps per mV | schematic | 13.2 ps, 5.89 | 15.3 ps, 7.71 | 11.0 ps, 4.27 | | dqs |
| clock drift for 20 mV and 10 C after training | schematic | 124 ps | 156 ps | 95 ps | open (strobe_supply) | dqs |
| duty-cycle error at clk_even | schematic | 3.3 ps | 16.0 ps | 11.8 ps | plan: 20 ps | dqs |
| spurious clock edges with both DQS pads at VDDQ | schematic | 0 | 0 | 0 | 0 | dqs |
| DQ channel insertion loss at 800 MHz, pads included, 40 ohm | model | 9.48 dB | | | at least 9.0 dB | channel |
| logic bench failures, unknown outputs after reset, time-out flags beyond reach | model | 0, 0, 3 | | | 0, 0, at least 1 | logic |
| failed trainings over 8 seeds on each of 4 parameter sets | model | 0 of 32 | | | project row: 0 | logic |

(a) At the 40 ps largest step of the lane transient used before, the strobe's edges reached the slicers
about 54 ps late at tt from the simulator's own truncation error, and the ss lane lost 6 bits in 256 (a 1
before a 0, against S10 and S11). At the 10 ps step of this run every corner reads 0 errors, and the DQS
code lies within 25 ps of the transistor eye's centre (`doc/attempts/prbs_ss_extracted_5.md`).

(b) The model's eye stands far above the transistor eye at ss because the transistor CTLE output under
PRBS carries a slow, pattern-dependent baseline that edge responses of 16 UI do not hold, and because the
summer output that carries the DAC current sits lower as the code rises, which one sampling instant and
static thresholds do not hold (`doc/attempts/prbs_ss_extracted_4.md`). Row model_agreement stands in
`signoff/pending`, with three attempts in `doc/attempts/`.

(c) The lane bench runs its own block benches and training (bench model's work, 12.0 to 14.2 CPU minutes a
corner in the same run) before its PRBS transient of one segment at a 10 ps largest step: 5.59, 5.46 and
6.02 CPU seconds a bit at tt, ss and ff, from each ngspice run's own rusage.

That `.ci/run` took 57.3 wall minutes and 291.1 CPU minutes on 8 cores, as `.ci/run` prints them, against
the aim of 30 wall minutes and the limit of 150 CPU minutes, which it misses by far (`signoff/pending`,
ci_cpu and lane_cpu). It exited 0. `signoff/arox.toml` ended in SIGNOFF OPEN: 22 of 26 rows were met, and
model_agreement (ss) and the three flow rows stand in `signoff/pending`; both planted faults were caught
(logic_dqs_jump by logic_bench, ctle_rs_narrow by margin at -47.3 mV at ss). `signoff/quartet.toml` ended
in SIGNOFF PASS: zero DRC errors, an LVS match, quartet_decisions and loop_margin met at tt, ss and ff, and
the planted layout fault caught by LVS. A second clean-clone `.ci/run`, of commit 5c21482 after refactors
of the strobe and aperture benches, printed the same lane, model and sign-off figures, exited 0 and took
50.0 wall minutes and 257.7 CPU minutes on a less loaded machine. The commits after 5c21482 change
documents and `signoff/pending` rows without a colon.

The channel's loss and crosstalk are in `doc/plots/channel_loss.png`. The eye plot below is from the first
lane (2026-12-19, schematic) and has not been redrawn for this design.

![CTLE eye at tt](doc/plots/ctle_eye_tt.png)

## 3 Set-up

Two commands prepare a checkout on a machine with the SKY130 kit under `$PDK_ROOT`, ngspice, xschem,
Verilator, Icarus Verilog, Yosys and Python 3:

```
python3 -m pip install numpy matplotlib pytest
make
```

`make` builds the leaf netlists, the corner headers, the QUARTET layout and its extracted netlist, and the
logic bench. The test command is `make test`.
`make lane` runs the lane bench at the typical corner (`make lane CORNER=ss` at another) and prints bits,
errors, eye and energy. `make logic` runs the logic bench, `make rtl` lints and synthesises arox_byte,
`make reset-test` runs its Icarus reset test, and `make crossed` runs the short block benches at the crossed
corners. `make layout` draws QUARTET into `build/layout/quartet.gds`, `make extract` extracts it through
`signoff extract signoff/quartet.toml quartet`, `make quartet` runs the drawn block's own bench, and
`make plots` draws `doc/plots/quartet_layout.png` from the GDS with the klayout module of `$PYTHON_EXE`.

The project needs the `signoff` command, which judges every row of the specification:
`signoff run signoff/arox.toml` for the lane and `signoff run signoff/quartet.toml` for the drawn quartet.
Only a run that ends in SIGNOFF PASS is signed off. Rows that are not
met yet, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## 4 Blocks

The receiver blocks and their ports, in SPICE order, are listed below. Buses are bit-blasted, most
significant bit first.

| Block | View | Ports | Function |
|---|---|---|---|
| odt48 | xschem | pad vddq | 48 ohm of res_generic_po to VDDQ |
| vref_gen | xschem | vddq vss pd vref | 12/17 of VDDQ from identical poly units, MIM decoupled, off in power-down |
| bias_gen | xschem | vdd vss pd nbias_ctle nbias_sum nbias_dqs iref_dac0 ... iref_dac9 | VDD/2 over high-resistance poly; 10 uA units |
| ctle | xschem | vdd vss vddq in vref cal pd nbias outp outn | degenerated pseudo-differential nfet pair, -6 dB at DC, +6.1 dB at 800 MHz, cal switch in a VDDQ well, dividers off in power-down |
| summer | xschem | vdd vss inp inn nbias idacp idacn outp outn | degenerated lvt pair of unity gain; DAC current enters the sources |
| thr_dac | xschem | vdd vss iref inp inn sign mag7 ... mag0 ioutp ioutn | sign-magnitude cascoded current DAC, about 2.6 mV a code at the summer input, every unit steered into a dump node held by followers of inp and inn when off |
| strongarm | xschem | vdd vss clk inp inn q qb | StrongARM with buffered NAND SR latch |
| sel_mux | xschem | vdd vss clk q00 q01 q10 q11 dother d dself | AOI22 first stage on dself, tristate output latch on dother, self latch |
| deser4 | xschem | vdd vss clk deser_clk d e data3 ... data0 err3 ... err0 | 1:4 for data and error, captured at the rising clock, data0 the oldest bit |
| dqs_rx | xschem | vdd vss inp inn nbias clk | differential pair with matched converters and restorers |
| delay_cell | xschem | vdd vss in out load7 ... load0 | inverting buffer with eight switched MIM loads |
| clock_buffer | xschem | vdd vss in div_reset clk_even clk_odd deser_clk | true and complement drivers, Johnson divide-by-4 on clk_odd held by div_reset |
| QUARTET | Magic layout, SPICE schematic | vdd vss clk inp inn nbias idac00p ... idac11n dother d dself | four summer and strongarm pairs with sel_mux; drawn by `layout/quartet.tcl`, whose extraction serves both phases of the lane and every bench |
| RX_PHASE | SPICE | vdd vss clk deser_clk inp inn nbias iref0 ... iref4, codes, dother d, words | one half-rate phase |
| DELAY_LINE | SPICE | vdd vss in out code0 ... code159 | 20 delay_cell, thermometer code, bit k on cell k mod 20 |
| AROX_LANE | SPICE | vdd vss vddq dq dqs_t dqs_c pd cal div_reset, DQS code, DAC codes, words, deser_clk | the IP top |
| arox_byte | SystemVerilog | word_clk rst_n deser_clk, words, div_reset cal dac_code dqs_code, train_start train_done, rx_word rx_valid, register port | training logic of a byte lane (`rtl/`) |

The DRAM-side pod_driver (xschem, 34 ohm arms of transistor and res_generic_po), CHANNEL_DQ3 and
CHANNEL_DQS (`bench_models/channel.spice`) are bench blocks. Each block's design, sizing and measured
figures are described in `doc/blocks/`. Every leaf schematic is drawn as a circuit diagram with wires, and
`tests/test_schematics.py` holds each cell's netlist to its reference in `tests/cases/schematic_netlists/`
by element names, models, sizes and connections.

QUARTET is drawn in Magic by `layout/quartet.tcl` from the kit's device generators, with one file a leaf
cell (`layout/summer.tcl`, `layout/strongarm.tcl`, `layout/sel_mux.tcl`). Each slice is a summer with its
StrongARM above it, and sel_mux sits between slices 01 and 10. The input pairs are common-centroid with
dummies at both ends, the summer tails interleaved, the loads mirrored between dummy resistors, and every
summer and StrongARM has its own guard ring. The clock runs as an H-tree on metal 3 and 4, 55.15 um from the port to
each StrongARM, with sel_mux on its own branch at the root. The block measures 132.2 by 43.8 um.

![QUARTET layout](doc/plots/quartet_layout.png)

## 5 Benches

The benches are listed below. The transistor benches run at tt, ss and ff under signoff, each with its own
model header and the leaf netlists, and by hand at any corner of `arox/corners.py` (`--corner`, or
`SIGNOFF_CORNER`), the crossed ones included.

| Bench | Command | What it does |
|---|---|---|
| lane | `python3 -m arox.lane --jobs 4` | runs the model bench's block benches and the logic's training on the model, then PRBS7 through the whole lane on the trained codes in segments, and compares the words at a fixed latency and word order |
| model | `python3 -m arox.model` | block benches of the corner, training of arox_byte on the real-number model, margin at 1e-12 from the budget |
| logic | `python3 -m arox.logic` | the self-checking bench of arox_byte around the model (Verilator), its cases and the Icarus reset test |
| decision | `python3 -m arox.decision` | both phases on transistors, every three-bit pattern with samples between the thresholds |
| quartet | `python3 -m arox.quartet` (configuration `signoff/quartet.toml`) | the extracted quartet of both phases, every three-bit pattern and select state, each input 10 mV beyond its slicer's clocked threshold |
| dac | `python3 -m arox.dac` | threshold of every code on the lane's bias and load, glitch and settling of one-code steps |
| offset | `python3 -m arox.offset` | slicer offset through the summer from the CTLE, trim by successive approximation in one transient, one mismatch seed a run |
| dqs | `python3 -m arox.dqs` | delay from the DQS driver to clk_even and clk_odd at every code, supply sensitivity, jitter under VDD noise, drift, idle strobe, divider start |
| channel | `benches/channel.sp` | insertion loss of CHANNEL_DQ3 at 800 MHz in a 40 ohm system |

The model bench runs the front-end bench (`python3 -m arox.frontend`: driver, channel, termination, bias,
CTLE and the ten summers with their DACs and StrongARMs, giving the victim's rising and falling edge
responses and each neighbour's crosstalk), the noise and operating point of the front end, the strobe bench,
the DAC transfer and settling, and the lane's own slicer offsets and sampling instant, side by side. It writes
every figure into the model's parameter file (`arox/modelparams.py`), trains arox_byte on the model, and
takes the trained DQS code and thresholds into the quasi-analytic budget (`arox/budget.py`) with the
measured noise and jitter. A training that ends with a failed check still gives its codes to the budget,
and the bench prints the count of those checks (`train_failures`, judged by the project row training_clean)
and the logic's flags (`train_flags`). It also measures the slicer's dead band on the extracted quartet
(`python3 -m arox.deadband`: the smallest overdrive whose decision is right and reaches the other phase's
sel_mux latch before it closes), which the budget takes off every sample's distance to its threshold, and
prints it as `deadband_mv`. It prints `train_clocks`, `margin_mv` (neighbours switching), `margin_quiet_mv`,
`margin_ratio`, `margin_single_mv` (one trained VREF on the same responses), `noise_mv`, `jitter_ps` and the
trained codes, and writes `training.json`. The slicers' sampling instant is measured at a DAC code of +48,
the middle of the trained thresholds, because the instant moves with the code (about 100 ps later at 64
codes than at code 0 at ss).

The lane bench runs the same block benches and the same training, and takes the DQS code and every
slicer's code that the logic found on the model. Its word alignment comes from the clock edges of its own
run and the model's sampling latency, because the logic's latency register counts the rotation between the
DQ of a byte, not the offset from a pin to a bit. It then runs PRBS7 through driver, channel and lane with
both neighbours sending PRBS9 and PRBS11 through 34 ohm, and compares the deserialised words with the bits
sent at that latency and word order, without a search. A word pin between 30% and 70% of VDD at its
sampling instant counts as an error. The bench prints the bits compared, the errors, the inner eye at the
CTLE output against the selected thresholds at each phase's sampling instant (`eye_height_mv`,
`eye_width_ui`, with the best phase beside it), the model's eye at the same instants and thresholds
(`model_eye_mv`, `model_error_pct`), the distance of the DQS code from the transistor eye centre
(`dqs_offset_ps`), and the receiver energy per bit from the VDD supply. `--codes FILE` runs a given
training result, and `--own-codes` the codes of the lane's own edge runs, strobe runs and
`benches/lane_dac.sp`, for comparison.

Every ngspice run of the project's benches goes through `arox/spice.py`, one thread a run. Benches share no
results: the lane bench runs its block benches and its training again rather than take the model bench's.
The lane transient runs at a 10 ps largest step, because the strobe's edges gather the truncation error of
the delay line and clock_buffer (54 ps late at tt at 40 ps, 5 ps at 10 ps, against a run at 5 ps; 60
bits of the lane at tt on the codes of the CI run of 7d64909, 2026-12-21, extracted quartet,
`doc/attempts/ci_cpu_3.md`). Magic
writes each finger of a drawn device as its own instance, so every bench simulates QUARTET's extraction
with the fingers that share every net, width and length merged into one instance of m fingers, their
junction areas and perimeters summed on the nets they sit on (`arox/netlist.py`, 374 instances become
189); every net and extracted capacitor is kept, and the front-end edge responses moved by 0.1 mV at most
(`frontend.edge_responses` at tt with and without, 2026-12-21). `make aperture` measures the slicers' sampling instant
under the lane's own clock_buffer edge with the even RX_PHASE on the extraction (`python3 -m arox.aperture`,
outside CI).

The quartet bench runs the extracted quartets of both phases with their thr_dac, bias_gen, deser4 and each
other's sel_mux as loads, clocks through 200 ohm and two kit inverters, and inputs through the CTLE's 1 kohm
output resistance. It first sweeps the summers at DC, then finds each slicer's threshold with the clocks
running by a closed-loop search from the DC one (`benches/quartet_threshold.sp`), because under the
StrongARM's kickback the two differ by 1.5 to 12.5 mV on the extracted quartet at tt. A run with the slicers held in
reset fits the input network's response, and the judged run's source levels are pre-distorted so that each
input is 10 mV beyond its selected threshold when its slicer samples; the bench fails if a sampled input
misses its level by more than 2 mV. It prints the errors over every three-bit pattern on both phases
(row quartet_decisions), `clock_to_d_ps`, the thresholds and `input_error_mv`, and the loop margin
(`loop_margin_ps`, project row loop_margin): for every held decision, the closing edge of the other phase's
sel_mux latch that depends on it, less the decision's last crossing of VDD/2 and less that latch's setup,
which `benches/sel_mux_setup.sp` finds on the leaf sel_mux. signoff adds the block's area and wiring
capacitance.

The lane was first closed with every receiver block replaced by a behavioural stand-in from
`bench_models/standins.spice` (`python3 -m arox.lane --standin odt48,vref_gen,...`), then with the
transistor cells. Stand-ins are bench files only. `make crossed` runs the short block benches at the
crossed corners, outside CI; `doc/crossed.rst` records those runs.

## 6 No ideal element in the receiver

`tests/test_netlist.py` flattens AROX_LANE from the built leaf netlists and the SPICE levels, with QUARTET's
extraction, and counts every leaf element by kind. The test fails if any element is other than a kit device (sky130_fd_pr), a kit
standard cell or a capacitor named `Cw...`, which marks an estimated or extracted wire load. It finds no behavioural
source, controlled source, switch, ideal resistor or ideal delay in the receiver.

## 7 Logic

arox_byte (`rtl/`) serves the eight DQ and the DQS of a byte lane. It pairs each DQ's two 8-bit words
through a gray-coded FIFO into a 16-bit word on the word clock, and trains the lane in seven steps: offset
trim with cal asserted, coarse DQS, adaptation of the eight levels and four thresholds of each phase by
sign-sign LMS from the error slicer, DQS centring on the widest error-free window, word alignment against
each DQ's own PRBS7 phase, re-adaptation and verification. Its registers, the time-outs of each step and
the meaning of the latency are given in `doc/blocks/logic.txt`, and the real-number model around it in
`doc/blocks/model.txt`. `make rtl` lints and synthesises it (22,509 sky130_fd_sc_hd cells and 4,074
flip-flops in the run of 2026-12-20), and `make reset-test` runs the Icarus reset test. Besides its cases,
the logic bench trains on the parameter files of tt, ss and ff on the extracted quartet
(`tests/cases/model_*_extracted.txt`) and on the nominal set, each over eight seeds of the model's noise and
jitter and of the slicer offsets (10 mV sigma), and prints the failed trainings as `seed_failures`
(project row training_seeds).

The rules below bind the logic, and the logic bench checks each of them.

| Rule | Reason |
|---|---|
| Each DQ sends its own PRBS7 phase during training, with the phases of adjacent DQ chosen so that a neighbour's bits are independent of the victim's three-bit pattern (d(k), d(k-1), d(k-2)). The margin is computed with uncorrelated neighbours and the codes trained this way. | With one phase on every DQ, the LMS learns the neighbours' crosstalk as a post-cursor and leaves each threshold off by the coupled term in normal traffic (case `one_phase`). |
| The DQS thermometer code moves by at most one step per word clock, everywhere: during a sweep, at its start and on the return to the centre. | A jump of many steps while DQS runs releases many loads at once and bunches the clock edges in flight, which shortens a deser clock period and can upset the divider, word pairing and FIFO pointers (assertion in the model, fault `logic_dqs_jump`). |
| Thresholds are clamped at 100 codes, and a threshold held at the clamp never counts as settled, so a post-cursor beyond reach ends in a time-out flag. | thr_dac gives at least 200 mV at 100 codes at every corner (bench dac, `range_mv`). |
| The DQS range covers two UI at ff and centring takes the widest error-free window that the range ends do not cut. | An eye wider than 0.6 UI can otherwise leave both copies of its window cut (row dqs_range_two_ui, cases `centre_near_0` and `skew_*`). |
| After every code write, the samples of that slicer are discarded for the register DISCARD (6 word clocks by default). | The round trip through deser4, pairing, FIFO and read register takes four to five word clocks, plus the DAC's settling. |
| A level sample votes in the LMS only where the PRBS check passes on its bit and both previous bits. | While a threshold is still far from its midpoint, bits decided wrongly would be filed under the wrong level and hold it there (case `extracted_ss`, `doc/failures.rst` section 13). |

## 8 Parts not built yet

The OpenROAD flow of the logic, the 2 Gb/s lane and the second planted circuit fault are not built yet.
The offset row is measured on one slice with the extracted slice's wiring, not through the quartet
(offset_quartet). The lane takes its word alignment from its own clock edges, not from the logic's latency
register. Each stands in `signoff/pending`, with the rows that are not met and the reason for each.

Three faults are planted by `signoff run`, each a patch applied to a copy of the project.
`quartet_clock_stub` (in `signoff/quartet.toml`) ends the clock branch of slicer 11 on a floating metal3 stub
0.3 um above its pin and must fail LVS. `logic_dqs_jump`
makes the DQS code jump to its target in one step and must fail the logic bench. `ctle_rs_narrow` draws the
CTLE's degeneration resistor from the 0.35 um poly symbol, about 10.5 kohm instead of 2.5 kohm, so the lane
is over-equalised; bench model must then miss row margin (8.7 mV at tt and -31.6 mV at ss, where training
ends with a failed check, in runs of the patched copy on 2026-12-20).
