# Peak headroom, attempt 2

## Change

Attempt 1 moved the gain-stage tank onto hv cascodes with a rail of their own,
and its headroom was then won at every corner, but a stress sweep at the
ff_wcs crossing found the output cascodes at 3.3 V, drain to bulk, at
5.84 dBm. This attempt keeps all of attempt 1 and adds two changes.

| Block | Change | Reason |
|---|---|---|
| output_balun | centre-tap resistor xrtap from 10 ohm to 18 ohm (rsil 20 um by 48 um) | the drain level falls 0.07 V (ff_wcs) to 0.09 V (tt), and with it the hv drain peak at every corner |
| constant_gm_bias | xrail_diode and xrail_sink from 8 um to 16 um by 1 um | the rail feed kept only 0.16 V of drain to source at ss and ran 15% light at ss_bcs |

The centre-tap resistor carries only the primary's common-mode current, so
the gain, the match and the steps do not move, and its damping of the
common-mode loop can only grow. The drains now sit about 0.2 V under vdd2.

## Circuit as built

| Node | ff_wcs | tt | ss_bcs |
|---|---|---|---|
| vcas_gain, the cascode rail | 1.38 V (least) | 1.53 V | 1.61 V (greatest) |

Finger drains sit at 0.45 V at tt, 0.47 V at ss, and from 0.40 V (ff_hot_low)
to 0.48 V (ss_bcs) over every corner and crossing. These levels come from
operating points of the whole circuit by hand on the netlists of commit
2f746fb, not kept.

## Device stress

Every corner and crossing, single tone, code 7, DS on. ff and ff_hot_high
sweep to 1 dB compression; the others stop at the first point past 6.5 dBm.

| Corner | First device at its rating | Output cascodes at 6 dBm | Gain-stage cascodes at 6 dBm | 1 dB compression |
|---|---|---|---|---|
| tt | none up to 6.90 dBm | 2.868 V | 1.537 V | |
| ss | none up to 6.93 dBm | 2.683 V | 1.567 V | |
| ss_hot | none up to 6.61 dBm | 2.563 V | 1.611 V | |
| ff | 7.63 dBm, output cascodes | 3.190 V | 1.532 V | 13.05 dBm |
| ff_hot_high | 9.19 dBm, output cascodes | 3.081 V | 1.578 V | 9.66 dBm |
| ff_hot_low | none up to 6.56 dBm | 2.607 V | 1.458 V | |
| ss_bcs | none up to 6.51 dBm | 2.690 V | 1.615 V | |
| ff_wcs | none up to 6.55 dBm | 3.197 V | 1.567 V | |

The 6 dBm columns give the sweep's point nearest 6 dBm (5.85 to 6.19 dBm).
Every other class stays further from its rating: the gain-stage fingers reach
0.70 V, the pin inverters and the lv bias devices see vdd, the latches and the
hv cascode gates see the rail, and the hv bias devices reach 1.97 V. Two tones
of 0 dBm each (6.0 dBm peak envelope power) take the output cascodes to
3.191 V at ff and 3.085 V at ff_hot_high, and the gain-stage cascodes to
1.532 V and 1.581 V, within 5 mV of the single tone at the same envelope
power.

## Figures

Code 7, extracted core, from `signoff sim`. A figure in brackets is outside
the corners the row is held at, and is given for reference.

