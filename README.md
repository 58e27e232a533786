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

RESULTS_TABLE

## 3 Set-up

Two commands prepare a checkout on a machine with the SKY130 kit under `$PDK_ROOT`, ngspice, xschem and
Python 3:

```
python3 -m pip install numpy matplotlib pytest
make
```

The test command is `make test`. `make lane` runs the lane bench at the typical corner (`make lane
CORNER=ss` at another) and prints bits, errors, eye and energy. `make plots` redraws the figures in
`doc/plots/` from the last runs.

The project needs the `signoff` command, which judges every row of the specification:
`signoff run signoff/arox.toml`. Only a run that ends in SIGNOFF PASS is signed off. Rows that are not
met yet, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI prints.
