# The dynamic terms of the model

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
describing function by 10^(κA²/20)·exp(jφA²), with κ in dB/V² and φ in
degrees/V² taken at every corner from the block run of the model bench: the
core with its gate coupling and balun, driven on the tank nodes at the 3 dBm
amplitude and at an eighth of it. A swept curve has no phase, so the block's
whole phase change goes into φ.

## Drains on the load line

The DC sweeps held the drains at their idle level, so a finger or cascode that
the swing pushes towards triode looked linear in them. Both sweeps now move
the drain against the gate by the AC run's drain amplitude per volt of gate:
the tank nodes for the gain stage and the p drain for the core
(benches/model_sweep.sp). At ss_hot this moved the model's intercept at 0 dBm
a tone from 22.86 to about 21 dBm, still 3 dB above the transistors
(doc/attempts/model_excess-1.md).

## The gain stage's term

The gain stage on its hv cascodes compresses in the circuit more than even
the load-line sweep says, and its phase turns with the drive. Single tones of
the whole circuit at ss_hot on the extracted core, read at the gain-stage
gates and the tank nodes, gave this (runs by hand of a copy of the compress
deck with those nodes saved, not kept in the project):

| Source EMF (V) | Output (dBm) | Gate, a side (mV) | Tank over gate (dB) | Tank over gate (degrees) | Load-line curve (dB) |
|---|---|---|---|---|---|
| 0.02 | -17.47 | 4.9 | 0 | 0 | 0 |
| 0.16 | 0.52 | 39.4 | -0.099 | -0.52 | -0.049 |
| 0.32 | 6.15 | 78.7 | -0.409 | -1.82 | -0.243 |
| 0.45 | 8.35 | 110.4 | -0.840 | -3.11 | -0.653 |

The part that the curve does not explain is close to a square law in the
gate amplitude up to the peak of two 0 dBm tones (6 dBm single tone), about
-27 to -32 dB/V² and -290 to -340 degrees/V². The finger drains swing from
0.34 to 0.54 V at that peak, and the steered cascodes' gates, held by the
weak latch devices, move by ±17 mV with the swing. We carry it like the
core's term: the model bench runs the whole circuit at one tone, at the peak
of two 0 dBm tones and at an eighth of it (benches/model_gain_block.sp),
and the change of the tank-to-gate phasor beyond the load-line curve gives
a κ and a φ for the gain stage. So the model takes both routes: the load line
in the sweeps for the quasi-static part, and a block term for the rest.

| Corner | Gain stage κ (dB/V²) | Gain stage φ (degrees/V²) | Core κ (dB/V²) | Core φ (degrees/V²) |
|---|---|---|---|---|
| tt | -16.0 | -275 | -1.74 | 14.2 |
| ss | -29.2 | -257 | -1.98 | 10.5 |
| ss_hot | -28.6 | -292 | -1.67 | 14.4 |
| ff | -6.5 | -267 | -1.73 | 13.0 |
| ff_hot_high | -5.1 | -218 | -1.50 | 15.6 |

These come from the model bench of `signoff run signoff/molpad.toml` in `.ci/run` on a fresh clone of
commit d74c38e.

## What the model still can't do

With both terms the model's whole chain met the transistors within 0.5 dB at
ss_hot, but read 8 dB high at ss at 0 dBm a tone, where the gain stage's
compressive product and the core's expansive one cancel in the model and
much less in the transistors (doc/attempts/model_excess-2.md). The phase
between the two products would have to be right to a few degrees for the
null to land where the transistors put it. The model therefore adds the two
stages' products in magnitude, which bounds the whole chain's product for any
phase between them (doc/attempts/model_excess-3.md).
