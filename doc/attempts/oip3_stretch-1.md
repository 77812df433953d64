# OIP3 stretch row, attempt 1

## Starting point

The model put the least intercept at 16.83 dBm at ss against the stretch row's
18 dBm, with every other corner at 19.7 dBm or more. The cause is the
auxiliaries over-compensating in the cold: the core's bias-point gm3 was
+0.388 A/V³ at ss against +0.213 A/V³ at tt. The two-tone record of the
transistors agreed on the direction, with 18.99 dBm at -12 dBm a tone at ss
(`make twotone CORNER=ss` at commit 0756a7b).

## Using the model

We moved vaux alone in the model's DC sweeps at ss, with the couplings and the
dynamic term of the ss run held, and read the Eq. (8) and Fourier intercepts.
These runs were made by hand from the model bench's own sweep deck and are not
kept in the project.

| vaux change at ss (mV) | gm3 (A/V³) | Least intercept, Eq. (8) (dBm) | Fourier (dBm) |
|---|---|---|---|
| 0 | 0.388 | 16.83 | 16.75 |
| -8 | 0.327 | 16.25 | 17.52 |
| -16 | 0.248 | 19.67 | 18.87 |
| -20 | 0.207 | 21.37 | 19.84 |
| -30 | 0.105 | 25.77 | 23.28 |

A vaux 16 to 20 mV lower, or iaux about half, is what ss needs. The same
study at ss_hot showed that 10 mV more costs about 1 dB there, so the change
must leave the hot corners alone.

## Change

iaux was the constant-gm current. It is now 1.8 times that current less 0.17
times the main-idle reference current (the threshold-over-rppd current, nearly
flat over the corners). The constant-gm current dips at slow and cold, so the
difference falls to about half there and stays put at tt. Three devices were
added in cells/constant_gm_bias.spice and the aux source widened from 2 um to
3.85 um.

| Corner | iaux before (uA) | iaux after (uA) | vaux change (mV) |
|---|---|---|---|
| tt | 9.78 | 9.90 | +0.4 |
| ss | 5.90 | 3.12 | -16.8 |
| ss_hot | 8.39 | 8.14 | -1.2 |
| ff | 11.20 | 11.45 | +0.7 |
| ff_hot_high | 14.57 | 18.60 | +10.5 |

The currents come from operating points of the two bias cells by hand at each
corner, not kept.

## Figures

Model bench on the extracted core, `signoff sim signoff/molpad.toml model --corner tt,ss,ss_hot,ff,ff_hot_high`,
before at commit cea49b0 and after at commit 3481035.

| Corner | oip3_dbm before | after | oip3_fourier_dbm after | agree_db after |
|---|---|---|---|---|
| tt | 19.72 | 19.75 | 19.84 | 0.043 |
| ss | 16.83 | 19.80 | 18.88 | 0.082 |
| ss_hot | 21.52 | 22.09 | 19.29 | 0.070 |
| ff | 20.59 | 20.72 | 19.90 | 0.012 |
| ff_hot_high | 23.46 | 23.96 | 24.07 | 0.010 |

The transistors confirm it. The two-tone record at ss now gives 21.09 dBm at
-12 dBm a tone against 18.99 dBm before (`make twotone CORNER=ss` at commit
3933fe8).

## Outcome

Kept. The stretch row is met at every corner of signoff/molpad.toml on the
model, with the least at tt. The other rows were judged by the whole sign-off
run that followed, listed in the README's results table. At the ff_wcs
crossing outside CI (fast devices at -40 C with wcs passives) the model gives
17.26 dBm, under the stretch row, because iaux stays at 8.7 uA there
(results/crossings.md). That case is listed in signoff/pending.
