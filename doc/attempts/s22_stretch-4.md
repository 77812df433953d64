# S22 stretch row, attempt 4

## Change

Attempt 1's back termination came back once the gain-stage tank sat on hv
cascodes (peak headroom, attempt 2), because the tank's lv rating was the only
row it had missed. The windings went from 6.1 nH and 5.1 nH to 4.8 nH and
3.8 nH, an rppd across outp and outn terminates the secondary, and the primary
cap_cmim grew. The 18 ohm centre-tap resistor of attempt 2 stayed.

Attempt 1's values (360 ohm, 0.82 pF) were tuned on the schematic core. With
the extracted core they gave S22 of -11.0 dB at tt but -9.57 dB at ff and
-9.46 dB at ff_hot_high, so the centre sat toward the high-capacitance
corners. A grid of sparams runs at tt, ss_hot and ff picked the values kept
for this attempt.

| Tuning, rppd | S22 at tt | at ss_hot | at ff | Gain at ss_hot |
|---|---|---|---|---|
| 0.82 pF, 360 ohm (attempt 1) | -11.02 dB | -11.01 dB | -9.57 dB | 13.93 dB |
| 0.85 pF, 360 ohm | -11.53 dB | -10.61 dB | -10.51 dB | 13.73 dB |
| 0.85 pF, 330 ohm | -12.13 dB | -10.94 dB | -11.15 dB | 13.62 dB |
| 0.89 pF, 360 ohm | -11.61 dB | -9.92 dB | -11.39 dB | 13.47 dB |
| 0.89 pF, 330 ohm | -12.13 dB | -10.16 dB | -12.10 dB | 13.37 dB |

The attempt used 0.85 pF (cap_cmim 23.8 um square) and about 330 ohm (rppd
10 um by 12.5 um).

## Figures

Code 7, extracted core, from `signoff sim` on commit 6e05df8 (the sparams
runs on the working tree that became it, with the same netlists).

| Row | tt | ss | ss_hot | ff | ff_hot_high |
|---|---|---|---|---|---|
| s22_stretch (at most -10 dB) | -12.13 dB | -11.04 dB | -10.94 dB | -11.15 dB | -11.02 dB |
| gain (at least 12 dB) | 17.34 dB | 16.27 dB | 13.62 dB | 19.49 dB | 16.55 dB |
| compression (at most 0.6 dB) | 0.033 dB | 0.016 dB | 0.302 dB | 0.073 dB | 0.180 dB |
| ds_benefit, tt (at least 0.3 dB) | 0.657 dB | (0.724 dB) | (1.175 dB) | (0.344 dB) | (0.728 dB) |
| power, tt (at most 115 mW) | 59.2 mW | (45.2 mW) | (48.4 mW) | (72.0 mW) | (78.3 mW) |
| oip3 (at least 15 dBm) | 20.07 dBm | 17.79 dBm | no figure | 19.69 dBm | 19.01 dBm |
| oip3_stretch (at least 18 dBm) | met | missed | no figure | met | met |
| model_agreement (at most 0.25 dB) | 0.071 dB | 0.148 dB | no figure | 0.018 dB | 0.038 dB |
| step (1.6 to 2.4 dB) | 1.89 to 2.04 dB | 1.87 to 2.03 dB | 1.82 to 2.02 dB | 1.94 to 2.06 dB | 1.91 to 2.05 dB |
| step1_sigma to step7_sigma, tt, 30 samples (at most 0.1 dB) | 0.015 dB at most (step 1) | | | | |
| rollett_k, codes 0 and 7 (above 1) | 8929 | 10543 | 10907 | 7157 | 8353 |
| function and function_tt (at least 12 dB) | 17.12 dB | 15.79 dB | 13.12 dB | 19.50 dB | 16.51 dB |
| startup, both supply orders (at most 10 us) | 0.59 us | 0.84 us | 0.85 us | 0.42 us | 0.48 us |

A figure in brackets is outside the corners the row is held at. At ss_hot the
model bench stopped with "amplitude 0.4595 V lies outside the swept reach of
0.45 V": the back termination asks the core for more gate swing at 3 dBm than
the model's DC sweep spans, so the oip3 and model_agreement rows have no
figure there, which fails them.

The stress sweeps, from 3 dBm to the first point past 6.5 dBm:

| Corner | First device at its rating | Output cascodes near 6 dBm | Gain-stage cascodes near 6 dBm |
|---|---|---|---|
| ff | none up to 6.96 dBm | 3.178 V at 5.98 dBm | 1.601 V |
| ff_hot_high | none up to 6.54 dBm | 3.061 V at 6.13 dBm | 1.685 V |
| ff_wcs | none up to 6.52 dBm | 3.193 V at 6.03 dBm | 1.641 V |

## Commands

```
signoff sim signoff/molpad.toml sparams --corner CORNER -j 1                  (each of the five, and the grid at tt, ss_hot and ff)
signoff sim signoff/molpad.toml compress --corner CORNER -j 1                 (each of the five)
signoff sim signoff/molpad.toml steps --corner CORNER --samples 0 -j 1        (each of the five)
signoff sim signoff/molpad.toml steps --corner tt --samples 30 -j 1
signoff sim signoff/molpad.toml powerup --corner CORNER -j 1                  (each of the five)
signoff sim signoff/molpad.toml model --corner CORNER -j 1                    (each of the five)
signoff sim benches/crossings.toml stress --corner ff,ff_hot_high --at top=6.5 -j 2
signoff sim benches/crossings.toml stress --corner ff_wcs --at top=6.5 -j 1
```

## Outcome

Not kept. S22 meets -10 dB at every corner and no device reaches its rating
below 6 dBm at ff, ff_hot_high or ff_wcs, but two locked rows no longer hold:
the model has no OIP3 or agreement figure at ss_hot, and OIP3 at ss falls to
17.79 dBm, under the 18 dBm stretch row that attempt 2 met with 20.07 dBm. The
extra drain current swings the main devices harder (alone they compress
0.74 dB at ss against 0.43 dB), and the intercept at ss falls with it. The balun went
back to attempt 2's (6.1 nH and 5.1 nH, 0.62 pF, no back termination, 18 ohm
tap) in commit 7a18e8c. S22 stays at -3.71 dB at tt and -2.73 dB at ff and
ff_hot_high, printed as unmet.

Meeting the row needs the back termination together with a new DS balance
(iaux at the cold corner and the main idle) and a model sweep that reaches the
larger gate swing, which is more than one recorded attempt can carry.
