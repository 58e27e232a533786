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

The figures below are schematic-view transistor results, except the channel (the project's own channel
model). Unless a row says otherwise they come from one run of `.ci/run` on a clean clone on 2026-12-19
(`signoff run signoff/arox.toml`, bench named in each row). No layout is drawn yet, so no figure comes from
an extracted netlist, and no figure comes from the real-number model, which is not built yet.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s, both neighbours switching | 0 | 0 | 0 (a) | 0 | lane |
| PRBS7 bits compared | 273 | 276 | 271 (a) | at least 254 | lane |
| inner eye height at the CTLE output, against the selected thresholds | 327 mV | 283 mV | 395 mV (a) | at least 60 mV | lane |
| eye width at the selected thresholds | 0.80 UI | 0.74 UI | 0.90 UI (a) | at least 0.4 UI | lane |
| clk_even rises from the transistor eye centre (`dqs_offset_ps`) | -34 ps | -34 ps | | | lane |
| receiver energy per bit, driver and termination excluded | 6.97 pJ | 6.27 pJ | | at most 18 pJ (budget 15) | lane |
| lane bench CPU time | 39 min | 29 min | over 60 min | budget 12 min | lane |
| wrong decisions over every three-bit pattern, both phases | 0 of 25 | 0 of 25 | 0 of 25 | 0 | decision |
| largest threshold DAC step at the summer input | 2.46 mV | 2.26 mV | 3.56 mV | at most 4 mV | dac |
| DAC reach at the training clamp of 100 codes (smaller side) | 242 mV | 220 mV | 268 mV | at least 200 mV | dac |
| DAC reach at 255 codes (smaller side) | 576 mV | 484 mV | 702 mV | plan: 350 mV | dac |
| largest DQS delay step | 13.2 ps | 20.1 ps | 10.8 ps | at most 30 ps (budget 25) | dqs |
| DQS delay range | 1774 ps | 2135 ps | 1513 ps | at least 625 ps; project row 1250 ps | dqs |
| DQS delay reversals | 0 | 0 | 0 | 0 | dqs |
| duty-cycle error at clk_even | 6.9 ps | 12.4 ps | 15.6 ps | plan: 20 ps | dqs |
| DQ channel insertion loss at 800 MHz, pads included, 40 ohm | 9.50 dB | | | at least 9.0 dB | channel |

(a) In that CI run the ff lane bench did not finish within the bench's 60-minute limit (its characterisation
and its 318-bit transient take longer at -40 C), so signoff reported no ff lane figure and the run ended in
SIGNOFF FAIL on that item alone; the limit is now 100 minutes. The ff figures shown come from an earlier
`signoff sim signoff/arox.toml lane` run of the same lane with the previous delay_cell (switched MIM loads)
and the previous DQS code search.

The figures of the eye plot below name their run. The channel's loss and crosstalk are in
`doc/plots/channel_loss.png`.

![CTLE eye at tt](doc/plots/ctle_eye_tt.png)

The energy of the blocks at tt, from their own benches, is listed below; the lane's 6.97 pJ/bit is the
whole receiver supply in the PRBS run.

| Block | pJ/bit at tt | Plan | Bench |
|---|---|---|---|
| ctle and vref_gen | 1.03 | 2.2 | benches/dev/ctle.sp |
| ten summers | 1.52 | 2.0 | dac |
| ten thr_dac at mean code | 0.57 | 0.8 | dac |
| dqs_rx | 0.55 | 1.2 | dqs |
| DELAY_LINE at mid code | 1.31 | 2.5 | dqs |
| clock_buffer | 0.65 | 1.5 | dqs |
| bias_gen | 0.19 | 0.4 | benches/dev/bias_gen.sp |

The lane bench exceeds its plan of 12 CPU minutes a corner, and a CI run takes about 70 minutes on 8 cores
against the aim of 30. odt48 spans -17% to +27% over the corners against the plan's +-15%. Both stand in
`signoff/pending`. A short run proves no low error rate: each lane figure rests on the bits counted above.

