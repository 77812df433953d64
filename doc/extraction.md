# Schematic against extracted core

The output core (output_stage) is drawn, and every locked row of
signoff/molpad.toml now simulates its extracted netlist, with capacitance
only. The table gives each figure on the schematic and on the extraction,
schematic first, at code 7 unless a code is named. The schematic core here
carries no wire-load estimates, because they left it when it became the LVS
reference. Every other block is schematic in both columns, with its estimated
wire loads.

Both columns come from one pair of runs on the committed sources with the
centre-tap resistor in the balun:

    signoff sim signoff/molpad.toml sparams steps compress powerup --corner tt,ss,ss_hot,ff,ff_hot_high --samples 0
    signoff sim signoff/molpad.toml sparams steps compress powerup --corner tt,ss,ss_hot,ff,ff_hot_high --samples 0 --schematic

| Figure | tt | ss | ss_hot | ff | ff_hot_high |
|---|---|---|---|---|---|
| Gain, code 7 (dB) | 20.47 / 19.72 | 18.95 / 17.89 | 16.70 / 15.60 | 22.88 / 22.51 | 20.43 / 20.02 |
| Gain, code 0 (dB) | 6.82 / 6.23 | 5.43 / 4.43 | 3.31 / 2.27 | 8.93 / 8.74 | 6.55 / 6.35 |
| Compression, DS on (dB) | 0.034 / 0.020 | 0.088 / 0.070 | 0.029 / 0.035 | 0.089 / 0.066 | 0.046 / 0.051 |
| Compression, auxiliaries grounded (dB) | 0.376 / 0.363 | 0.394 / 0.394 | 0.687 / 0.675 | 0.231 / 0.223 | 0.478 / 0.449 |
| ds_gain_db (dB) | 0.342 / 0.343 | 0.306 / 0.324 | 0.658 / 0.641 | 0.142 / 0.156 | 0.432 / 0.397 |
| Least K, code 7 | 959 / 1969 | 1547 / 3183 | 1548 / 2946 | 687 / 1522 | 736 / 1505 |
| Least K, code 0 | 22698 / 47287 | 37188 / 77507 | 36493 / 70450 | 16410 / 36919 | 17289 / 35983 |
| Gain steps (dB) | 1.836 to 2.031 / 1.799 to 2.016 | 1.815 to 2.015 / 1.801 to 2.008 | 1.781 to 2.006 / 1.767 to 1.998 | 1.913 to 2.056 / 1.865 to 2.041 | 1.889 to 2.052 / 1.836 to 2.035 |
| Balance at code 7 (dB) | 0 / 0.0032 | 0 / 0.0035 | 0 / 0.0015 | 0 / 0.0044 | 0 / 0.0031 |
| Balance at code 7 (degrees from 180) | 0 / -0.075 | 0 / -0.071 | 0 / -0.093 | 0 / -0.057 | 0 / -0.074 |
| S22 (dB) | -3.70 / -3.72 | -4.80 / -4.77 | -4.86 / -4.75 | -2.67 / -2.75 | -2.73 / -2.74 |
| Power at 3 dBm (mW) | 56.1 / 56.1 | 41.4 / 41.5 | 44.2 / 44.3 | 69.9 / 69.8 | 76.5 / 76.5 |
| Gain after power-up (dB) | 20.30 / 19.43 | 18.55 / 17.39 | 16.30 / 15.08 | 22.91 / 22.45 | 20.43 / 19.89 |

The drawn core costs 0.4 to 1.1 dB of gain, most at the slow corners. The
extraction adds 35 to 55 fF to each gate net and about 80 fF from each source net
to ground, and the stage tank and the balun were tuned without it, so we
expect some detuning. We have not traced the loss further or retuned,
because ss_hot keeps 3.6 dB over the gain row.

Compression and the DS benefit barely move, because the drawn core changes
the capacitance around the devices and not their currents. K doubles, and
we have not traced why.

The balance shows what the layout alone costs. Its 0.003 dB and 0.06 to 0.09
degrees sit well inside the mismatch spread at tt (results/mc.md). The two
sides differ because the p and n gate lines and buses lie at different
distances from the ring and from each other, which the mode-conversion row of
signoff/output_stage.toml holds at 0.3%.
