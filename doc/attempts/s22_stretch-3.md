# S22 stretch row, attempt 3

## Change

Attempt 2, with the four gate coupling capacitors of output_coupling grown from
36 um to 45 um square (1.95 pF to about 3.0 pF), so that less of the tank swing
is lost across them.

## Figures

Schematic, code 7.

| Figure | Attempt 2 | Attempt 3 |
|---|---|---|
| S22 at tt | -11.70 dB | -11.67 dB |
| Gain at tt | 19.50 dB | 19.77 dB |
| Compression at 3 dBm, tt | 0.023 dB | 0.022 dB |
| DS benefit, tt | 0.333 dB | 0.331 dB |
| Power at 3 dBm, tt | 58.0 mW | 58.0 mW |
| Gain-stage peak at 3 dBm, ff_hot_high | 1.509 V | 1.499 V |
| hv drain peak at 3 dBm, ff_hot_high | 3.242 V | 3.242 V |

## Commands

```
signoff sim signoff/molpad.toml sparams --corner tt -j 2
signoff sim signoff/molpad.toml compress --corner tt -j 1
signoff sim benches/crossings.toml stress --corner ff_hot_high --at sweep=0 -j 1
```

## Outcome

Not kept. The tank peak reaches its 1.5 V rating with 0.6 mV to spare at
ff_hot_high, the other crossings were not run, and the DS benefit keeps only
0.03 dB over its limit. It would also redraw the core with 45 main fingers a
side. We keep the balun without back termination, so S22 stays at -4.45 dB at
tt and -3.32 dB at ff, printed as unmet.

Analysis of the three attempts: meeting -10 dB at every corner needs a loss
behind the load of about half the load's conductance, so about 1.27 times the
drain current at 3 dBm. The drain swing is held by the hv rating at 3.24 V and
the tank swing by the lv rating at 1.5 V on a 1.32 V supply, so the output
stage would need about 27% more large-signal gm at the same gate swing without
losing the main devices' own compression that DS is balanced against. None of
the three reached that.