## 3 Set-up

Two commands prepare a checkout on a machine with the SKY130 kit under `$PDK_ROOT`, ngspice, xschem,
Verilator, Icarus Verilog, Yosys and Python 3:

```
python3 -m pip install numpy matplotlib pytest
make
```

`make` builds the leaf netlists, the corner headers and the logic bench. The test command is `make test`.
`make lane` runs the lane bench at the typical corner (`make lane CORNER=ss` at another) and prints bits,
errors, eye and energy. `make logic` runs the logic bench, `make rtl` lints and synthesises arox_byte,
`make reset-test` runs its Icarus reset test, and `make crossed` runs the short block benches at the crossed
corners.

The project needs the `signoff` command, which judges every row of the specification:
`signoff run signoff/arox.toml`. Only a run that ends in SIGNOFF PASS is signed off. Rows that are not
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
| deser4 | xschem | vdd vss clk deser_clk d e data3 ... data0 err3 ... err0 | 1:4 for data and error, data0 the oldest bit |
| dqs_rx | xschem | vdd vss inp inn nbias clk | differential pair with matched converters and restorers |
| delay_cell | xschem | vdd vss in out load7 ... load0 | inverting buffer with eight switched MIM loads |
| clock_buffer | xschem | vdd vss in div_reset clk_even clk_odd deser_clk | true and complement drivers, Johnson divide-by-4 held by div_reset |
| QUARTET | SPICE | vdd vss clk inp inn nbias idac00p ... idac11n dother d dself | four summer and strongarm pairs with sel_mux |
| RX_PHASE | SPICE | vdd vss clk deser_clk inp inn nbias iref0 ... iref4, codes, dother d, words | one half-rate phase |
| DELAY_LINE | SPICE | vdd vss in out code0 ... code159 | 20 delay_cell, thermometer code, bit k on cell k mod 20 |
| AROX_LANE | SPICE | vdd vss vddq dq dqs_t dqs_c pd cal div_reset, DQS code, DAC codes, words, deser_clk | the IP top |
| arox_byte | SystemVerilog | word_clk rst_n deser_clk, words, div_reset cal dac_code dqs_code, train_start train_done, rx_word rx_valid, register port | training logic of a byte lane (`rtl/`) |

The DRAM-side pod_driver (xschem, 34 ohm arms of transistor and res_generic_po), CHANNEL_DQ3 and
CHANNEL_DQS (`bench_models/channel.spice`) are bench blocks. Each block's design, sizing and measured
figures are described in `doc/blocks/`.

## 5 Benches

The benches are listed below. The transistor benches run at tt, ss and ff under signoff, each with its own
model header and the leaf netlists, and by hand at any corner of `arox/corners.py` (`--corner`, or
`SIGNOFF_CORNER`), the crossed ones included.

| Bench | Command | What it does |
|---|---|---|
| lane | `python3 -m arox.lane --jobs 4` | characterises the corner, chooses the codes, runs PRBS7 through the whole lane in segments and compares the words at a fixed latency and word order |
| model | `python3 -m arox.model` | block benches of the corner, training of arox_byte on the real-number model, margin at 1e-12 from the budget |
| logic | `python3 -m arox.logic` | the self-checking bench of arox_byte around the model (Verilator), its cases and the Icarus reset test |
| decision | `python3 -m arox.decision` | both phases on transistors, every three-bit pattern with samples between the thresholds |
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
measured noise and jitter. It prints `train_clocks`, `margin_mv` (neighbours switching), `margin_quiet_mv`,
`margin_ratio`, `margin_single_mv` (one trained VREF on the same responses), `noise_mv`, `jitter_ps` and the
trained codes, and writes `training.json`, which `python3 -m arox.lane --codes FILE` runs.

