# DQS delay step, attempt 1: three inverters with MIM loads

## 1 Design

delay_cell was three inverters (nfet 1 um, pfet 2 um). Each of its eight loads was a MIM capacitor of
1.4 um by 1.4 um with its top plate on an inner node and its bottom plate grounded by an nfet switch
(W=1.5 um) when the load bit was high. Even slots sat on the first inner node and odd slots on the
second, so each inner node carried up to four loads. DELAY_LINE chained 20 cells, with code bit k in
slot k div 20 of cell k mod 20.

## 2 Runs

Each corner was run once with `SIGNOFF_CORNER=<corner> python3 -m arox.dqs`. The delay tables are kept
in build/work/dqs (tt), build/work/dqs_ss/dqs (ss) and build/work/dqs_ff/dqs (ff).

## 3 Figures

The figures of the three runs are listed below.

| Figure       | tt      | ss      | ff      | Bound                   |
|--------------|---------|---------|---------|-------------------------|
| step_ps      | 19.83   | 39.70   | 13.12   | 25 at ss (limit 30)     |
| range_ps     | 2393.2  | 3776.2  | 1500.6  | 1250 at ff              |
| reversals    | 0       | 0       | 0       | 0                       |
| duty_ps      | 10.91   | 18.96   | 19.41   | 20                      |
| line_pj      | 1.357   | 1.394   | 1.317   | 2.5 at tt               |
| CPU time     | 7.7 min | 7.3 min | 7.9 min |                         |

## 4 Outcome

Failed at ss. The steps alternated from one cell to the next at every corner (about 21 and 26 ps at
ss, 7 and 11 ps at ff), because a load on a node that carries a rising edge adds a different delay from
one on a node that carries a falling edge, and the polarity of each node flips from cell to cell. Above
code 100 at ss the nodes with three or four loads were so slow that an edge started before the previous
one had settled, and the steps spread to between 4 and 40 ps. The ss range was 2.5 times the ff range,
of which a factor of about 1.6 comes from the MIM capacitance itself (its high and low corners), so
scaling the load down could not meet the ss step before the ff range fell below 1250 ps.
