# molpad

molpad is a 2.44 GHz power-amplifier driver hard macro on IHP SG13G2. A 1.2 V
pseudo-differential cascode gain stage sets the gain in eight codes 2 dB apart
by steering matched unit fingers between its tank and the supply. A 2.5 V
output stage drives a 100 ohm differential load through a balun, and is
linearized by large-signal derivative superposition (DS): its main devices run
in strong inversion at a low idle, and auxiliary devices in weak inversion
restore the gm that the mains lose at the crest of the swing.

```
          vdd (1.2 V)                                                        vdd2 (2.5 V)
              |                                                                   |
inp,inn --> gain_stage --n1p,n1n--> output_coupling --gates--> output_stage --dp,dn--> output_balun --> outp,outn
 100 ohm      |  stage_tank (Q 10)     |         |          (drawn core)        (Q 10, centre taps)    100 ohm
              | g1..g7            vbias_main    vaux             | vcas2
         vbias_gain                    |         |               |
              +--- constant_gm_bias ---+     aux_bias <-- dsen   |
                     |      |                    |               |
                     |      +------ iaux --------+               |
                     +---------------- vcas2 --------------------+
```

The output stage is split in two cells. output_stage holds the main,
auxiliary and hv cascode devices and is drawn in Magic (doc/output_stage.png).
output_coupling holds the gate coupling capacitors, the gate feeds and the bias
decoupling, and stays schematic with the other blocks.

## Getting started

Two commands cover day-to-day work. `make sim CORNER=tt GAIN=7` draws the
output core and runs the S-parameters and the 3 dBm compression at one corner
and gain code. `make test` is what CI runs. Both need `signoff`, ngspice, Magic
and Netgen, the IHP SG13G2 kit under $PDK_ROOT, and Python 3.11 or later with
numpy. `make test` also needs KLayout, patch, scipy, matplotlib and pytest.
`.ci/run` installs make, patch and the Python packages.

| Command | Time on 8 cores |
|---|---|
| `make sim CORNER=tt GAIN=7` | 3 min 16 s on a fresh clone of commit 261120b, because each bench runs one simulation at a time |
| `make test` | 15 min 14 s, the CI run of `.ci/run` on commit 624ab0e |

## Results

Each figure comes from the netlist named in the Source column: the extracted
core means the drawn output_stage with its extracted capacitance and every
other block schematic with its estimated wire loads, and the model means the
describing-function model fed by that netlist's own sweeps and AC run. The Run
column names the run of each figure:

- A: `signoff run signoff/molpad.toml` in `.ci/run` on a fresh clone of commit d74c38e: spec 19 of 19 passed (spec/values.csv and the bench logs in build/signoff/molpad). Its fault check failed, because under the planted bias fault the model's damping fit ran out of evaluations and stopped the bench, and commit bc2cbb5 keeps such a fit instead
- B: `signoff run signoff/output_stage.toml`, SIGNOFF PASS on commit 9ce479c (the core has not changed since)
- C: `make mc JOBS=6` on commit bc2cbb5 (results/mc.md)
- D: `make twotone` on commit d74c38e (results/twotone.md)

Commit d74c38e holds the netlists of 624ab0e, the redrawn core with the gain
stage on hv tank cascodes, and the model on the safe side.

The corners are the specification's tt (1.2 V, 2.5 V, 27 C), ss (1.08 V,
2.25 V, -40 C), ss_hot (1.08 V, 2.25 V, 85 C) and ff (1.32 V, 2.75 V, -40 C),
and a fifth, ff_hot_high (1.32 V, 2.75 V, 85 C, bcs passives), where the
gain-stage current and the device voltages are highest. doc/extraction.md sets
the transistor figures of the extracted core beside the schematic.

