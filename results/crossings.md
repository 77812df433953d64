# Crossings

The four corners of signoff/molpad.toml move process, supplies and passives
together (slow devices with low supplies and wcs passives, fast devices with
high supplies and bcs passives). The specification's ranges also allow the
crossings below, and we run each block's shortest bench at them once, outside
CI. The device peaks at these crossings are in results/stress.md. They live in benches/crossings.toml,
which includes signoff/molpad.toml and adds four corners. CI runs `signoff run`
only on the configurations in signoff/, so it never reads this one.

| Crossing | Devices | Temperature | vdd, vdd2 | res, cap, hbt |
|---|---|---|---|---|
| ff_hot_low | ff | 85 C | 1.08 V, 2.25 V | bcs |
| ff_hot_high | ff | 85 C | 1.32 V, 2.75 V | bcs |
| ss_bcs | ss | -40 C | 1.08 V, 2.25 V | bcs |
| ff_wcs | ff | -40 C | 1.32 V, 2.75 V | wcs |

Every figure is from the schematic at code 7 unless a code is named, from
`make crossings` on commit ddecffa. That target runs the three commands below,
one a bench. The limits are those of the specification, and ds_benefit is held
at tt alone, so its figures here are for the record.

## sparams

    signoff sim benches/crossings.toml sparams --corner ff_hot_low,ff_hot_high,ss_bcs,ff_wcs -j 2 --out build/crossings/sparams

| Crossing | Gain, code 7 (dB) | Gain, code 0 (dB) | Least K, code 7 | Least K, code 0 | S11, code 7 (dB) | S22, code 7 (dB) | vdd (mA) | vdd2 (mA) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 18.79 | 4.97 | 980 | 23061 | -10.41 | -3.47 | 23.50 | 11.18 |
| ff_hot_high | no figures | no figures | no figures | no figures | no figures | no figures | 29.29 | 12.10 |
| ss_bcs | 19.62 | 5.67 | 1385 | 33560 | -10.71 | -3.44 | 14.31 | 13.38 |
| ff_wcs | 21.68 | 8.29 | 1054 | 25286 | -10.44 | -5.37 | 17.86 | 10.26 |

## compress

    signoff sim benches/crossings.toml compress --corner ff_hot_low,ff_hot_high,ss_bcs,ff_wcs -j 2 --out build/crossings/compress

| Crossing | comp_db | comp_off_db | ds_gain_db | Power (mW) | hv drain peak (V) | hv vdg peak (V) | Gain cascode vdg peak (V) | Least main drain (V) |
|---|---|---|---|---|---|---|---|---|
| ff_hot_low | 0.115 | 0.594 | 0.479 | 54.5 | 2.735 | 1.065 | 1.266 | 0.460 |
| ff_hot_high | no figures | | | | | | | |
| ss_bcs | 0.088 | 0.326 | 0.238 | 48.8 | 2.724 | 0.777 | 1.237 | 0.580 |
| ff_wcs | 0.120 | 0.298 | 0.178 | 57.7 | 3.251 | 1.586 | 1.488 | 0.509 |

## powerup

    signoff sim benches/crossings.toml powerup --corner ff_hot_low,ff_hot_high,ss_bcs,ff_wcs -j 2 --out build/crossings/powerup

| Crossing | Gain of the tone (dB) | Settling (us) |
|---|---|---|
| ff_hot_low | 18.74 | 0.54 |
| ff_hot_high | no figures | no figures |
| ss_bcs | 19.61 | 0.66 |
| ff_wcs | 21.34 | 0.60 |

## ff_hot_high

Every bench refuses ff_hot_high, because the operating point draws 29.29 mA
from vdd, 157% of the 18.6 mA budget in benches/fixture.spice, and the benches
print no figure outside 50 to 150% of it. The bias is healthy. The constant-gm
law raises the gain-stage current with temperature, the rppd corner, the
process and the supply, and the vdd current runs from 0.60 (ss) to 1.57
(ff_hot_high) times its tt value. doc/failures/gain-current-at-fast-hot.md
has the cause.

We tried three changes in constant_gm_bias to cut the supply term, each judged
by operating points of the whole circuit (ngspice by hand, schematic). None
kept ff_hot_high under 150% of its own tt current, so none was kept.

| Attempt | Core current change, 1.08 to 1.32 V at tt | vdd current ss, tt, ff_hot_high (mA) | ff_hot_high over tt |
|---|---|---|---|
| As built | ±8.2% | 11.09, 18.79, 29.29 | 1.56 |
| 1. Core nmos at L 0.5 um, W/L kept | ±6.7% | 9.76, 17.48, 28.09 | 1.61 |
| 2a. Mirror pmos at L 1 um, W doubled | ±7.6% | 11.44, 18.93, 29.13 | 1.54 |
| 2b. As 2a, with the core nmos at L 1 um | ±5.3% | 9.58, 17.07, 27.37 | 1.60 |
| 3. Cascode on the wide core device, gate on core_n, core rppd l 8.5 um | ±5.2% | 12.37, 20.93, 33.20 | 1.59 |

To see the rows there, we ran the same three benches in a scratch copy of
commit ddecffa whose vdd budget was moved from 18.6 mA to 20.0 mA (so the band
runs from 10 to 30 mA), with

    signoff sim benches/crossings.toml BENCH --corner ff_hot_high -j 2 --out build/diag/BENCH

| Figure | ff_hot_high | Limit |
|---|---|---|
| Gain, code 7 | 20.58 dB | at least 12 dB |
| Gain, code 0 | 6.70 dB | |
| Least K, codes 7 and 0 | 852, 20234 | above 1 |
| S22, code 7 | -3.40 dB | stretch, at most -10 dB |
| comp_db | 0.053 dB | at most 0.6 dB |
| ds_gain_db | 0.416 dB | at least 0.3 dB at tt |
| Power | 76.4 mW | at most 115 mW at tt |
| hv drain peak, hv vdg peak | 3.230 V, 1.512 V | |
| Gain cascode vdg peak | 1.485 V | |
| Gain of the tone after power-up | 20.53 dB | at least 12 dB |
| Settling | 0.48 us | at most 10 us |

## Outcome

No block stops working and no row is missed at ff_hot_low, ss_bcs or ff_wcs.
At ff_hot_high every row is met once the supply-current band admits the
current of a healthy constant-gm bias, and the committed benches print nothing
there. That is the one crossing that should join signoff/molpad.toml as its
fifth corner. It is the device-stress case (results/stress.md), where the
3 dBm peaks come within 15 mV of the sg13_lv rating and 70 mV of the sg13_hv
rating. Before it can join, the band of the supply-current check must follow
the spread of the constant-gm current, or CI fails every row at that corner.
