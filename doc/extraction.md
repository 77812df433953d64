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

    signoff sim signoff/molpad.toml sparams steps compress powerup --corner tt,ss,ss_hot,ff,ff_hot_high --samples 0 -j 2
    signoff sim signoff/molpad.toml sparams steps compress powerup --corner tt,ss,ss_hot,ff,ff_hot_high --samples 0 --schematic -j 2

The figures below are from a89a9f8. The gain stage is being changed at the same
time, so the table is to be made again from these two commands on the merged
circuit.

| Figure | tt | ss | ss_hot | ff | ff_hot_high |
|---|---|---|---|---|---|
| Gain, code 7 (dB) | 20.47 / 19.66 | 18.85 / 17.76 | 16.69 / 15.44 | 22.88 / 22.52 | 20.52 / 20.03 |
| Gain, code 0 (dB) | 6.82 / 6.10 | 5.33 / 4.27 | 3.29 / 2.07 | 8.93 / 8.68 | 6.64 / 6.27 |
| Compression, DS on (dB) | 0.034 / 0.021 | 0.045 / 0.023 | 0.032 / 0.031 | 0.089 / 0.067 | 0.040 / 0.040 |
| Compression, auxiliaries grounded (dB) | 0.376 / 0.402 | 0.394 / 0.449 | 0.687 / 0.773 | 0.231 / 0.238 | 0.478 / 0.476 |
| ds_gain_db (dB) | 0.342 / 0.380 | 0.350 / 0.426 | 0.656 / 0.742 | 0.142 / 0.171 | 0.438 / 0.436 |
| Least K, code 7 | 960 / 1916 | 1568 / 3153 | 1552 / 2882 | 688 / 1479 | 729 / 1437 |
| Least K, code 0 | 22722 / 46294 | 37708 / 77105 | 36583 / 69271 | 16421 / 36148 | 17132 / 34651 |
| Gain steps (dB) | 1.836 to 2.031 / 1.817 to 2.023 | 1.815 to 2.015 / 1.810 to 2.012 | 1.781 to 2.006 / 1.777 to 2.003 | 1.913 to 2.056 / 1.886 to 2.047 | 1.888 to 2.052 / 1.860 to 2.042 |
| Balance at code 7 (dB) | 0 / -0.0014 | 0 / -0.0019 | 0 / -0.0019 | 0 / -0.0011 | 0 / -0.0008 |
| Balance at code 7 (degrees from 180) | 0 / 0.020 | 0 / 0.017 | 0 / 0.031 | 0 / 0.014 | 0 / 0.023 |
| S22 (dB) | -3.70 / -4.14 | -4.80 / -5.16 | -4.86 / -5.14 | -2.67 / -3.11 | -2.73 / -3.10 |
| Power at 3 dBm (mW) | 56.1 / 56.4 | 41.3 / 41.8 | 44.2 / 44.9 | 69.9 / 69.9 | 76.7 / 76.9 |
| Gain after power-up (dB) | 20.30 / 19.38 | 18.45 / 17.28 | 16.29 / 14.90 | 22.92 / 22.47 | 20.51 / 19.91 |

The drawn core costs 0.36 to 1.25 dB of gain, most at the slow corners, and
the gain row keeps 3.4 dB over its limit at ss_hot. Compression and the DS
benefit move little, because the drawn core changes the capacitance around
the devices and not their currents. ds_gain_db below 0.3 dB at ff does not
fail its row, which the specification holds at tt alone.

## Where the gain goes

To trace the loss, each group of the extraction's wiring capacitors was taken
out of a scratch copy of the netlist in turn, and sparams was run on each copy
through a scratch configuration that names it as the core's extraction:

    signoff extract signoff/output_stage.toml output_stage
    python3 -m molpad.gain_trace build/extracted/output_stage.spice --out build/gain_trace --corner tt --corner ss_hot

Each row gives the gain that comes back when that group is taken out, at a89a9f8.

| Capacitors taken out | Total (fF) | Gain at tt (dB) | Gain at ss_hot (dB) |
|---|---|---|---|
| none (gain with all of them) | | 19.659 | 15.437 |
| p to n gate | 6.4 | +0.045 | +0.072 |
| gate to vss | 71.8 | +0.122 | +0.198 |
| gate to source | 27.9 | +0.131 | +0.184 |
| gate to drain and vcas2 | 2.7 | +0.007 | +0.010 |
| source to vss | 428.3 | +0.241 | +0.318 |
| sp to sn | 89.4 | +0.205 | +0.269 |
| source to vcas2 | 31.1 | +0.019 | +0.025 |
| drain to source | 78.4 | -0.094 | -0.051 |
| drain to vss | 58.6 | +0.034 | +0.090 |
| dp to dn | 21.1 | +0.045 | +0.125 |
| drain to vcas2 | 33.0 | +0.021 | +0.052 |
| vcas2 to vss | 82.7 | +0.000 | +0.000 |

The steps add up to 0.78 dB at tt and 1.29 dB at ss_hot, against 0.81 dB and
1.25 dB between the columns above, so the groups account for the loss and the
drawn devices themselves (their junction areas as extracted) for little of it.

Most of the loss now sits on the cascode source nodes sp and sn: 0.45 dB at tt
and 0.59 dB at ss_hot from their capacitance to vss and to each other. The
cascode's source presents about 1/gm, and the capacitance on it takes signal
current before it reaches the drain. sp to sn counts twice for the
differential signal. It comes from the lv risers, which run both ways from
every stripe beside the source risers and under the vss_low bus, and from the
buses themselves. The gates cost 0.30 dB at tt. The p to n gate coupling, 13.5
and 21.5 fF in the core at 15af151, is 2.4 and 4.0 fF here and costs 0.05 dB.
The drain-to-source coupling adds gain.

The core at 15af151 cost 0.75 dB at tt and 1.10 dB at ss_hot against the
schematic of its day, so the redraw costs 0.06 and 0.15 dB more in exchange for
conductors within their current limits and twins that match
(doc/failures/source-node-capacitance.md).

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

Both were run at 2e41abf. The phase of each group tells whether it adds to the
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