| Figure | Limit | tt | Worst corner | Bench | Source | Run |
|---|---|---|---|---|---|---|
| Gain at code 7 | at least 12 dB | 19.30 dB | 15.55 dB (ss_hot) | sparams | extracted core | A |
| Compression at 3 dBm, DS on, code 7 | at most 0.6 dB | 0.004 dB | 0.162 dB (ss_hot) | compress | extracted core | A |
| DS benefit, code 7 | at least 0.3 dB at tt | 0.437 dB | | compress | extracted core | A |
| OIP3, code 7, least single-point intercept from -20 to 0 dBm a tone | at least 15 dBm (stretch 18 dBm) | 18.15 dBm | 15.21 dBm (ss_hot) | model | model | A |
| Model against transistors, gain at 3 dBm, code 7 | at most 0.25 dB | 0.019 dB | 0.059 dB (ss) | model | model and extracted core | A |
| Model over the transistors' two-tone intercept at -20 and 0 dBm a tone, code 7 (the project's own row) | at most 0.5 dB | -2.93 dB | -0.67 dB (ff_hot_high) | twotone_check | model and extracted core | A |
| Every gain step | 1.6 to 2.4 dB | 1.91 to 2.05 dB | 1.83 dB (ss_hot) | steps | extracted core | A |
| Largest step sigma, 30 samples | at most 0.1 dB | 0.015 dB (step 1) | | steps | extracted core | A |
| Balance sigma at code 7, 30 samples | | 0.024 dB, 0.123 degrees | | steps | extracted core | C |
| Rollett K, 0.5 to 8 GHz, codes 0 and 7 | above 1 | 3343 | 2406 (ff) | sparams | extracted core | A |
| Power at 3 dBm, code 7 | at most 115 mW | 56.8 mW | | compress | extracted core | A |
| Gain of a tone after power-up | at least 12 dB | 19.12 dB | 15.09 dB (ss_hot) | powerup | extracted core | A |
| Bias settling after the supplies | at most 10 us | 0.60 us | 0.86 us (ss_hot) | powerup | extracted core | A |
| S22 at code 7 (stretch) | at most -10 dB | -4.13 dB | -3.09 dB (ff_hot_high) | sparams | extracted core | A |
| Core mode conversion at 2.44 GHz | at most 0.3% | 0.021% | 0.023% (ss_hot) | mode_conversion | extracted core | B |
| Transistors' least two-tone intercept, -20 to 0 dBm a tone, code 7 | | 21.09 dBm | 18.06 dBm (ss_hot, at 0 dBm a tone) | twotone | extracted core | D |

Compression and OIP3 are held at code 7. Below it the gain stage takes a
larger input for the same output, so the compression at 3 dBm out grows and
the intercept falls as the code falls, and at code 0 at ss_hot both fail the
limits that hold at code 7.

Compression is the magnitude of the gain change from each mode's own
small-drive gain to 3 dBm delivered, so the figures at tt, ss and ff are in
fact slight expansions. S22 is a stretch row and is not met. Four recorded
attempts (doc/attempts) reached -10 dB only with a back termination, and the
last of them, made once the gain stage had its headroom, took the model past
its swept reach at ss_hot and OIP3 at ss under the stretch row, so none was
kept. signoff/pending lists what is not met, with its reason.

### Linearity and the model

