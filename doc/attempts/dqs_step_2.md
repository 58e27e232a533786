# DQS delay step, attempt 2: MOS loads split over both inner nodes

## 1 Design

delay_cell kept its three inverters (nfet 1 um, pfet 2 um). Each of its eight loads became a pair of
nfet MOS capacitors (W=0.5 um, L=0.5 um), one on each inner node, each with source and drain on the node
and gate on the load bit. With the bit high the channel forms while the node is below VDD - Vth and adds
its gate capacitance, and with the bit low only the junctions and overlap remain. No switch or floating
plate is left in the cell.

Every step now puts equal pieces on a node with a rising edge and a node with a falling edge, so the
alternation between cells of attempt 1 cancels within each step. The gate oxide also varies far less over
the corners than the MIM capacitance. Its switched capacitance even falls at ss, where Vth is higher and
VDD lower, so the ss to ff ratio of the step dropped from 2.5 to about 1.4.

The testbench followed the cell: each code bit now loads both inner nodes of its cell, so it is switched
between the falling edge leaving the second node and the next rising edge reaching the first, and the
100 ps guard is checked at both nodes.

## 2 Runs

Before the testbench, the step of each slot was measured on a short chain of five cells driven by an
inverter (build/work/dqs7/char.py). The figures of that chain are listed below, in ps per step.

| Cell                                      | ss           | ff          |
|-------------------------------------------|--------------|-------------|
| attempt 1 (MIM 1.4 um, one node a slot)   | 21.0 to 26.7 | 7.4 to 11.6 |
| five inverters, MIM 1.0 um split per slot | 24.3 to 26.2 | 8.2 to 9.0  |
| three inverters, MOS 0.5/0.5 split        | 12.3 to 14.0 | 9.2 to 9.8  |

The five-inverter cell of the earlier plan gave even steps too, but its ss to ff ratio of about 3 would
have left the ss step near 25 ps at the ff range needed, so it was not taken to the testbench.

The testbench was then run once at each corner with the cell netlisted from build/work/dqs7, as
`SIGNOFF_CORNER=<corner> SIGNOFF_NETLIST=build/work/dqs7/cells_c3.spice
SIGNOFF_DIR=build/work/dqs7/run_c3_<corner> python3 -m arox.dqs`.

## 3 Figures

The figures of the three testbench runs are listed below.

| Figure       | tt       | ss       | ff       | Bound                   |
|--------------|----------|----------|----------|-------------------------|
| step_ps      | 13.01    | 16.83    | 11.16    | 25 at ss (limit 30)     |
| range_ps     | 1770.5   | 2130.0   | 1507.3   | 1250 at ff              |
| reversals    | 0        | 0        | 0        | 0                       |
| duty_ps      | 17.09    | 11.95    | 23.25    | 20                      |
| delay_min_ps | 3130.5   | 4139.1   | 2430.4   |                         |
| delay_max_ps | 4901.0   | 6269.2   | 3937.7   |                         |
| rx_pj        | 0.551    | 0.488    | 0.643    | 1.2 at tt               |
| line_pj      | 1.338    | 1.292    | 1.419    | 2.5 at tt               |
| buffer_pj    | 0.643    | 0.628    | 0.650    | 1.5 at tt               |
| CPU time     | 10.5 min | 11.0 min | 11.5 min |                         |

## 4 Outcome

Failed on duty cycle at ff, and met every other bound. The steps at ss lay between 8.8 and 16.8 ps, and
what remained of the alternation between cells was 1 to 3 ps. The clk_even duty error at ff was about -21
ps at code 0 and -22 ps at code 160. With every load off, the duty measured at the inner nodes stayed the
same along the whole line, so the line itself no longer shifts the duty. The error comes from dqs_rx and
clock_buffer, and the old line had hidden it by drifting about 15 ps the other way over its 20 cells.
Attempt 3 trims it in the cell.
