# Common-mode oscillation of the drawn cascodes

The first drawn core put via2 and an M3 riser along the whole length of every
10 um cascode stripe, so each drain riser ran beside two source risers over
the device. Extraction gave 75 fF from dp to sp and from dn to sn. In the
whole circuit the core then oscillated in common mode at 10.5 GHz, with the
hv drains swinging from 0.5 V to 4.8 V, and compress at tt read a gain
expansion of 0.79 dB and ds_gain_db of -0.42 dB (signoff sim
signoff/molpad.toml compress --corner tt, extracted core). Removing the two
capacitors from the extracted netlist by hand stopped the oscillation, while
removing the couplings to vcas2 did not. We read it as a Colpitts loop, the
drain to source coupling and the source capacitance of the common-gate
cascode dividing across the common-mode inductance of the balun primary.

The cascode generator is now called with viadrn +50 and viasrc -50, so source
stripes carry their vias and risers on their lower half and drain stripes on
their upper half, and the two never run side by side. The coupling fell to
24 fF a side. A hand-run small-drive transient of the whole circuit still
oscillates with 48 fF at tt and stays quiet with 37.5 fF at ff, so the drawn
core keeps a margin of at least 1.5 on this capacitance at tt. compress at tt on
the extracted core now gives comp_db 0.027 dB and a hv drain peak of 2.99 V.

A margin of 2 to 3 on a layout capacitance is thin, so we also damped the loop
itself. A 10 ohm rsil now feeds the primary's centre tap from vdd2. It carries
only the common-mode current, so the differential gain does not move, and it
lowers the drains by 0.12 V, which also takes the hv drain peak at tt from
2.99 V to 2.83 V. We reran compress at tt on the extracted core with the
drain-to-source capacitors set by hand in a scratch copy of the extraction
(used through the cell's extracted key):

| dp to sp and dn to sn | Without the tap resistor | With 10 ohm |
|---|---|---|
| 24 fF (as drawn) | comp_db 0.027 dB, quiet | comp_db 0.020 dB, quiet |
| 48 fF | comp_db 0.027 dB, quiet | |
| 75 fF | comp_db 0.783 dB, oscillates | |
| 120 fF | | comp_db 0.008 dB, quiet |
| 200 fF | | comp_db 0.012 dB, quiet |
| 300 fF | | comp_db 0.052 dB, quiet |

Each row is `signoff sim signoff/molpad.toml compress --corner tt` on that
netlist. Note that the loop does not show on the schematic, which stayed quiet
with 200 fF added, so only extracted runs can judge it.
