# The output core's dynamic term

The DC-swept curve of the output core reads more expansion at 3 dBm than the
core shows in the circuit. On the schematic at ss the swept curve expanded
0.26 dB where the compress transients showed 0.13 dB from tank to drain, so
the model needs a term that a DC sweep cannot see. We found it with short
transients at tt that each take one mechanism away, and compared each with the
describing function of the swept curve at the same gate amplitudes.

## What was run

`make dynamic CORNER=tt` at commit 3933fe8 (molpad/dynamic.py through
benches/records.toml, extracted core). Every case drives the core at the
main-gate amplitude that 3 dBm out gives at the AC run's gain (0.183 V) and at
an eighth of it, and the figure is the change of the core's transfer between
the two. A positive figure is expansion.

| Case | Core expansion at 3 dBm (dB) |
|---|---|
| Whole circuit, tank to drain | +0.046 |
| Gain stage replaced by a source on the tank nodes (coupling, core and balun kept) | +0.064 |
| Gates from low-impedance sources, balun kept | +0.079 |
| Gates from sources, balun replaced by its 175 ohm load at the fundamental | +0.066 |
| Gates from sources, drains held at their DC level | +0.092 |
| Drains held, 1 GHz | +0.112 |
| Drains held, 0.1 GHz | +0.119 |
| 175 ohm load, 0.1 GHz | +0.098 |
| DC-swept curve, exact Fourier | +0.119 |

The whole circuit's gain stage compresses 0.026 dB in the same run.

## What it shows

At 0.1 GHz with the drains held the transient matches the swept curve to
0.001 dB, so the sweep and its Fourier integral are right and everything
below is dynamic or comes from the load.

Two mechanisms of the core itself take most of the gap. The first is the
frequency: with the drains held, the expansion falls from 0.119 dB at 0.1 GHz
to 0.112 dB at 1 GHz and 0.092 dB at 2.44 GHz, close to a square law in
frequency. The cascode's input conductance rises and falls with the current
over each cycle, and the capacitance at the cascode source takes a share of
the signal current that shrinks at the crest, where the cascode conducts most.
The second is the drain swing: on a resistive load the expansion is 0.021 dB
lower than with the drains held, at 0.1 GHz as at 2.44 GHz, so this one is
quasi-static. The main device's drain (the cascode source) swings 0.16 V
instead of 0.14 V, and its own output conductance gives back part of the
auxiliary's expansion.

The balun's capacitor shorts the drain harmonics that the resistive load lets
through, which gives back 0.013 dB. The gate coupling takes 0.015 dB, and the
gain stage with its tank another 0.018 dB. The last step is the even-order
interaction that a tank-node source removes: the gain stage puts a common-mode
second harmonic on the tank, and the core's large gm2 mixes it back to the
fundamental.

## How the model carries it

The term grows as the square of the gate amplitude. Driven from a source on
the tank nodes, the core departs from its swept curve by -0.0122 dB at
0.090 V, -0.0287 dB at 0.136 V and -0.0539 dB at 0.183 V, which is
-1.49, -1.56 and -1.61 dB/V². These three points come from runs by hand of
the block deck (benches/model_block.sp) at tt on the extracted core, which are
not kept in the project. The model therefore multiplies the core's
describing function by 10^(κA²/20), with κ in dB/V² taken at every corner from
the block run of the model bench: the core with its gate coupling and balun,
driven on the tank nodes at the 3 dBm amplitude and at an eighth of it. κ
came out between -1.67 and -1.72 dB/V² at the five corners
(`signoff sim signoff/molpad.toml model --corner tt,ss,ss_hot,ff,ff_hot_high`
at commit 3481035). The gain stage and
tank interaction (the last step above) is left out, and it is part of what
agree_db measures.
