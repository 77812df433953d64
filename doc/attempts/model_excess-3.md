# Model excess row, attempt 3

## Change

The model credits no cancellation between the two stages. At each tone power
each chain reads the product of each stage with the other made linear, at the
drive that gives that tone power, and adds the two in magnitude. The sum
bounds the whole chain's product for any phase between them, and the lower
of the two chains' bounded intercepts is the model's figure. The whole
chain's own intercept is printed beside it (oip3_whole_chain_dbm).

## Figure

Recomputed from the run folders of attempt 2:

| Corner | Excess at -20 / 0 dBm a tone (dB) | Least bounded intercept, -20 to 0 dBm (dBm) |
|---|---|---|
| tt | -2.93 / -3.04 | 18.15 |
| ss | -3.42 / -4.71 | 16.80 |
| ss_hot | -7.11 / -1.33 | 15.20 |
| ff | -1.07 / -3.48 | 19.18 |
| ff_hot_high | -7.01 / -0.67 | 19.27 |

The row is met at every corner, with the model under the transistors at
every point. The cost is the margin of the OIP3 row: the bound gives
15.20 dBm at ss_hot against 15 dBm, and the stretch row of 18 dBm is missed
at ss and ss_hot. The sign-off run of the committed change gives the
figures of record (README, results table).
