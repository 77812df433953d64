# Model excess row, attempt 1

## Change

The DC sweeps of both stages put each drain on its load line: the tank nodes
and the p drain of the core move against the gate by the AC run's drain
amplitude per volt of gate, where before they were held at their idle level.
The damping of the bias-point gm3 got a corner of its own, fitted together
with β so that the knee stage gives the two-tone IM3 of the swept curve's
Fourier fundamental from -20 to +1 dBm a tone. The bench prints both chains
and takes the lower at each tone power.

## Figure

`signoff sim signoff/molpad.toml twotone_check --corner tt` and
`--corner ss_hot`, on the working tree of commit 4b62207 with this change
applied and not yet committed.

| Corner | Transistors at -20 / 0 dBm a tone (dBm) | Model (dBm) | Excess (dB) |
|---|---|---|---|
| tt | 21.09 / 23.95 | 20.25 / 28.88 | -0.84 / +4.92 |
| ss_hot | 22.69 / 18.07 | 20.13 / 21.01 | -2.56 / +2.95 |

The load line moved the ss_hot intercept at 0 dBm a tone from 22.86 to about
21 dBm, but the row missed by 4.4 dB at tt.

## Cause

The gain stage compresses in the circuit more than its swept curve says, and
turns phase with drive. Whole-circuit single tones at ss_hot showed the
tank-to-gate ratio falling 0.41 dB and turning 1.8 degrees at the peak of two
0 dBm tones, where the load-line curve gives 0.24 dB and no phase. Neither
the DC sweep nor the core's block term sees this.
