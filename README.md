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
| `make sim CORNER=tt GAIN=7` | 3 min 19 s on a fresh clone of commit 8812677, because each bench runs one simulation at a time |
| `make test` | 13 min 52 s, the last measured CI run of `.ci/run` |

## Results

Each figure comes from the netlist named in the Source column: the extracted
core means the drawn output_stage with its extracted capacitance and every
other block schematic with its estimated wire loads, and the model means the
describing-function model fed by that netlist's own sweeps and AC run. The Run
column names the run of each figure:

- A: `signoff run signoff/molpad.toml` on commit cda24d3, SIGNOFF PASS (spec/values.csv and the bench logs in build/signoff/molpad)
- B: `signoff run signoff/output_stage.toml`, in `.ci/run` on commit cb732c4
- C: `make mc` on commit 956956b (results/mc.md)
- D: `make twotone CORNER=ss` on commit 3933fe8 (results/twotone.md)

The corners are the specification's tt (1.2 V, 2.5 V, 27 C), ss (1.08 V,
2.25 V, -40 C), ss_hot (1.08 V, 2.25 V, 85 C) and ff (1.32 V, 2.75 V, -40 C),
and a fifth, ff_hot_high (1.32 V, 2.75 V, 85 C, bcs passives), where the
gain-stage current and the device voltages are highest. doc/extraction.md sets
the transistor figures of the extracted core beside the schematic.

| Figure | Limit | tt | Worst corner | Bench | Source | Run |
|---|---|---|---|---|---|---|
| Gain at code 7 | at least 12 dB | 19.72 dB | 15.59 dB (ss_hot) | sparams | extracted core | A |
| Compression at 3 dBm, DS on | at most 0.6 dB | 0.021 dB | 0.066 dB (ff) | compress | extracted core | A |
| DS benefit | at least 0.3 dB at tt | 0.342 dB | | compress | extracted core | A |
| OIP3, least single-point intercept from -20 to 0 dBm a tone | at least 15 dBm (stretch 18 dBm) | 19.75 dBm | 19.75 dBm (tt) | model | model | A |
| Model against transistors, gain at 3 dBm | at most 0.25 dB | 0.043 dB | 0.082 dB (ss) | model | model and extracted core | A |
| Every gain step | 1.6 to 2.4 dB | 1.80 to 2.02 dB | 1.77 dB (ss_hot) | steps | extracted core | A |
| Largest step sigma, 30 samples | at most 0.1 dB | 0.016 dB (step 1) | | steps | extracted core | A |
| Balance sigma at code 7, 30 samples | | 0.015 dB, 0.098 degrees | | steps | extracted core | C |
| Rollett K, 0.5 to 8 GHz, codes 0 and 7 | above 1 | 1968 | 1492 (ff_hot_high) | sparams | extracted core | A |
| Power at 3 dBm, code 7 | at most 115 mW | 56.1 mW | | compress | extracted core | A |
| Gain of a tone after power-up | at least 12 dB | 19.43 dB | 15.08 dB (ss_hot) | powerup | extracted core | A |
| Bias settling after the supplies | at most 10 us | 0.59 us | 0.84 us (ss_hot) | powerup | extracted core | A |
| S22 at code 7 (stretch) | at most -10 dB | -3.72 dB | -2.74 dB (ff_hot_high) | sparams | extracted core | A |
| Core mode conversion at 2.44 GHz | at most 0.3% | 0.116% | 0.116% (ss) | mode_conversion | extracted core | B |
| Two-tone intercept at -12 dBm a tone | | | 21.09 dBm (ss) | twotone | extracted core | D |

Compression is the magnitude of the gain change from each mode's own
small-drive gain to 3 dBm delivered, so the figures at tt, ss and ff are in
fact slight expansions. S22 is a stretch row and is not met. Three recorded
attempts (doc/attempts) reached -10 dB only with a back termination that takes
the gain-stage tank past its device rating at ff_hot_high. signoff/pending
lists what is not met, with its reason.

### Linearity and the model

