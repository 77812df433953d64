# S22 stretch row, attempt 2

## Change

Attempt 1's back termination (360 ohm rppd across the secondary, windings
4.8 nH and 3.8 nH, 0.82 pF of tuning), with the main devices widened from 60 um
to 90 um (45 fingers of 2 um) at the same idle, so that the output stage needs
less gate swing for the extra drain current. The main replica in
constant_gm_bias went from 2 um to 3 um to hold the current density.

## Why

The back termination is fed by more drain current, and the drain swing can't
grow because the hv drain already sits at 3.24 V at ff_hot_high. More gm at the
same idle is the only lever left that lowers the gain-stage tank swing.

## Figures

Schematic, code 7.

| Figure | Attempt 1 | Attempt 2 |
|---|---|---|
| S22 at tt | -11.69 dB | -11.70 dB |
| Gain at tt | 18.46 dB | 19.50 dB |
| Compression at 3 dBm, tt | 0.019 dB | 0.023 dB |
| DS benefit, tt | 0.612 dB | 0.333 dB |
| Power at 3 dBm, tt | 58.5 mW | 58.0 mW |
| Gain-stage peak at 3 dBm, ff_hot_high | 1.543 V | 1.509 V |
| hv drain peak at 3 dBm, ff_hot_high | 3.240 V | 3.242 V |

The tank still exceeds 1.5 V, and the wider mains compress less on their own,
so the DS benefit fell to 0.03 dB above its limit.

## Commands

```
signoff sim signoff/molpad.toml sparams --corner tt -j 2
signoff sim signoff/molpad.toml compress --corner tt -j 1
signoff sim benches/crossings.toml stress --corner ff_hot_high --at sweep=0 -j 1
```

## Outcome

Not kept. The device-stress rule at 3 dBm is missed at ff_hot_high.
