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

## With bond-wired supplies

We ran the loop once more on the mirrored core, with both supplies fed through
a bond wire of 1 nH and 0.3 ohm and 20 pF of cap_cmim on each supply beside the
macro (four 58 um by 58 um units). The cm_loop bench of benches/core.toml kicks
the whole circuit three ways: 1 mA of common-mode current into both drains for
50 ps at idle, the same during a 3 dBm tone, and a 50 mV bump of 100 ps on vdd2
at the board at idle. Each case is the drains' common-mode voltage less that of
an unkicked run, split at 5 GHz into the band of the supply resonance and the
band of this loop.

    signoff sim benches/core.toml cm_loop --corner ff,ff_hot_high --at code=7 -j 2 --out build/cm_loop

At a89a9f8 it gave the following, each band with its ringing frequency, the
time constant of its envelope and the cycles it takes to fall to 10% of its
peak:

| Corner | Kick | Supply band | Loop band |
|---|---|---|---|
| ff | pulse at idle | 1.16 GHz, 5.96 ns, 15 cycles | 10.74 GHz, 0.92 ns, 16 cycles |
| ff | pulse at 3 dBm | 1.16 GHz, 5.91 ns, 15 cycles | 10.74 GHz, 1.09 ns, 18 cycles |
| ff | vdd2 bump at idle | 1.16 GHz, 5.96 ns, 15 cycles | 0.16 mV at most, against 44 mV below 5 GHz |
| ff_hot_high | pulse at idle | 1.16 GHz, 5.98 ns, 15 cycles | 10.46 GHz, 2.48 ns, 48 cycles |
| ff_hot_high | pulse at 3 dBm | 1.16 GHz, 5.92 ns, 15 cycles | 10.42 GHz, 2.49 ns, 48 cycles |
| ff_hot_high | vdd2 bump at idle | 1.16 GHz, 5.97 ns, 15 cycles | 0.15 mV at most, against 44 mV below 5 GHz |

Every case rings down. The supply resonance of the bond wire with the
decoupling sits at 1.16 GHz and decays with the wire's own 2L/R of about 6 ns,
so it is down to 10% after about 15 cycles (13 ns). The loop's resonance near
10.5 GHz is the lighter damped one, with a Q near 31 at ff and near 81 at
ff_hot_high, and the 3 dBm tone barely changes it. It takes 48 cycles, 4.6 ns,
to fall to 10% at ff_hot_high, so it is quiet but with little to spare. The
bump on vdd2 barely reaches it, since the decoupling shorts the supply out
above 5 GHz.

The decoupling is chosen for the supply paragraph of the datasheet. With the
1 nH wire beside it, 20 pF holds each supply at about 4 ohm at 2.44 GHz and
1.7 ohm at 4.88 GHz, where the core's even-harmonic current returns through the
balun's centre tap, against the 10 ohm tap resistor and the 170 ohm tank loads.
With the wire it resonates at 1.16 GHz, about half the band frequency. More capacitance moves that
resonance down but does not make it decay faster, since the time constant is
set by the wire alone.
