# DQS delay step, attempt 3: MOS loads with a duty trim in the output inverter

## 1 Design

The cell of attempt 2 was kept, with its eight loads each split into two nfet MOS capacitors (W=0.5 um,
L=0.5 um) on the two inner nodes. The nfet of the output inverter was cut from 1 um to 0.7 um. Its slower
falling edge at out reaches clock_buffer at the end of the line and offsets the negative clk_even duty
error that dqs_rx and clock_buffer leave. Inside the line the extra fall delay cancels from one cell to
the next, because the cells alternate in polarity.

The pull-down width was chosen from the pilot run with every load off, rerun with the new cell at ff and
ss. The clk_even duty error at code 0 is listed below for each pull-down, in ps.

| Output nfet | ss    | ff    |
|-------------|-------|-------|
| 1.0 um      | -4.9  | -20.4 |
| 0.7 um      | +11.8 | -11.8 |
| 0.6 um      | +22.4 | -8.8  |

## 2 Runs

The testbench was run once at each corner with the cell netlisted from build/work/dqs7, as
`SIGNOFF_CORNER=<corner> SIGNOFF_NETLIST=build/work/dqs7/cells_c4.spice
SIGNOFF_DIR=build/work/dqs7/run_c4_<corner> python3 -m arox.dqs`. cells_c4.spice holds the project's
leaf netlists with this delay_cell in place of the old one, and the netlist is the same as the one now
built from cells/delay_cell.sch.

## 3 Figures

The figures of the three runs are listed below.

| Figure       | tt       | ss       | ff       | Bound                   |
|--------------|----------|----------|----------|-------------------------|
| step_ps      | 13.15    | 20.10    | 10.82    | 25 at ss (limit 30)     |
| range_ps     | 1773.6   | 2134.8   | 1513.3   | 1250 at ff              |
| reversals    | 0        | 0        | 0        | 0                       |
| duty_ps      | 6.88     | 12.44    | 15.55    | 20                      |
| delay_min_ps | 3186.9   | 4222.7   | 2461.2   |                         |
| delay_max_ps | 4960.5   | 6357.5   | 3974.5   |                         |
| rx_pj        | 0.550    | 0.485    | 0.646    | 1.2 at tt               |
| line_pj      | 1.314    | 1.261    | 1.398    | 2.5 at tt               |
| buffer_pj    | 0.647    | 0.587    | 0.670    | 1.5 at tt               |
| CPU time     | 11.1 min | 11.1 min | 11.7 min |                         |

## 4 Outcome

Met every bound at every corner. Most ss steps lie between 11 and 15 ps. The largest ones (20.1, 18.2
and 17.0 ps) each follow a short step (6.4, 7.9 and 8.9 ps), and each pair adds up to two ordinary
steps. In every such pair the short step belongs to a bit that the testbench switched late in its quiet
gap, about 190 ps before the next edge at the first node of its cell instead of about 250 ps. The same pattern
appeared in attempt 2. It is likely a property of the testbench timing rather than of the cell, but this
was not proven.
