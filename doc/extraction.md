# Schematic against extracted core

The output core (output_stage) is drawn, and every locked row of
signoff/molpad.toml simulates its extracted netlist, with capacitance only. The
core is mirrored about its main and auxiliary rows: every lv stripe has a riser
up and one down, each half has a cascode row of its own, and each gate has one
line, p above the rows and n below. doc/current-density.md lists its
conductors and doc/output_stage.png shows it.

The table gives each figure on the schematic and on the extraction, schematic
first, at code 7 unless a code is named. The schematic core carries no
wire-load estimates, because they left it when it became the LVS reference.
Every other block is schematic in both columns, with its estimated wire loads.
Both columns come from one pair of runs:

    signoff sim signoff/molpad.toml sparams steps compress powerup --corner tt,ss,ss_hot,ff,ff_hot_high --samples 0 -j 2 --out build/extraction/extracted
    signoff sim signoff/molpad.toml sparams steps compress powerup --corner tt,ss,ss_hot,ff,ff_hot_high --samples 0 --schematic -j 2 --out build/extraction/schematic

The figures below are from 624ab0e, the circuit with the redrawn core and the
gain stage on its hv tank cascodes.

| Figure | tt | ss | ss_hot | ff | ff_hot_high |
|---|---|---|---|---|---|
| Gain, code 7 (dB) | 19.94 / 19.30 | 19.30 / 18.33 | 16.69 / 15.55 | 21.79 / 21.61 | 18.86 / 18.54 |
| Gain, code 0 (dB) | 5.99 / 5.42 | 5.47 / 4.54 | 3.01 / 1.92 | 7.70 / 7.57 | 4.82 / 4.57 |
| Compression, DS on (dB) | 0.018 / 0.004 | 0.035 / 0.001 | 0.136 / 0.162 | 0.086 / 0.059 | 0.082 / 0.087 |
| Compression, auxiliaries grounded (dB) | 0.408 / 0.441 | 0.421 / 0.483 | 0.831 / 0.951 | 0.246 / 0.256 | 0.545 / 0.549 |
| ds_gain_db (dB) | 0.390 / 0.437 | 0.386 / 0.483 | 0.695 / 0.789 | 0.161 / 0.198 | 0.463 / 0.461 |
| Least K, code 7 | 1615 / 3343 | 2082 / 4323 | 2345 / 4471 | 1070 / 2406 | 1357 / 2782 |
| Least K, code 0 | 39398 / 82806 | 51615 / 108577 | 60048 / 116207 | 25104 / 57296 | 32597 / 68110 |
| Gain steps (dB) | 1.924 to 2.051 / 1.905 to 2.046 | 1.893 to 2.041 / 1.881 to 2.037 | 1.847 to 2.032 / 1.834 to 2.027 | 1.945 to 2.072 / 1.942 to 2.063 | 1.944 to 2.063 / 1.927 to 2.054 |
| Balance at code 7 (dB) | 0 / -0.0002 | 0 / -0.0011 | 0 / -0.0002 | 0 / -0.0004 | 0 / 0.0006 |
| Balance at code 7 (degrees from 180) | 0 / 0.033 | 0 / 0.028 | 0 / 0.049 | 0 / 0.022 | 0 / 0.036 |
| S22 (dB) | -3.66 / -4.13 | -4.74 / -5.15 | -4.83 / -5.15 | -2.64 / -3.09 | -2.72 / -3.09 |
| Power at 3 dBm (mW) | 56.5 / 56.8 | 42.4 / 42.8 | 45.3 / 46.0 | 69.2 / 69.2 | 75.4 / 75.6 |
| Gain after power-up (dB) | 19.89 / 19.12 | 19.02 / 17.94 | 16.40 / 15.09 | 21.92 / 21.64 | 18.97 / 18.53 |

The drawn core costs 0.18 to 1.14 dB of gain, most at the slow corners, and
the gain row keeps 3.5 dB over its limit at ss_hot. Compression and the DS
benefit move little, because the drawn core changes the capacitance around
the devices and not their currents. ds_gain_db below 0.3 dB at ff does not
fail its row, which the specification holds at tt alone.

## Where the gain goes

To trace the loss, each group of the extraction's wiring capacitors was taken
out of a scratch copy of the netlist in turn, and sparams was run on each copy
through a scratch configuration that names it as the core's extraction:

    signoff extract signoff/output_stage.toml output_stage
    python3 -m molpad.gain_trace build/extracted/output_stage.spice --out build/gain_trace_CORNER --corner CORNER     (tt, ss_hot)

Each row gives the gain that comes back when that group is taken out, at 9ce479c,
whose netlists are those of 624ab0e.

| Capacitors taken out | Total (fF) | Gain at tt (dB) | Gain at ss_hot (dB) |
|---|---|---|---|
| none (gain with all of them) | | 19.302 | 15.547 |
| p to n gate | 6.4 | +0.017 | +0.051 |
| gate to vss | 71.8 | +0.043 | +0.137 |
| gate to source | 27.9 | +0.084 | +0.153 |
| gate to drain and vcas2 | 2.7 | +0.004 | +0.008 |
| source to vss | 428.3 | +0.252 | +0.333 |
| sp to sn | 89.4 | +0.214 | +0.282 |
| source to vcas2 | 31.1 | +0.020 | +0.026 |
| drain to source | 78.4 | -0.098 | -0.053 |
| drain to vss | 58.6 | +0.035 | +0.091 |
| dp to dn | 21.1 | +0.046 | +0.127 |
| drain to vcas2 | 33.0 | +0.022 | +0.052 |
| vcas2 to vss | 82.7 | +0.000 | +0.000 |