The lane bench takes its codes from its own characterisation at the corner when no file is given: a
whole-lane edge run predicts the CTLE output, whose conditional levels give the four thresholds, strobe runs
give the DQS code that samples at the predicted eye centre, and `benches/lane_dac.sp` gives each threshold's
DAC code. It then runs PRBS7 through driver, channel and lane with both neighbours sending PRBS9 and PRBS11
through 34 ohm, and compares the deserialised words with the bits sent at the latency and word order that
the clock edges of the run predict, without a search. A word pin between 30% and 70% of VDD at its sampling
instant counts as an error. The bench prints the bits compared, the errors, the inner eye at the CTLE output
against the selected thresholds at each phase's sampling instant (`eye_height_mv`, `eye_width_ui`, with the
best phase beside it), the distance of the DQS code from the transistor eye centre (`dqs_offset_ps`), and the
receiver energy per bit from the VDD supply.

The lane was first closed with every receiver block replaced by a behavioural stand-in from
`bench_models/standins.spice` (`python3 -m arox.lane --standin odt48,vref_gen,...`), then with the
transistor cells. Stand-ins are bench files only. `make crossed` runs the short block benches at the
crossed corners, outside CI; `doc/crossed.rst` records those runs.

## 6 No ideal element in the receiver

`tests/test_netlist.py` flattens AROX_LANE from the built leaf netlists and the SPICE levels and counts
every leaf element by kind. The test fails if any element is other than a kit device (sky130_fd_pr), a kit
standard cell or a capacitor named `Cw...`, which marks an estimated wire load. It finds no behavioural
source, controlled source, switch, ideal resistor or ideal delay in the receiver.

## 7 Logic

arox_byte (`rtl/`) serves the eight DQ and the DQS of a byte lane. It pairs each DQ's two 8-bit words
through a gray-coded FIFO into a 16-bit word on the word clock, and trains the lane in seven steps: offset
trim with cal asserted, coarse DQS, adaptation of the eight levels and four thresholds of each phase by
sign-sign LMS from the error slicer, DQS centring on the widest error-free window, word alignment against
each DQ's own PRBS7 phase, re-adaptation and verification. Its registers, the time-outs of each step and
the meaning of the latency are given in `doc/blocks/logic.txt`, and the real-number model around it in
`doc/blocks/model.txt`. `make rtl` lints and synthesises it (22,728 sky130_fd_sc_hd cells and 4,074
flip-flops in the run of 2026-12-20), and `make reset-test` runs the Icarus reset test.

The rules below bind the logic, and the logic bench checks each of them.

| Rule | Reason |
|---|---|
| Each DQ sends its own PRBS7 phase during training, with the phases of adjacent DQ chosen so that a neighbour's bits are independent of the victim's three-bit pattern (d(k), d(k-1), d(k-2)). The margin is computed with uncorrelated neighbours and the codes trained this way. | With one phase on every DQ, the LMS learns the neighbours' crosstalk as a post-cursor and leaves each threshold off by the coupled term in normal traffic (case `one_phase`). |
| The DQS thermometer code moves by at most one step per word clock, everywhere: during a sweep, at its start and on the return to the centre. | A jump of many steps while DQS runs releases many loads at once and bunches the clock edges in flight, which shortens a deser clock period and can upset the divider, word pairing and FIFO pointers (assertion in the model, fault `logic_dqs_jump`). |
| Thresholds are clamped at 100 codes, and a threshold held at the clamp never counts as settled, so a post-cursor beyond reach ends in a time-out flag. | thr_dac gives at least 200 mV at 100 codes at every corner (bench dac, `range_mv`). |
| The DQS range covers two UI at ff and centring takes the widest error-free window that the range ends do not cut. | An eye wider than 0.6 UI can otherwise leave both copies of its window cut (row dqs_range_two_ui, cases `centre_near_0` and `skew_*`). |
| After every code write, the samples of that slicer are discarded for the register DISCARD (6 word clocks by default). | The round trip through deser4, pairing, FIFO and read register takes four to five word clocks, plus the DAC's settling. |

## 8 Parts not built yet

The QUARTET layout, the OpenROAD flow of the logic, the 2 Gb/s lane and two of the planted faults are not
built yet, and each stands in `signoff/pending` with the rows that are not met.
