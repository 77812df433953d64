# molpad

molpad is a 2.44 GHz power-amplifier driver hard macro on IHP SG13G2. A 1.2 V
pseudo-differential cascode gain stage sets the gain in eight codes 2 dB apart
by steering matched unit fingers between its tank and the supply. A 2.5 V
output stage drives a 100 ohm differential load through a balun, and is
linearized by large-signal derivative superposition (DS): its main devices run
in strong inversion at a low idle, and auxiliary devices in weak inversion
restore the gm that the mains lose at the crest of the swing.

```
              vdd (1.2 V)                                           vdd2 (2.5 V)
                  |                                                      |
inp,inn --> gain_stage ---- n1p,n1n ---> output_stage --- dp,dn ---> output_balun --> outp,outn
 100 ohm        |    stage_tank (Q 10)      |       |             (Q 10, centre taps)  100 ohm
                | g1..g7               vbias_main  vaux
           vbias_gain                       |       |
                +------ constant_gm_bias ---+   aux_bias <-- dsen
                           |  vcas2 (from vdd2)     |
                           +------- iaux -----------+
```

## Results

Every figure below is from the schematic (no block is drawn yet), from one
`signoff run signoff/molpad.toml` of the committed sources. The bench and the
corner are named in each row. The specification's corners are tt (1.2 V,
2.5 V, 27 C), ss (1.08 V, 2.25 V, -40 C), ss_hot (1.08 V, 2.25 V, 85 C) and ff
(1.32 V, 2.75 V, -40 C).

| Figure | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Gain at code 7 | at least 12 dB | 20.41 dB | 16.44 dB (ss_hot) | sparams |
| Gain at code 0 | | 6.77 dB | 3.04 dB (ss_hot) | sparams |
| Compression at 3 dBm, DS on | at most 0.6 dB | 0.026 dB | 0.084 dB (ss) | compress |
| Compression at 3 dBm, auxiliaries grounded | | 0.387 dB | | compress |
| DS benefit | at least 0.3 dB at tt | 0.361 dB | | compress |
| Every gain step | 1.6 to 2.4 dB | 1.84 to 2.03 dB | 1.78 dB (ss_hot) | steps |
| Largest step sigma, 30 samples | at most 0.1 dB | 0.018 dB (step 1) | | steps |
| Rollett K, 0.5 to 8 GHz, codes 0 and 7 | above 1 | 1102 | 792 (ff) | sparams |
| Power at 3 dBm, code 7 | at most 115 mW | 56.1 mW | | compress |
| Gain of a tone after power-up | at least 12 dB | 20.18 dB | 15.95 dB (ss_hot) | powerup |
| Bias settling after the supplies | at most 10 us | 0.60 us | 0.84 us (ss_hot) | powerup |
| S22 at code 7 (stretch) | at most -10 dB | -4.45 dB | -3.32 dB (ff) | sparams |
| OIP3 | at least 15 dBm | not built | | model |

Compression is the magnitude of the gain change from each mode's own
small-drive gain to 3 dBm delivered, so the tt, ss and ff figures are in
fact slight expansions. What is not met or not built yet is listed in
signoff/pending, with its reason.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machine, together with ngspice and the IHP SG13G2 kit under $PDK_ROOT. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, and is not a sign-off.

## Commands

`make sim CORNER=tt GAIN=7` runs S-parameters, gain and the 3 dBm compression
and power at one corner and one gain code.

`make test` passes the tests: the measurement tests, `signoff run` on every
configuration in signoff/ with its time, and the pending list.

`make compress CORNER=ss` runs the compression bench alone, and `make mc`
runs the 30-sample mismatch run of the gain steps at tt.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a file, the top cell molpad.spice among them |
| benches/ | ngspice decks, and the deck that the compress command fills |
| molpad/ | Measurement (tone amplitude, gain, compression, IM3, OIP3), the drive search, the compress and powerup scripts |
| signoff/ | molpad.toml, the locked limits it includes, and pending |
| tests/ | Tests of the measurement code, and tests/faults/ with the planted-bug patches |
| doc/ | The design review table and the design failure notes |