OIP3 is judged on the describing-function model (molpad/model.py). The model
bench sweeps one side of the gain stage (every segment that the code turns on,
each with its cascode, through the stage's bias pin) and one side of the drawn
core at the bias that the whole circuit sets at each corner, each with its
drain on the load line that the AC run gives. It fits the knees of each gm1
curve and a damping of the bias-point gm3 with a corner of its own, and
cascades both stages with the couplings of an AC run, so the describing
functions add only the compression. Block runs at 2.44 GHz give each stage a
gain and phase term that the DC sweep cannot see (doc/dynamic-term.md).

Two chains are built from the same sweeps: the knee terms with the damped
gm3, and the exact Fourier result of the swept curves. In each, the two
stages' third-order products are taken apart and added in magnitude, so the
model credits no cancellation between the gain stage and the core. At every
tone power the lower of the two chains is the model's intercept, and
oip3_dbm is its least from -20 to 0 dBm a tone. The whole chain, which
credits the cancellation, read up to 8 dB above the transistors at ss
(doc/attempts/model_excess-2.md), and is printed for reference only.

| Corner | oip3_dbm | Knee chain (dBm) | Fourier chain (dBm) | Widest gap (dB) | Whole chain (dBm) | Transistors at -20 / 0 dBm a tone (dBm) | excess_db | agree_db |
|---|---|---|---|---|---|---|---|---|
| tt | 18.15 | 18.15 | 18.16 | 0.07 | 20.58 | 21.09 / 23.95 | -2.93 | 0.019 |
| ss | 16.80 | 16.80 | 17.37 | 0.81 | 18.86 | 20.24 / 25.02 | -3.42 | 0.059 |
| ss_hot | 15.21 | 15.21 | 15.59 | 0.53 | 18.64 | 22.69 / 18.07 | -1.33 | 0.035 |
| ff | 19.18 | 19.23 | 19.18 | 0.52 | 20.28 | 20.24 / 26.14 | -1.07 | 0.003 |
| ff_hot_high | 19.27 | 19.27 | 19.46 | 0.69 | 20.44 | 26.37 / 20.16 | -0.67 | 0.008 |

All from run A. The twotone_check bench runs two short two-tone transients of
the whole circuit at each corner (2.42 and 2.46 GHz, code 7, DS on, -20 and
0 dBm a tone) and excess_db is the larger of the model's two excesses over
the transistors' single-point intercept. Its numerical floor, read with the
same transform on bins that no product up to order 100 reaches, lies 42 to
68 dB under IM3 at every point. The model reads under the transistors at
every corner and both powers. The price is margin: the OIP3 row is met by
0.21 dB at ss_hot, and the stretch row of 18 dBm is missed at ss and ss_hot.

agree_db compares the model's gain at 3 dBm out with the transistors'. The
whole modelled change of gain at 3 dBm is 0.02 to 0.13 dB and the
transistors' at most 0.16 dB (ss_hot), so agreement within 0.25 dB says
little about the model's distortion, and a model with no distortion at all
would pass it. The excess row is the test of the
distortion.

Against the two-tone record at every corner (run D), the model reads under the
transistors at each of the nine tone powers from -20 to 0 dBm, by 0.67 dB at
least (ff_hot_high at 0 dBm a tone) and by up to 8 dB where the transistors'
IM3 dips. The dip comes where the gain stage's compressive product and the
core's expansive one cancel: the transistors' intercept peaks at -6 dBm a
tone at tt (28.18 dBm), at -6 to -4 dBm at ss (27.3 dBm), at -12 dBm at
ss_hot (24.00 dBm) and at -16 dBm at ff_hot_high (26.63 dBm), and rises
without a peak up to 0 dBm at ff. The least of the transistors' intercepts
falls at -20 dBm a tone at tt, ss and ff, and at 0 dBm a tone at ss_hot
(18.06 dBm) and ff_hot_high (20.16 dBm).

### Device voltages

No device may see more than its rating (sg13_lv 1.5 V and sg13_hv 3.3 V, on
every terminal pair including the bulk). `make stress` sweeps a single tone at
code 7 from 3 dBm to just past 1 dB compression at every corner and crossing
(results/stress.md, commit 6711426, whose netlists are those of 624ab0e):

| Corner | First device at its rating | 1 dB compression |
|---|---|---|
| tt | 11.25 dBm, output cascode | 11.01 dBm |
| ss | none up to 11.25 dBm | 11.01 dBm |
| ss_hot | none up to 8.09 dBm | 7.95 dBm |
| ff | 7.37 dBm, output cascode | 13.09 dBm |
| ff_hot_high | 9.00 dBm, output cascode | 9.70 dBm |
| ff_hot_low | none up to 8.07 dBm | 7.83 dBm |
| ss_bcs | none up to 11.50 dBm | 11.50 dBm |
| ff_wcs | 7.38 dBm, output cascode | 12.77 dBm |

The output cascodes reach 3.3 V from their drain to the bulk at the crest of
the drain swing. The rated output power, the least power at
which a device reaches its rating, is therefore 7.37 dBm, and two tones of
3 dBm average power (6 dBm peak envelope power) stay within every rating. Two
tones of 0 dBm each take the output cascodes to 3.21 V at ff_wcs and the
gain-stage tank cascodes to 1.58 V at ff_hot_high. The tank and dump cascodes
of the gain stage are sg13_hv on a rail of their own, vcas_gain, and reach
2.00 V at most (ff_wcs) against 3.3 V. Before that change the lv tank
cascodes reached 1.5 V at 3.29 dBm at ff_hot_high
(doc/attempts/peak_headroom-1.md and -2.md).

### Crossings

The crossings that the specification's ranges allow were run once outside CI
with `make crossings` (results/crossings.md): ff at 85 C with low supplies,
ff at 85 C with high supplies, ss devices with bcs passives and ff devices
with wcs passives. No block stopped working and no binding row was missed
there. Those runs predate the redrawn core and the hv tank cascodes, and only
the stress sweep above has been run at the crossings since, with the model
bench once at ff_wcs on the model of d74c38e: 15.10 dBm, over the OIP3 row
and under the stretch row (signoff/pending). The fast-hot high-supply case is
kept in CI as the fifth corner.

## Sign-off

`signoff` is the sign-off command installed on the design machine. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, and is not a sign-off.

## Commands

Every target that simulates the drawn core builds it first with `make layout`
(about 1 s). CORNER must be a corner of signoff/molpad.toml (tt, ss, ss_hot,
ff or ff_hot_high) and GAIN an integer from 0 to 7. make checks both before it
builds or runs anything, and refuses a bad value with a one-line reason.

`make sim CORNER=tt GAIN=7` runs S-parameters, gain and the 3 dBm compression
and power at one corner and one gain code, into build/sim/CORNER_code_GAIN.
Below code 7, signoff still judges every row against its own limit, and those
limits hold at code 7 (and at codes 0 and 7 for Rollett K). make sim says so
before each bench. A row that does not hold at the code given may read missed,
and make sim lists it and still exits 0. Any other miss fails, and so does a
row that was not measured, which is how signoff reports a bench that crashed
or printed no figure. For example, `make sim CORNER=tt GAIN=0` lists the gain
row as missed against its code-7 limit and exits 0.

`make test` passes the tests: the Python tests, the layout built from its
script, `signoff run` on every configuration in signoff/ with its time, and
the pending list.

`make compress CORNER=ss` runs the compression bench alone, at code 7.
`make mc` runs the 30 fixed-seed mismatch samples of the gain steps at tt,
which also print the pseudo-differential balance at code 7 (balance_db and
balance_deg, with their sigma), then the same bench with no mismatch on the
schematic. It then runs 30 samples of the model bench and of compress at ss
and ss_hot, where iaux is most sensitive, and writes all of it to
results/mc.md with the commit: the spread of oip3_dbm, comp_db and
ds_gain_db beside their nominal figures, and every failed run with its
reason. It took 91 minutes with JOBS=6 beside other runs. On commit bc2cbb5
the model's OIP3 spread over 14.69 to 16.99 dBm at ss_hot (sigma 0.57 dB,
nominal 15.21 dBm), so some samples fall under the 15 dBm row there, and
one sample of 30 at ss drew vdd outside its budget and gave no figures.

