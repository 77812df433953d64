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