The steps add up to 0.64 dB at tt and 1.21 dB at ss_hot, against 0.64 dB and
1.14 dB between the columns above, so the groups account for the loss and the
drawn devices themselves (their junction areas as extracted) for little of it.

Most of the loss sits on the cascode source nodes sp and sn: 0.47 dB at tt
and 0.62 dB at ss_hot from their capacitance to vss and to each other. The
cascode's source presents about 1/gm, and the capacitance on it takes signal
current before it reaches the drain. sp to sn counts twice for the
differential signal. It comes from the lv risers, which run both ways from
every stripe beside the source risers and under the vss_low bus, and from the
buses themselves. The gates cost 0.15 dB at tt and 0.35 dB at ss_hot. The p
to n gate coupling, 13.5 and 21.5 fF in the core at 15af151, is 2.4 and 4.0 fF
here and costs 0.02 dB at tt and 0.05 dB at ss_hot. The drain-to-source
coupling adds gain.

The same core with the gain stage of a89a9f8 (lv tank cascodes) cost 0.81 dB
at tt and 1.25 dB at ss_hot, and its gate groups 0.30 dB at tt. With the hv
cascodes in the gain stage the gate groups cost half as much at tt, which we
have not traced further. The source groups cost the same. The core at 15af151 cost 0.75 dB at tt and 1.10 dB at ss_hot against
the schematic of its day, with conductors over their current limits and twins
that did not match (doc/failures/source-node-capacitance.md).

## Balance

The p and n sides are twins: each p net and its n twin have the same
neighbours at the same spacing, and dp and dn each have one bus beside the
ring. The mode_conversion row of signoff/output_stage.toml holds the core's
common-mode over differential drain voltage at 2.44 GHz to 0.3%:

    signoff run signoff/output_stage.toml

To see what each asymmetry does on its own, each twin group of wiring
capacitors (a capacitor and its mirror between the twin nets) was kept alone in
a scratch copy of that run and the deck run again:

    python3 -m molpad.mode_contributions build/signoff/output_stage/spec/mode_conversion/CORNER --out build/contributions/CORNER

Both were run at 2e41abf, and `signoff run signoff/output_stage.toml` at
9ce479c gives the same mode conversion at every corner. The phase of each group tells whether it adds to the
others or takes from them. Even added without regard to phase, the groups stay
under a quarter of the limit, so the row no longer passes because asymmetries
cancel.

| Corner | tt | ss | ss_hot | ff | ff_hot_high |
|---|---|---|---|---|---|
| Mode conversion (%) | 0.0207 | 0.0199 | 0.0234 | 0.0187 | 0.0217 |
| Its phase, common over differential (degrees) | 130 | 131 | 124 | 134 | 128 |
| Sum of the groups' magnitudes (%) | 0.0717 | 0.0707 | 0.0770 | 0.0676 | 0.0731 |

| Twin group | Capacitance, p / n (fF) | Alone at tt (%) | Phase at tt (degrees) | Largest alone, any corner (%) |
|---|---|---|---|---|
| sp-vss / sn-vss | 212.60 / 215.66 | 0.0240 | 71 | 0.0271 |
| gmp-vss / gmn-vss | 13.86 / 13.76 | 0.0172 | -146 | 0.0181 |
| gmp-sp / gmn-sn | 4.68 / 4.65 | 0.0128 | -148 | 0.0133 |
| dp-gmp / dn-gmn | 0.07 / 0.08 | 0.0045 | 28 | 0.0047 |
| dp-vss / dn-vss | 29.19 / 29.43 | 0.0044 | 84 | 0.0044 |
| sp-vcas2 / sn-vcas2 | 15.38 / 15.71 | 0.0027 | 75 | 0.0030 |
| gmn-sp / gmp-sn | 0.60 / 0.57 | 0.0019 | 85 | 0.0023 |
| gmp-vcas2 / gmn-vcas2 | 0.65 / 0.64 | 0.0014 | -142 | 0.0015 |
| gap-sp / gan-sn | 7.78 / 7.72 | 0.0010 | -154 | 0.0011 |
| gap-vss / gan-vss | 22.12 / 22.02 | 0.0007 | 147 | 0.0008 |
| dn-sp / dp-sn | 1.16 / 1.20 | 0.0004 | -47 | 0.0005 |
| dn-gmp / dp-gmn | 0.02 / 0.02 | 0.0004 | -11 | 0.0005 |

Groups under 0.0005% at every corner are left out, and a coupling between a p
net and its own twin (gmp to gmn, sp to sn, dp to dn) gives none. Three
residuals remain. sn has 3 fF more to vss than sp, because the n drain risers
pass under the sp bus to reach their own and so are a little longer than the p
ones (doc/failures/source-node-capacitance.md). The A units of the lv rows sit
next to the dummies, which the B units never do, so gmp has 0.1 fF more to vss
than gmn and its coupling to sp is 0.03 fF above gmn's to sn
(doc/failures/cascode-end-units.md). dp and dn differ by 0.2 fF to vss. The
balance in the first table, 0.0019 dB and 0.031 degrees at most, is the same
story seen from the output.