| Row | tt | ss | ss_hot | ff | ff_hot_high |
|---|---|---|---|---|---|
| gain (at least 12 dB) | 19.51 dB | 18.48 dB | 15.81 dB | 21.72 dB | 18.74 dB |
| compression (at most 0.6 dB) | 0.004 dB | 0.003 dB | 0.162 dB | 0.059 dB | 0.089 dB |
| ds_benefit, tt (at least 0.3 dB) | 0.396 dB | (0.423 dB) | (0.676 dB) | (0.180 dB) | (0.427 dB) |
| power, tt (at most 115 mW) | 56.5 mW | (42.4 mW) | (45.4 mW) | (69.1 mW) | (75.4 mW) |
| oip3 (at least 15 dBm) | 20.17 dBm | 20.07 dBm | 23.20 dBm | 20.09 dBm | 22.28 dBm |
| oip3_stretch (at least 18 dBm) | met | met | met | met | met |
| model_agreement (at most 0.25 dB) | 0.049 dB | 0.095 dB | 0.158 dB | 0.014 dB | 0.020 dB |
| step (1.6 to 2.4 dB) | 1.89 to 2.04 dB | 1.87 to 2.03 dB | 1.82 to 2.02 dB | 1.94 to 2.06 dB | 1.91 to 2.05 dB |
| step1_sigma to step7_sigma, tt, 30 samples (at most 0.1 dB) | 0.015 dB at most (step 1) | | | | |
| rollett_k, codes 0 and 7 (above 1) | 3397 | 4372 | 4517 | 2448 | 2850 |
| function and function_tt (at least 12 dB) | 19.33 dB | 18.06 dB | 15.36 dB | 21.75 dB | 18.73 dB |
| startup, both supply orders (at most 10 us) | 0.60 us | 0.83 us | 0.85 us | 0.42 us | 0.48 us |
| s22_stretch (at most -10 dB) | -3.71 dB | -4.77 dB | -4.77 dB | -2.73 dB | -2.73 dB |

Every binding row holds at every corner run, and the gain at ss_hot rose from
15.59 dB to 15.81 dB. The vdd current is 19.01 mA at tt and 28.14 mA at
ff_hot_high (141% of the 20 mA budget), and vdd2 adds 75 uA for the rail. The
mismatch run gives a vdd spread of 1.62 mA sigma against 1.53 mA before, and
a balance sigma at code 7 of 0.027 dB and 0.13 degrees against 0.015 dB and
0.10 degrees.

## Commands

The stress sweep at ff_wcs and the compression at ss ran on the working tree
that became commit 2f746fb, and the rest on 2f746fb itself, except the model
at ff, which ran on commit 5feaa2d after the model bench had stopped there on
a split line of its log (doc/failures/ngspice-notes-split-a-line.md). That
commit changes only the runner, so every figure is of the netlists of
2f746fb.

```
signoff sim benches/crossings.toml stress --corner ff,ff_hot_high -j 2
signoff sim benches/crossings.toml stress --corner CORNER --at top=6.5 -j 1     (tt, ss, ss_hot, ff_hot_low, ss_bcs, ff_wcs)
signoff sim signoff/molpad.toml sparams --corner CORNER -j 1                   (each of the five)
signoff sim signoff/molpad.toml steps --corner CORNER --samples 0 -j 1         (each of the five)
signoff sim signoff/molpad.toml steps --corner tt --samples 30 -j 1
signoff sim signoff/molpad.toml compress --corner CORNER -j 1                  (each of the five)
signoff sim signoff/molpad.toml powerup --corner CORNER -j 1                   (each of the five)
signoff sim signoff/molpad.toml model --corner CORNER -j 1                     (each of the five)
```

## Outcome

Kept. No device reaches its rating below 6 dBm single tone at any corner or
crossing, and the least room is at ff, where the output cascodes reach 3.3 V
at 7.63 dBm. The gain-stage cascodes stay under 1.62 V against their 3.3 V.

## Planted faults

Each fault patch applies to a clean copy of commit 7a18e8c (the design of this
attempt) and still moves its row, from one `signoff sim` at one corner on a
patched copy outside the project.

| Patch | Run | Figure | Row |
|---|---|---|---|
| segment3_units | steps at tt | step 3 of 1.299 dB | step missed |
| dead_startup | powerup at ss | 17.37 us from the zero-current state | startup missed |
| main_replica_width | model at ss | OIP3 of 12.80 dBm, vdd2 at 7.37 mA | oip3 missed |
