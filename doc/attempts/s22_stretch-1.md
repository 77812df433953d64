# S22 stretch row, attempt 1

## Change

We gave the output a back termination. A 360 ohm rppd (10 um by 13.6 um) now sits
across outp and outn, the windings go from 6.1 nH and 5.1 nH to 4.8 nH and 3.8 nH
with k 0.8 and Q 10 kept, and the primary cap_cmim grows from 20.3 um to 23.3 um
square (0.62 pF to 0.82 pF) to recentre the output at 2.44 GHz. Only
cells/output_balun.spice changed.

## Why

The cascode drains are close to an ideal current source. With the balun replaced
by DC feeds, the drains show about 44 kohm and 0.14 pF differential at tt, so
every loss that the load sees behind it comes from the windings. With Q 10 on
each winding that loss is light, and the load looked back into 308-160j ohm at tt
and 510+100j ohm at ff, which is the -4.45 dB and -3.32 dB we started from. These
impedances come from runs by hand of the sparams deck, with its S-parameters
written out in complex form and once with the balun replaced by DC feeds. Those
runs are not kept in the project.

Referred to the drains, the conductance behind the load must be at least 0.52
times the load's own for |S22| of 0.316 (-10 dB). The ±10% of cap_cmim at ss and
ff moves the drain susceptance by about 1.2 mS against a load of 5.7 mS, which
raises the need to about 0.55. The windings gave about 0.22. Because the drain
swing at 3 dBm is pinned by the hv drain rating at ff (3.23 V against 3.3 V), the
extra loss has to be fed by more drain current, about (1 + 0.55)/(1 + 0.22) = 1.27
times, so any lever that meets the row costs about 2 dB of gain.

We checked the levers with a two-port of the coupled windings, with the drain
load taken from the AC run above. It reproduced the starting point within
0.1 dB (-4.37 dB at tt, -3.38 dB at ff).

| Lever | Worst S22 over the cap corners | Gain change at ss |
|---|---|---|
| Turns ratio and primary tuning only (2.2 nH, 1.9 pF) | -8.5 dB | -3.6 dB |
| rppd across the primary, windings as they were | -10.7 dB | -2.7 dB |
| rppd across the primary, windings resized | -10.8 dB | -2.5 dB |
| rppd across the secondary, windings resized | -10.7 dB | -1.9 dB |

Ratio and tuning alone do reach -10 dB at tt, with a small primary whose own loss
is large, but the large tuning capacitor then detunes the match at the cap
corners. Of the resistive placements, the one across the secondary cost the least
gain at the slow corners, where gain is shortest, and it raises the drain swing by
only 2%. At ff both the resistor and the capacitor come out low, and the lower
resistance pulls the detuned output back toward 100 ohm.

## Figures

All figures are from the schematic at code 7, from `signoff sim`.

| Figure | Before | tt | ss | ss_hot | ff |
|---|---|---|---|---|---|
| S22 (sparams.s22_db) | -4.45 tt, -3.32 ff | -11.69 dB | -10.76 dB | -10.81 dB | -10.77 dB |
| Gain (sparams.gain_db) | 20.41 tt, 16.44 ss_hot | 18.46 dB | 16.84 dB | 14.60 dB | 20.89 dB |
| Gain at code 0 | 6.77 tt, 3.04 ss_hot | 4.81 dB | 3.31 dB | 1.20 dB | 6.94 dB |
| Rollett K, codes 0 and 7 (sparams.k_min) | 792 ff | 2461 | 3644 | 3638 | 1968 |
| Compression at 3 dBm (compress.comp_db) | 0.026 tt, 0.084 ss | 0.019 dB | 0.103 dB | 0.073 dB | 0.103 dB |
| Compression, auxiliaries grounded | 0.387 tt | 0.632 dB | 0.673 dB | 1.159 dB | 0.391 dB |
| DS benefit (compress.ds_gain_db) | 0.361 tt | 0.612 dB | | | |
| Power at 3 dBm (compress.power_mw) | 56.1 tt | 58.5 mW | | | |
| hv drain peak at 3 dBm | 3.225 ff | 3.001 V | 2.763 V | 2.763 V | 3.238 V |
| Off gain-stage cascode, drain to gate peak | 1.371 tt, 1.454 ff | 1.420 V | 1.307 V | 1.366 V | 1.4998 V |
| Gain after power-up (powerup.gain_db) | 15.95 ss_hot | 18.23 dB | 16.35 dB | 14.10 dB | 20.90 dB |

Every binding row in the table holds, and S22 meets -10 dB at every corner with
0.76 dB to spare at worst.

The DS benefit grew from 0.36 dB to 0.61 dB. The output stage now delivers about
25% more drain current at 3 dBm, so the main devices alone compress harder
(0.63 dB against 0.39 dB at tt) while the auxiliaries still hold the DS-on
compression near zero.

Note that the same extra drive raises the swing on the gain-stage tank. The off
gain-stage cascodes now reach 1.4998 V from drain to gate at ff against their
1.5 V rating, up from 1.454 V, which leaves no margin. The fast-hot high-supply
crossing, the device-stress case, was not run. The hv drain peak at ff rose
from 3.225 V to 3.238 V against 3.3 V.

## Commands

```
signoff sim signoff/molpad.toml sparams --corner tt -j 2
signoff sim signoff/molpad.toml sparams --corner ss_hot -j 2
signoff sim signoff/molpad.toml sparams --corner ff -j 2
signoff sim signoff/molpad.toml sparams --corner ss -j 2
signoff sim signoff/molpad.toml compress --corner tt -j 2
signoff sim signoff/molpad.toml compress --corner ff -j 2
signoff sim signoff/molpad.toml compress --corner ss -j 2
signoff sim signoff/molpad.toml compress --corner ss_hot -j 2
signoff sim signoff/molpad.toml powerup --corner ss_hot -j 2
signoff sim signoff/molpad.toml powerup --corner tt -j 2
signoff sim signoff/molpad.toml powerup --corner ss -j 2
signoff sim signoff/molpad.toml powerup --corner ff -j 2
```

The starting compress figures at ff (hv drain 3.225 V, off cascode 1.454 V) come
from `signoff sim signoff/molpad.toml compress --corner ff -j 2` on the cell as it
was before this change. The steps, mismatch and crossing runs were not repeated.
The gain steps are ratios of the same linear path and the balun is common to every
code, so they should not move.

## Outcome

Not kept. The row is met at every corner on the schematic, but the device-stress
sweep at the crossings then found the gain-stage tank past the 1.5 V rating of
sg13_lv at 3 dBm: 1.543 V at ff_hot_high (ff, 85 C, 1.32 V and 2.75 V) and
1.532 V at ff_wcs, against 1.485 V and 1.487 V with the balun as it was
(`signoff sim benches/crossings.toml stress --corner ff_hot_high,ff_wcs --at sweep=0 -j 2`).
The largest voltage is the tank node against the substrate, on the drain of the
always-on tank cascode and on the drain-to-gate of the off ones. The tank node
sits at vdd, so at 1.32 V it has only 0.18 V of swing left, and the 27% more
drive that the back termination asks for takes it past. The balun went back to
6.1 nH, 5.1 nH and 0.62 pF with no back termination.
