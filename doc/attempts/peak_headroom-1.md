# Peak headroom, attempt 1

## Starting point

Two tones of 3 dBm average power peak 3 dB above a single tone, so no device
may reach its rating (sg13_lv 1.5 V, sg13_hv 3.3 V, on every terminal pair
including the bulk) below 6 dBm single tone at any corner or crossing. The
stress record put the gain-stage tank cascode (xtank0n, drain to bulk) at
1.5 V at 3.29 dBm at ff_hot_high and 4.82 dBm at ff. The tank sits at vdd, so
on 1.32 V its lv cascodes have 0.18 V of swing left, and it swings about
0.17 V at 3 dBm.

## Change

The tank and dump cascodes became sg13_hv_nmos, 8 um by 0.45 um a unit, with
the fingers left sg13_lv under them. An hv cascode needs about 1 V of gate to
source at the finger density, so its gates moved from vdd to a rail of their
own, vcas_gain, which is a new port of constant_gm_bias and of gain_stage.

| Block | Devices added or changed | Reason |
|---|---|---|
| constant_gm_bias | xrail_feed, lv pmos 8 um by 0.5 um on the constant-gm line | 37.5 uA, a quarter unit, so the replica follows the fingers' current over the corners |
| constant_gm_bias | xrail_diode and xrail_sink, hv nmos 8 um by 1 um; xrail_mirror and xrail_source, hv pmos 8 um by 0.5 um | level shift of the feed to vdd2, as for vcas2 |
| constant_gm_bias | xrail_replica, hv nmos 2 um by 0.45 um, over xrail_level, lv nmos 3 um by 0.2 um | a quarter tank cascode at its density over the finger drain level |
| constant_gm_bias | xgain_source 32 um to 34.4 um | the fingers sit at a lower drain, where DIBL takes 7% of their current |
| gain_stage | xtank and xdump of every segment, hv nmos | the tank node moves onto 3.3 V devices |
| gain_stage | a pin inverter (lv) and a latch of two hv nmos pull-downs and two cross-coupled hv pmos on the rail, for each of g1 to g7 | the rail passes 1.5 V at the slow corners, and the latch draws no static current |
| gain_stage | xcrail, 5 pF cap_cmim on the rail | holds the segment 0 gates and the latches |
| stage_tank | xctunep and xctunen 31.2 um to 30.8 um (1.46 pF to 1.42 pF) | recentres the tank at 2.44 GHz at tt |

The plan expected the hv cascodes to add about 0.35 pF a side to the tank. In
simulation the tank's peak moved up, from 2.36 GHz to 2.42 GHz at tt, so they
load it less than the lv cascodes did, and the tuning capacitor shrank instead
(AC runs by hand of the whole circuit, extracted core, not kept).

## Hand design

DC sweeps of single devices at each corner (by hand, not kept) gave the gate
voltages below. The finger drain is the level device's vgs less the
difference between the cascode's vgs and the replica's, which share a density.

| Corner | hv cascode vgs at 150 uA (V) | lv finger vgs at 150 uA (V) |
|---|---|---|
| tt | 0.98 | 0.61 |
| ss | 1.06 | 0.68 |
| ss_hot | 1.07 | 0.65 |
| ff | 0.90 | 0.57 |
| ff_hot_high | 0.91 | 0.54 |

## Levels

Operating points of the whole circuit at code 7, by hand, on the cells of this
attempt (not kept).

| Corner | vcas_gain (V) | Finger drains (V) | vdd (mA) | vdd2 (mA) |
|---|---|---|---|---|
| tt | 1.522 | 0.445 | 18.94 | 11.76 |
| ss | 1.551 | 0.465 | 12.03 | 11.24 |
| ss_hot | 1.574 | 0.438 | 16.00 | 10.44 |
| ff | 1.432 | 0.428 | 21.77 | 13.04 |
| ff_hot_high | 1.516 | 0.428 | 28.00 | 12.25 |
| ff_hot_low | 1.422 | 0.379 | 23.35 | 11.28 |
| ss_bcs | 1.589 | 0.465 | 15.64 | 13.40 |
| ff_wcs | 1.376 | 0.416 | 16.88 | 10.32 |

## Figures

Code 7 unless said, extracted core, from `signoff sim`. Rows that were not run
for this attempt say so.

| Row | tt | ss | ss_hot | ff | ff_hot_high |
|---|---|---|---|---|---|
| gain (at least 12 dB) | 19.48 dB | 18.46 dB | 15.76 dB | 21.69 dB | 18.68 dB |
| rollett_k, codes 0 and 7 (above 1) | 3444 | 4436 | 4787 | 2462 | 2905 |
| s22_stretch (at most -10 dB) | -3.70 dB | -4.75 dB | -4.75 dB | -2.73 dB | -2.72 dB |
| function and function_tt (at least 12 dB) | not run | 18.04 dB | not run | not run | not run |
| startup (at most 10 us) | not run | 0.83 us | not run | not run | not run |
| compression, ds_benefit, power | not run | not run | not run | not run | not run |
| step, step sigmas | not run | not run | not run | not run | not run |
| oip3, oip3_stretch, model_agreement | not run | not run | not run | not run | not run |

The stress sweeps ran at two crossings, from 3 dBm to the first point past
6.5 dBm.

| Crossing | First device at its rating | Output cascodes at 6 dBm | Gain-stage cascodes at 6 dBm |
|---|---|---|---|
| ff_wcs | 5.84 dBm, output cascodes, drain to bulk | 3.314 V | 1.566 V |
| ss_bcs | none up to 6.52 dBm | 2.791 V | 1.594 V |

## Commands

The runs were made on the working tree that became commit 00fa7b7, whose
netlists it matches (only comments changed at the commit).

```
signoff sim signoff/molpad.toml sparams --corner tt -j 1
signoff sim signoff/molpad.toml sparams --corner ss -j 1
signoff sim signoff/molpad.toml sparams --corner ss_hot -j 1
signoff sim signoff/molpad.toml sparams --corner ff -j 1
signoff sim signoff/molpad.toml sparams --corner ff_hot_high -j 1
signoff sim signoff/molpad.toml powerup --corner ss -j 1
signoff sim benches/crossings.toml stress --corner ff_wcs,ss_bcs --at top=6.5 -j 2
```

## Outcome

The gain stage has its headroom: its tank cascodes are hv and sit at 1.57 V
at 6 dBm against 3.3 V, and its fingers at 0.6 V to 0.7 V. The target was
still missed, at ff_wcs, by the output cascodes at 5.84 dBm. The earlier
record had held that crossing at 3 dBm only, so this sweep was the first to
see it. Attempt 2 keeps every change above.