OIP3 is judged on the describing-function model (molpad/model.py). The model
bench sweeps one side of the gain stage (every segment that the code turns on,
each with its cascode, through the stage's bias pin) and one side of the drawn
core at the bias that the whole circuit sets at each corner, fits the knees of
each gm1 curve, and cascades both stages with the couplings of an AC run, so
the describing functions add only the compression. A term measured on the core
with its coupling and balun at 2.44 GHz carries what the DC sweep cannot see
(doc/dynamic-term.md). The same bench runs its own 3 dBm drive search on the
transistors, which gives the agreement figure, and prints the exact Fourier
result of the swept curves beside the Eq. (8) result.

| Corner | oip3_dbm | Fourier result (dBm) | gain3_model_db | gain3_tran_db | agree_db |
|---|---|---|---|---|---|
| tt | 19.75 | 19.84 | 19.784 | 19.740 | 0.043 |
| ss | 19.80 | 18.88 | 17.893 | 17.811 | 0.082 |
| ss_hot | 22.09 | 19.29 | 15.614 | 15.544 | 0.070 |
| ff | 20.72 | 19.90 | 22.597 | 22.584 | 0.012 |
| ff_hot_high | 23.96 | 24.07 | 20.076 | 20.066 | 0.010 |

All from run A. iaux halves at slow and cold (doc/attempts/oip3_stretch-1.md),
which took the cold corner from 16.8 dBm to 19.8 dBm. Against the two-tone
transients at ss (run D) the model reads IM3 2.6 dB high at -12 dBm a tone and
7.5 dB high at -6 dBm, because the transistors' IM3 passes through a null near
-3 dBm a tone that the model does not reproduce, so the model's intercept is
the lower of the two there.

### Device voltages

The output power at which the first device reaches its rating (sg13_lv 1.5 V
and sg13_hv 3.3 V, on every terminal pair including the bulk), from `make
stress` (results/stress.md):

| Corner | First device at its rating | Output cascodes at 3.3 V | 1 dB compression |
|---|---|---|---|
| ff | 4.82 dBm (gain-stage tank cascode, drain to bulk) | 6.15 dBm | 13.59 dBm |
| ff_hot_high | 3.29 dBm (gain-stage tank cascode, drain to bulk) | 6.92 dBm | 10.47 dBm |

At 3 dBm single tone every peak is within its rating at every corner and
crossing, and the least margin is 8 mV, on the gain-stage tank at
ff_hot_high (1.492 V). The tank sits at vdd, so on a 1.32 V supply it has
0.18 V of swing left. A signal with a crest factor, such as two tones, must
stay within the same peak: at 3 dBm average the whole circuit allows a crest
factor of 0.29 dB at ff_hot_high and 1.82 dB at ff, set by the gain stage on
1.32 V. The devices on 2.75 V alone (the hv cascodes) allow 3.15 dB at ff and
3.92 dB at ff_hot_high. Two tones of 0 dBm each take the tank to 1.53 V at ff
and 1.58 V at ff_hot_high.

### Crossings

The crossings that the specification's ranges allow were run once outside CI
with `make crossings` (results/crossings.md): ff at 85 C with low supplies,
ff at 85 C with high supplies, ss devices with bcs passives and ff devices
with wcs passives. No block stops working and no binding row is missed there.
After the iaux change the compression and model benches ran again at the
three crossings outside CI, and the OIP3 stretch row is missed at ff_wcs
(17.26 dBm on the model), which signoff/pending lists. The fast-hot
high-supply case is kept in CI as the fifth corner.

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
schematic, and writes both to results/mc.md with the commit.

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

`make twotone CORNER=ss` runs the 2.42/2.46 GHz two-tone transient of the whole
circuit at seven tone powers from -12 to 0 dBm, beside the model's IM3, and
writes results/twotone.md and results/twotone.csv with any failed point. It
gates nothing and takes about 4 minutes on four cores. A run that stops before
its first point leaves both records as they were, and make twotone ends with
one line that gives the reason.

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
| model | Operating point, AC couplings, DC gm sweeps and the dynamic-term block at the corner, the describing-function model, and its own 3 dBm drive search |
| stress | Peak voltage of every device class from 3 dBm to 1 dB compression, and with two tones |
| twotone | Two tones at seven powers, IM3 and the single-point intercept, device peaks, and the model's IM3 |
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