`make layout` draws the output core in Magic into build/layout/, `make lvs`
checks its DRC and LVS, `make pex` extracts it and `make plots` redraws
doc/output_stage.png.

`make crossings` runs the shortest benches at the crossings of
benches/crossings.toml, outside CI. `make stress` sweeps every corner of
signoff/molpad.toml and every crossing (tt, ss, ss_hot, ff, ff_hot_high,
ff_hot_low, ss_bcs and ff_wcs) from 3 dBm to 1 dB compression with two tones
at 0 dBm, and writes results/stress.md. It is long and runs outside CI. Both
pass JOBS to signoff's -j (4 by default, as in `make stress JOBS=8`).

`make gmsweep CORNER=ss` sweeps one side of the gain stage (the segments on at
the code, with their cascodes) and one side of the drawn core at the bias that the whole circuit sets at that corner,
and prints gm1 of the main, auxiliary and their sum, the knees, gm3 at the bias
and beta, with a plot in build/gmsweep/CORNER/gm1.png. `make model CORNER=ss`
runs the model bench of CI at one corner and prints the model's compression
and IM3 against power. `make dynamic CORNER=tt` runs the transients behind
doc/dynamic-term.md.

`make twotone` runs the 2.42/2.46 GHz two-tone transient of the whole
circuit at every corner of signoff/molpad.toml, at nine tone powers from
-20 to 0 dBm, beside the model's bounded IM3 and intercept, and writes
results/twotone.md and results/twotone.csv with any failed point or corner and
its reason. It gates nothing. With one corner at a time (TWOTONE_JOBS=1, four
processes) and other runs beside it, it took 33 minutes.
`make twotone CORNER=ss` runs one corner into build/twotone/ss/, so a single
corner never replaces the record of all of them.

