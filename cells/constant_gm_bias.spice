* constant_gm_bias: constant-gm core, main-idle reference, aux current and cascode biases
.subckt constant_gm_bias vdd vdd2 vss vbias_gain vcas_gain vbias_main iaux vcas2

* main replica, about 1:30 of the w=60u main device
.param main_rep_w=2u main_rep_i=200u
.param main_fingers={nint(main_rep_i/10u)}

* beta multiplier
xcore_diode core_n core_n vss vss sg13_lv_nmos w=1u l=0.2u ng=1      $ half the gain-stage unit density
xcore_wide core_p core_n core_s vss sg13_lv_nmos w=4u l=0.2u ng=4    $ 1:4
xcore_res core_s vss vss rppd w=1u l=12.1u                           $ sets gm, about 3 kohm
xcore_mirror core_p core_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xcore_source core_n core_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
cw_core_p core_p vss 100f $ pmos gate line across the block

* start-up
* The pull-up draws about 0.1 uA for good. The sense node falls once core_n
* reaches a threshold, which turns the injector off by DC action alone.
xstart_pullup start_sense vss vdd vdd sg13_lv_pmos w=0.15u l=20u
xstart_detect start_sense core_n vss vss sg13_lv_nmos w=1u l=0.2u
xstart_inject core_p start_sense core_n vss sg13_lv_nmos w=1u l=0.2u

* gain replica, one unit finger at 150 uA
* The feed is 1.075 times that of a unit, because the fingers sit near 0.45 V of
* drain under the hv cascodes against 0.6 V on the diode replica, and DIBL takes
* that much off their current.
xgain_source vbias_gain core_p vdd vdd sg13_lv_pmos w=34.4u l=0.5u ng=16
xgain_replica vbias_gain vbias_gain vss vss sg13_lv_nmos w=4u l=0.2u ng=1
cw_gain vbias_gain vss 50f

* aux current, 10 uA at tt
* 1.8 times the constant-gm current less 0.17 times the reference current. The
* constant-gm current dips at slow and cold, so the difference falls to half
* there and the auxiliaries stop over-compensating, while tt and hot stay put.
xaux_source iaux core_p vdd vdd sg13_lv_pmos w=3.85u l=0.5u ng=1   $ 18 uA
xaux_share aux_sink_gate ref_p vdd vdd sg13_lv_pmos w=4.95u l=1u ng=1 $ 8.3 uA, 0.17 of the reference
xaux_diode aux_sink_gate aux_sink_gate vss vss sg13_lv_nmos w=2u l=1u ng=1
xaux_sink iaux aux_sink_gate vss vss sg13_lv_nmos w=2u l=1u ng=1
cw_aux iaux vss 50f

* main-idle reference, vgs over rppd
* The threshold device runs between weak inversion and its zero-TC point, so
* its vgs rises at slow process enough to offset most of the rppd corner.
xref_feed ref_drive core_p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xref_threshold ref_drive ref_gate vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xref_follower ref_p ref_drive ref_gate vss sg13_lv_nmos w=20u l=0.5u ng=4
xref_res ref_gate vss vss rppd w=1u l=29.5u                          $ about 50 uA
xref_mirror ref_p ref_p vdd vdd sg13_lv_pmos w=30u l=1u ng=5
cw_ref_p ref_p vss 100f

* main replica
xmain_source vbias_main ref_p vdd vdd sg13_lv_pmos w={6u*main_fingers} l=1u ng={main_fingers}
xmain_replica vbias_main vbias_main vss vss sg13_lv_nmos w={main_rep_w} l=0.13u ng=1
cw_main vbias_main vss 50f

* cascode bias, level shift to vdd2
xcas_feed cas_gate ref_p vdd vdd sg13_lv_pmos w=12u l=1u ng=2      $ 20 uA
xcas_diode cas_gate cas_gate vss vss sg13_hv_nmos w=4u l=1u
xcas_sink cas_p cas_gate vss vss sg13_hv_nmos w=4u l=1u
xcas_mirror cas_p cas_p vdd2 vdd2 sg13_hv_pmos w=8u l=0.5u ng=2
xcas_source vcas2 cas_p vdd2 vdd2 sg13_hv_pmos w=16u l=0.5u ng=4    $ 40 uA

* cascode replica at the output cascode density, over the main drain level
xcas_replica vcas2 vcas2 cas_mid vss sg13_hv_nmos w=2.13u l=0.45u   $ 6 mA in 320u
xcas_level cas_mid cas_mid vss vss sg13_lv_nmos w=0.56u l=0.13u
cw_cas vcas2 vss 50f

* gain-stage cascode rail, level shift to vdd2
* The feed comes from the constant-gm line, so the replica's current follows the
* fingers' over the corners and the rail keeps the finger drains at the level
* device's vgs.
xrail_feed rail_gate core_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4  $ 37.5 uA, a quarter unit
xrail_diode rail_gate rail_gate vss vss sg13_hv_nmos w=16u l=1u ng=2 $ low vgs, so the feed keeps its headroom at ss
xrail_sink rail_p rail_gate vss vss sg13_hv_nmos w=16u l=1u ng=2   $ 1:1
xrail_mirror rail_p rail_p vdd2 vdd2 sg13_hv_pmos w=8u l=0.5u ng=2  $ the vcas2 mirror's size
xrail_source vcas_gain rail_p vdd2 vdd2 sg13_hv_pmos w=8u l=0.5u ng=2 $ 1:1, 37.5 uA into the replica

* rail replica at the tank cascode density, over the finger drain level
* vcas_gain 1.38 V (ff_wcs), 1.53 V (tt), 1.61 V (ss_bcs)
xrail_replica vcas_gain vcas_gain rail_mid vss sg13_hv_nmos w=2u l=0.45u  $ a quarter of an 8u unit
xrail_level rail_mid rail_mid vss vss sg13_lv_nmos w=3u l=0.2u            $ finger drains 0.45 V at tt, 0.40 V (ff_hot_low) to 0.48 V (ss_bcs)
cw_rail_mid rail_mid vss 10f

.ends constant_gm_bias
