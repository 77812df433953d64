Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification. Each case below is one that the plan,
as first written, would have failed. The fix column says what the circuit or
the benches do about it now, and the last column names the run that shows it.
Severity is serious where a specification row fails outright, moderate where
the margin goes. Case 13 came from a second reading of the plan. Cases 14
to 19 came from a review of the changed plan (the drawn core, the model and
the stress records) after the first circuit met its rows on the schematic,
with operating points, DC sweeps and transients of one side of the core.
Cases 20 to 25 came from a review of the signed-off design (the drawn core
and its extraction, the commands as a new user meets them), and cases 31 and
36 from a review of the plan for the headroom and the 915 MHz band. Cases 26
to 30 and 32 to 35 belong to the model and the band and are listed once those
are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At tt and 3 dBm, main devices idling at 14 mA a side swing only half their
       current and barely compress (under 0.1 dB), so DS cannot buy back the
       0.3 dB that the ds_benefit row asks for.
     - serious
     - The main idle is 5.8 mA a side at a gate bias of 0.79 V, where the tt
       DC gm sweep with dsen low gives 32 mS against 49 mS at 1.1 V. The mains alone compress 0.39 dB there, less than the plan's
       0.6 dB, and DS still recovers 0.36 dB.
     - compress at tt (comp_off_db); ds_benefit row
   * - 2
     - Auxiliaries at 0.3 mA in 48 um sit in moderate inversion. They add little
       at the crest, and their small-signal gm3 pulls OIP3 under 15 dBm.
     - serious
     - Auxiliaries of 100 um by 0.13 um at 52 uA a side at tt, an inversion
       coefficient of 0.096 from the gm/Id of the tt DC sweep.
     - compress at every corner (comp_db, ds_gain_db); oip3 row once the model
       is built
   * - 3
     - At ss the constant-gm current falls to about 0.6 times, so the main swings
       harder while the auxiliary's swing over n Vt grows. The tt balance turns
       into expansion at ss and ff.
     - serious
     - vbias_main comes from a threshold-over-resistor reference, which holds
       the main idle at 5.1 to 6.4 mA against 5.8 mA at tt. iaux follows the
       constant-gm current (6.2 to 11.2 uA over the corners) and has no
       temperature law of its own, because compress at ss shows 0.08 dB of
       expansion and not the 1.8 dB foreseen, and no corner exceeds 0.09 dB.
     - compress at ss, ss_hot and ff
   * - 4
     - One small-drive reference for both modes reads the gain lost by grounding
       the auxiliaries as compression, and a one-step drive lands short of
       3 dBm and reads compression low.
     - serious
     - Each mode is measured against its own small-drive gain, and a secant
       search holds the output to 3 +- 0.05 dBm, failing after five
       transients. pout_dbm and pout_off_dbm are printed.
     - tests/test_search.py (compressive curves in both orders, a search that
       cannot converge); compress prints both output powers
   * - 5
     - A command bench simulates only the cells that it lists, and an .include
       of a leaf in the top cell would hide an extracted netlist, so the
       extracted core would never be judged.
     - serious
     - The command bench lists every leaf cell, and cells/molpad.spice holds no
       .include. output_stage has its layout key in signoff/molpad.toml.
     - signoff run of signoff/molpad.toml
   * - 6
     - One instance per unit finger and long ramps with the tone running push CI
       past hours.
     - serious
     - One device per gain segment with ng set to its unit count, RF
       transients of at most 16 ns, and the power-up tone starting after the
       ramps. .ci/run prints the time of each configuration.
     - .ci/run timing lines
   * - 7
     - The balun secondary and the load float at DC, so every operating point
       is singular.
     - serious
     - The secondary's centre tap is on vss inside output_balun.
     - sparams and steps converge from their operating point
   * - 8
     - A 160 um hv cascode needs close to 1 V of overdrive at the crest and
       pushes the main device into triode.
     - moderate
     - 320 um by 0.45 um cascode. vcas2 sits at 1.84 V at tt and not the
       planned 1.6 V, which left the main drain at 0.38 V at the crest. The
       main drain now keeps at least 0.50 V at the crest at every corner.
     - compress prints main_vd_min_v at every corner
   * - 9
     - The first gain budget used a loaded Q of 5 and a lossless balun, which
       overstates the gain and understates detuning.
     - moderate
     - Loaded Q of 3.5, one balun design (6.1 nH, 5.1 nH, k 0.8, Q 10) for
       both the gain budget and the DS swing.
     - sparams gain_db at every corner
   * - 10
     - A DC gm sweep cannot see the loss at the cascode source at 2.44 GHz, which
       would use up the model's 0.25 dB agreement.
     - moderate
     - The model takes its small-signal gain from an AC run at the same corner.
     - model_agreement row, once the model is built
   * - 11
     - At ff the hv drain and an off gain-stage cascode come close to their
       ratings at 3 dBm.
     - moderate
     - The balun ratio keeps the drain swing near 0.5 V, and a 10 ohm
       centre-tap resistor lowers the drains by 0.12 V (3.11 V at ff).
       compress prints the peak voltage of each device class.
     - compress at ff (hv_drain_peak_v, gain_cascode_vdg_peak_v)
   * - 12
     - A failed operating point falls back to a transient and can leave the
       bias off or half on, while ratios and K still look fine.
     - moderate
     - Every deck that starts from an operating point checks both supply
       currents against 50 to 150% of budget and prints no figure outside it.
     - sparams, steps and compress supply checks
   * - 13
     - Power-up was shown only with a fast supply edge, whose displacement
       current through the bias lines can start the beta multiplier by itself,
       so a dead start-up branch would pass. With a 10 ms regulator ramp the
       kick is about 20 pA and the bias can stay off at -40 C.
     - serious
     - powerup adds a 10 ms vdd ramp with no tone at every corner and prints
       no figure unless both supply currents then reach their values after
       the fast ramps. The slow ramp alone still started a core without its
       injector, so powerup also starts from the zero-current state with the
       supplies standing, and its settling counts in the start-up row.
     - powerup at every corner (startup and function rows); the planted fault
       that removes the injector (16.4 us at ss against 10 us)
   * - 14
     - Model at ss, code 7. Two tones through the DC-swept curve of the core
       alone give a least intercept of 15.3 dBm against 17.7 dBm from the
       transistors, and the same curve expands 0.26 dB at 3 dBm where the
       transistors expand 0.08 dB. The gain stage's own compression and a
       dynamic term of the core are missing, so the OIP3 row would rest on
       model error and the agreement row on errors that cancel.
     - serious
     - The model covers both stages, each swept at the corner's own bias from
       an operating point of the whole circuit and cascaded with the AC
       run's couplings. Short transients at tt found the missing term to be
       the cascode-source capacitance at 2.44 GHz and the drain swing
       (doc/dynamic-term.md). It enters the core's describing function as
       10^(kappa A^2/20), with kappa from a block run of the core, its
       coupling and balun at the corner. agree_db is 0.01 to 0.08 dB.
     - model bench at every corner (agree_db, oip3_dbm beside
       oip3_fourier_dbm, dynamic_db_per_v2); make dynamic; the two-tone
       record against the model's IM3 (results/twotone.md)
   * - 15
     - The paper's Eq. (6) gives a third harmonic of gm3 A^3/48 for a cubic
       whose true amplitude is gm3 A^3/24, and its knee expression is twice
       the Fourier amplitude. Taking the compression as three times HD3 reads
       0.41 dB of expansion at ss against 0.08 dB.
     - serious
     - One normalization in real amplitudes in molpad/model.py, with the
       compression taken from each term's own fundamental.
     - tests/test_model.py against closed forms and a numerical Fourier
       integral (a cubic, one knee at V/A = 0.5, an exponential device
       against its Bessel functions)
   * - 16
     - Two tones of amplitude a peak at 2a, so a knee at V adds IM3 from
       a = V/2. IM3 taken as three times the single-tone HD3 misses it.
     - serious
     - IM3 comes from two tones passed through the same knee set, as a
       two-dimensional Fourier sum, and through the single-tone describing
       functions averaged over the two-tone envelope, which carries the
       damped term and the cascade. The two agree on a knee set.
     - tests/test_model.py (a cubic, one knee at a = 0.7 V, the sum against
       the envelope)
   * - 17
     - At ff, and at ff with 85 C and high supplies, two tones of 0 dBm each
       (a 3 dB crest factor) take the hv drain and an off gain-stage cascode
       past their ratings.
     - moderate
     - make stress records the peak of each device class at ff and
       ff_hot_high, single tones from 3 dBm to the 1 dB compression point
       and two tones of 0 dBm each. At 3 dBm every peak is within its rating
       at every corner and crossing. Two tones of 0 dBm each take the
       gain-stage tank to 1.58 V, and the README gives the largest crest
       factor at 3 dBm (0.29 dB, set by the gain stage on 1.32 V).
     - make stress at ff and ff_hot_high, results/stress.md; make twotone
       marks each point over a rating (none at ss, results/twotone.md)
   * - 18
     - A two-side gm imbalance row on a capacitance-only extraction cannot
       tell a common-centroid core from an AABB slip, because ngspice has no
       process gradient.
     - moderate
     - The core's own row is the differential-to-common-mode conversion at
       2.44 GHz, which every capacitance difference between a p net and its
       n twin moves. The finger order of each row is checked as
       common-centroid with a dummy at each end by a test of the layout
       script.
     - mode_conversion row of signoff/output_stage.toml at tt, ss and ff;
       tests/test_layout.py
   * - 19
     - The damping exponent beta of the paper's Eq. (7) has no source in any
       simulation, and over 1.5 to 4 it moves the agreement figure by a
       quarter of its limit.
     - moderate
     - Beta is fitted at each corner to the Fourier third harmonic of the
       same DC sweep, between V_1/2 and 2 V_1, and printed. It came out
       between 2.3 and 6.8 over the stages and corners.
     - model bench prints beta_gain and beta_core at every corner;
       tests/test_model.py recovers a known beta
   * - 20
     - At idle the core's n source bus carried 5.8 mA over 1.5 um of Metal4
       against the kit's 3 mA, and 13.8 mA at the 3 dBm crest. The drain buses
       and the vss return ran over their limits next to 1 um end pins.
     - serious
     - The core is redrawn as two mirrored halves, each lv stripe with a
       riser up and one down, with buses sized for the peak current of the
       3 dBm swing at ff_hot_high and the ports where the current enters. The
       worst conductor is now the dp and dn bus at 0.86 of its limit, against
       4.59 on the source buses of the old core.
     - doc/current-density.md, written by layout/current_density.py from the
       layout script and the core_currents bench at ff_hot_high
       (results/core_currents.txt); tests/test_current_density.py; DRC and
       LVS of signoff/output_stage.toml
   * - 21
     - The p and n gate lines ran side by side, 13.5 fF (main) and 21.5 fF
       (auxiliary) apart, which cost 0.28 dB of gain at tt and 0.42 dB at
       ss_hot.
     - moderate
     - One gate line a side, p above the rows and n below. The extraction
       gives 2.4 fF and 4.0 fF, which cost 0.02 dB at tt and 0.05 dB at
       ss_hot.
     - the extraction's p to n capacitors and the gain trace of
       doc/extraction.md (molpad/gain_trace.py at tt and ss_hot)
   * - 22
     - The core's mode conversion of 0.116% passed because two asymmetries
       cancelled, and the main gate to vss alone gave 0.31%.
     - moderate
     - Every p net and its n twin have the same neighbours at the same
       spacing, and dp and dn the same distance from the ring. The mode
       conversion is 0.019% to 0.023% over the five corners, and the
       magnitudes of every twin group added without regard to phase stay
       under 0.08%, so no cancellation is needed. The limit stays 0.3%.
     - mode_conversion row of signoff/output_stage.toml at every corner of
       signoff/molpad.toml; the twin groups of doc/extraction.md
       (molpad/mode_contributions.py)
   * - 23
     - Each main gate hangs on the Metal5 plate of a 36 um cap_cmim, a metal
       to gate ratio near 183 against 200 before any route, with no diode.
     - serious at integration
     - Each of the four gate lines carries a dpantenna inside the core, its
       well on vcas2, which lifts the allowed ratio to 20000. The dantenna
       model stalls ngspice when the gates go below ground at power-up
       (doc/failures/antenna-diode-model.md). The sign-off's DRC does not run
       the antenna rules, so the ratios are computed from the script's areas.
     - LVS of signoff/output_stage.toml with the diodes; the antenna table
       of doc/current-density.md
   * - 24
     - The gain-stage tank cascode reached its 1.5 V rating at 3.29 dBm at
       ff_hot_high, so two tones of 3 dBm average power overstressed it.
     - moderate
     - The tank and dump cascodes are sg13_hv_nmos on a rail of their own
       (case 31). No device reaches its rating below 7.37 dBm single tone at
       any corner or crossing, where the output cascodes at ff reach 3.3 V,
       and the gain-stage devices reach theirs nowhere up to 1 dB compression
       (doc/attempts/peak_headroom-1.md and -2.md). A further S22 attempt
       with a back termination met -10 dB but was not kept, because it took
       the model past its reach at ss_hot (doc/attempts/s22_stretch-4.md).
     - make stress at every corner and crossing (results/stress.md)
   * - 25
     - On a fresh clone `make sim` stopped for want of the layout, GAIN=9
       printed code 7 labelled code 9, and GAIN=0 stopped on the code-7 gain
       row.
     - serious
     - Every target that simulates the core draws it first. make refuses a
       GAIN or CORNER outside the configuration before any run, with one
       line. Below code 7 make sim prints the figures, says that the limits
       are those of code 7, and exits 0 when only such rows read missed.
     - tests/test_makefile.py; tests/test_configuration.py (molpad.sim_status);
       make sim on a fresh clone
   * - 26
     - The damping 1 + (A/V_1)^β halved the bias-point gm3 term at A = V_1
       before any knee acted, and the gated intercept sat above the exact
       Fourier result of its own sweeps (22.09 against 19.29 dBm at ss_hot).
     - serious
     - The damping has a corner of its own, fitted with β so that the knee
       stage gives the two-tone IM3 of the swept curve's Fourier fundamental
       from -20 to +1 dBm a tone. The bench prints both chains at every tone
       power and takes the lower at each (doc/attempts/model_excess-1.md).
       When the fit ends on β's bound it is kept, and the lower chain
       decides.
     - tests/test_model.py (the damping at its corner, at twice and half of
       it, and the fit against a closed-form fundamental); the model bench's
       gap_db at every corner; the model_excess row. The test that a fit on
       β's bound is refused is a listed miss.
   * - 27
     - At ss_hot above -6 dBm a tone the transistors' IM3 rose about 4.8 dB
       per dB and the model's did not, because the DC sweep held the drains.
     - serious
     - Both DC sweeps put the drain on its load line, and the gain stage got
       a block term with its phase, from two single tones of the whole
       circuit at the corner, as the core had (doc/dynamic-term.md).
     - make twotone at every corner (results/twotone.md); the model_excess
       row
   * - 28
     - agree_db could not see the model's distortion: a model with none read
       0.018 dB at ss.
     - serious
     - The twotone_check bench runs two short two-tone transients at each
       corner (-20 and 0 dBm a tone) and prints excess_db, held at 0.5 dB as
       the project's own row model_excess. The README says what agree_db can
       and cannot see.
     - the model_excess row at every corner of the sign-off run
   * - 29
     - 13 of 20 code mutants of the model passed its tests.
     - moderate
     - Closed-value tests: the damping at its corner, a chain with unequal
       couplings and an AC gain against band-passed memoryless curves, the
       bench chain on a synthetic corner with a cubic sweep, the block terms
       and agree_db on synthetic runs, and the magnitude bound of two
       cancelling stages. Each listed mutant was applied to a copy of the
       tree and each made pytest fail. One mutant (the bench chain without
       its gain argument) changes nothing, because the bench's couplings
       already multiply to the AC gain.
     - tests/test_model.py, tests/test_model_bench.py
   * - 30
     - iaux is the difference of two mirrored currents, so mismatch moves it
       several times its own sigma, and no mismatch run covered it.
     - moderate
     - 30 fixed-seed mismatch samples of the model bench and of compress at
       ss and ss_hot, outside CI.
     - make mc (results/mc.md)
   * - 31
     - hv tank cascodes with their gates on vdd need about 1 V of gate to
       source, so the finger drains would fall to about 0.08 V at ss and the
       stage would lose 4 to 8 dB of gain.
     - serious
     - The hv cascode gates sit on vcas_gain, a rail from vdd2 set by an hv
       replica over an lv device at the finger density, and the steering
       drivers are latches on that rail. The finger drains sit from 0.40 V
       (ff_hot_low) to 0.48 V (ss_bcs) (doc/attempts/peak_headroom-2.md), and
       the gain at ss_hot is 15.55 dB.
     - sparams and compress at ss and ss_hot in the sign-off run; make stress
       at every corner and crossing (the latches and rail devices as classes
       of their own)
   * - 33
     - At ss_hot the knee chain and the exact Fourier chain parted by 2.8 dB,
       so a bench that stopped on a 1 dB gap would leave the OIP3 row with
       no figure.
     - serious
     - The bench keeps the lower chain at each tone power and prints the
       widest gap (gap_db) without stopping on it.
     - the model bench at every corner of the sign-off run
   * - 34
     - IM3 at -20 dBm a tone lies 80 to 90 dB under the tones, so a numerical
       floor near -90 dBc would fail a correct model.
     - serious
     - twotone_check reads the floor with the same transform at frequencies
       on the window's bins that no product up to order 100 reaches, at
       least 200 MHz from DC and the second-order products, prints it beside
       each point, and fails a point whose IM3 is not 20 dB above it.
     - tests/test_twotone_check.py; floor_m20_dbc and floor_0_dbc at every
       corner of the sign-off run
   * - 35
     - The band, the two-tone check and a gain-stage configuration would take
       CI to 45 to 60 minutes.
     - serious
     - twotone_check is a bench of its own, so the model's planted fault does
       not rerun it, and it stays in the 2.44 GHz band. .ci/run prints the
       time of each configuration.
     - .ci/run time of each configuration
   * - 36
     - The band switches, when off at ff and 2.75 V, follow the drains and
       reach their ratings at 3.7 to 5.2 dBm, or swing below ground.
     - moderate
     - Not built yet. The switches come with the 915 MHz band, with their
       nodes biased as the plan gives, and the stress sweep gets them as
       classes of their own in both bands.
     - make stress in both bands, once the band is built
   * - 37
     - The datasheet gave older crossing runs as this circuit's, and rows
       held at code 7 named no code.
     - moderate
     - Crossing tables withdrawn; each row names its code, and a sentence
       says how linearity moves below code 7.
     - doc/datasheet.md, README results