`make datasheet` writes doc/datasheet.md and its plots from the last
`signoff run signoff/molpad.toml` in build/signoff/molpad, the last
`signoff run signoff/output_stage.toml` in build/signoff/output_stage (the
core's area), the records in results/ and `make curves`, which runs the gain
curves and the compression sweep at tt. benches/records.toml and
benches/datasheet.toml hold the benches that these targets run outside CI.
The figures for integration come from the logs of the sparams and compress
runs (S11, output impedance, source power and supply currents) and from the
summary of results/stress.md (rated output power). A figure whose run is
missing is printed as missing, with its reason.

| Bench | What it measures |
|---|---|
| sparams | S-parameters from 0.5 to 8 GHz through ideal baluns, gain, S11, S22, the differential output impedance at 2.40 and 2.48 GHz and the least Rollett K |
| steps | Gain at 2.44 GHz at every code, the seven steps and the balance of the drains at code 7 |
| compress | Small-drive gain and the 3 dBm drive search with DS on and off, compression, power, the source power and each supply's current at 3 dBm, and peak device voltages |
| powerup | Both supply orders, a 10 ms ramp and a start from zero current, then a tone's gain |
| mode_conversion | Common-mode over differential drain voltage of the drawn core alone at 2.44 GHz |
| model | Operating point, AC couplings, DC gm sweeps on the load lines and the block runs of both stages at the corner, the describing-function model with both chains, and its own 3 dBm drive search |
| twotone_check | The model built as above, two short two-tone transients at -20 and 0 dBm a tone with their numerical floor, and the model's excess over the transistors' intercept |
| stress | Peak voltage of every device class from 3 dBm to 1 dB compression, and with two tones |
| twotone | Two tones at nine powers, IM3 and the single-point intercept, device peaks, and the model's IM3 and intercepts |
| gmsweep, dynamic | The model's sweeps alone, and the transients that each remove one mechanism of the core |
| gain_curves, compression_curve | Gain against frequency at every code, and compression against output power in both modes |

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a file, the top cell molpad.spice among them |
| benches/ | ngspice decks, the decks that the compress and stress commands fill, and the crossings configuration |
| layout/ | The Magic script that draws output_stage, and the script that plots it |
| results/ | Records of the runs outside CI: crossings, device stress, mismatch and two tones |
| molpad/ | Measurement (tone amplitude, gain, compression, IM3, OIP3), the drive search, the bench scripts, the describing-function model (model.py), the datasheet writer, and the corner check and code-below-7 verdict that the Makefile uses |
| signoff/ | molpad.toml, the locked limits it includes, output_stage.toml for the drawn core, and pending |
| tests/ | Tests of the measurement, model, report and layout code, and tests/faults/ with the planted-bug patches |
| doc/ | The datasheet, the design review table, the design failure notes, the attempts at stretch rows, the extraction and dynamic-term notes, and the plots |
