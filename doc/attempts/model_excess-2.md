# Model excess row, attempt 2

## Change

The gain stage got a block term like the core's: two short single tones of
the whole circuit (an eighth of, and exactly, the peak of two 0 dBm tones)
give the change of the tank-to-gate phasor, and what the swept curve does not
explain becomes a gain term in dB/V² and a phase term in degrees/V² on the
gain stage. The core's term got its phase the same way. The describing
functions became complex, so the envelope now reads complex lines.

## Figure

`signoff sim signoff/molpad.toml twotone_check --corner tt,ss,ss_hot,ff,ff_hot_high -j 3`
on the working tree of commit 4b62207 with attempts 1 and 2 applied. That run
still dropped the quadrature part of each line in the envelope, so the model
figures below were recomputed from the same run folders (the same sweeps and
block runs) once the envelope read complex lines.

| Corner | Excess at -20 / 0 dBm a tone, as run (dB) | Recomputed (dB) |
|---|---|---|
| tt | -0.37 / +2.46 | -0.48 / +1.41 |
| ss | -1.35 / +8.40 | -1.35 / +8.10 |
| ss_hot | +0.12 / +0.85 | +0.09 / +0.85 |
| ff | +0.09 / +1.63 | +0.03 / +0.27 |
| ff_hot_high | +4.64 / +0.65 | -1.23 / +0.41 |

## Cause

At ss the two stages' products cancel in the model near 0 dBm a tone (the
model's whole chain reads IM3 at -67 dBc where the transistors give
-50 dBc). The gain stage's product is compressive and the core's expansive,
and a null of their sum moves by several dB for a few degrees of error in the
phase between them, which the model can't give to that accuracy.
