# Output cascodes at their rating below 6 dBm at ff_wcs

The stress record had swept only ff and ff_hot_high, and held the other
corners and crossings at 3 dBm. Once the gain-stage tank moved onto hv
devices, a sweep at the ff_wcs crossing (ff devices, -40 C, 1.32 V and 2.75 V,
wcs passives) found the output cascodes at 3.3 V, drain to bulk, at
5.84 dBm, against 6.15 dBm at ff (`signoff sim benches/crossings.toml stress
--corner ff_wcs,ss_bcs --at top=6.5 -j 2` on commit 00fa7b7). With wcs
passives the drains swing 0.488 V at 3 dBm against 0.476 V at ff, from the
same 2.63 V drain level.

The balun's centre-tap resistor grew from 10 ohm to 18 ohm (rsil 20 um by
48 um). It carries only the common-mode current, so the differential path
does not move, and it lowers the drain level by a further 0.07 V at ff_wcs.
There the hv drain peak is now 3.197 V at 6.04 dBm, against 3.314 V before,
and no device reaches its rating up to 6.55 dBm there (`signoff sim
benches/crossings.toml stress --corner ff_wcs --at top=6.5 -j 1` on commit
2f746fb). The stress sweeps now stop at a set power with `--at top=`, so every
corner and crossing can be swept past 6 dBm at a fraction of the cost of a
sweep to 1 dB compression.
