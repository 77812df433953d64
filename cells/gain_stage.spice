* gain_stage: steered-finger cascode gain stage, pseudo-differential
.subckt gain_stage inp inn n1p n1n g1 g2 g3 g4 g5 g6 g7 vbias_gain vcas_gain vdd vss

* input coupling and termination
xcinp inp gatep cap_cmim w=73.03u l=73.03u ; 8 pF, 8 ohm at 2.44 GHz
xcinn inn gaten cap_cmim w=73.03u l=73.03u
xrtermp gatep vbias_gain vss rppd w=20u l=3.6u ; 50 ohm
xrtermn gaten vbias_gain vss rppd w=20u l=3.6u
xcbias vbias_gain vss cap_cmim w=81.65u l=81.65u ; 10 pF

* gate bus over eight segments, about 150 um each side
cw_gatep gatep vss 30f
cw_gaten gaten vss 30f

* cascode rail, 1.38 V (ff_wcs) to 1.53 V (tt) to 1.61 V (ss_bcs)
xcrail vcas_gain vss cap_cmim w=58u l=58u ; 5 pF, holds the segment 0 gates and the latches
cw_rail vcas_gain vss 40f ; along the eight segments

* steering drivers, level shift from the pins to the rail
* The rail sits above vdd and can pass 1.5 V, so each pin drives a latch of hv
* devices on the rail that draws no static current. The pin pulls one side
* down and the cross-coupled pmos lifts the other. The hv pull-downs need the
* pin near vdd: at ss_bcs the latch flips at 0.92 V of 1.08 V.
xinvp1 pin1b g1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static, small
xinvn1 pin1b g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static, small
xpulloff1 off1 g1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; flips the latch from 0.92 V of gate at ss_bcs
xpullon1 on1 pin1b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ; as xpulloff1
xlatchon1 on1 off1 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1 ; weak, so a pull-down wins
xlatchoff1 off1 on1 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1 ; as xlatchon1
xinvp2 pin2b g2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn2 pin2b g2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpulloff2 off2 g2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xpullon2 on2 pin2b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xlatchon2 on2 off2 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
xlatchoff2 off2 on2 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
xinvp3 pin3b g3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn3 pin3b g3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpulloff3 off3 g3 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xpullon3 on3 pin3b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xlatchon3 on3 off3 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
xlatchoff3 off3 on3 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
xinvp4 pin4b g4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn4 pin4b g4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpulloff4 off4 g4 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xpullon4 on4 pin4b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xlatchon4 on4 off4 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
xlatchoff4 off4 on4 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
xinvp5 pin5b g5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn5 pin5b g5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpulloff5 off5 g5 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xpullon5 on5 pin5b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xlatchon5 on5 off5 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
xlatchoff5 off5 on5 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
xinvp6 pin6b g6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn6 pin6b g6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpulloff6 off6 g6 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xpullon6 on6 pin6b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xlatchon6 on6 off6 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
xlatchoff6 off6 on6 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
xinvp7 pin7b g7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn7 pin7b g7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpulloff7 off7 g7 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xpullon7 on7 pin7b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xlatchon7 on7 off7 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1
xlatchoff7 off7 on7 vcas_gain vcas_gain sg13_hv_pmos w=0.5u l=1u ng=1

* Segment 0 is wired on to the tank and off to vdd, so it loads both nodes like
* the steered segments. Every segment's finger is one device with ng set to its
* units, so its mismatch is drawn over the whole segment area.

* segments, positive side
xfinger0p drain0p gatep vss vss sg13_lv_nmos w=48u l=0.2u ng=12 ; 4u/0.2u unit, the bias replica's size
xtank0p n1p vcas_gain drain0p vss sg13_hv_nmos w=96u l=0.45u ng=12 ; 8u a unit, the rail replica's density
xdump0p vdd vss drain0p vss sg13_hv_nmos w=96u l=0.45u ng=12 ; same as the tank cascode
xfinger1p drain1p gatep vss vss sg13_lv_nmos w=12u l=0.2u ng=3
xtank1p n1p on1 drain1p vss sg13_hv_nmos w=24u l=0.45u ng=3
xdump1p vdd off1 drain1p vss sg13_hv_nmos w=24u l=0.45u ng=3
xfinger2p drain2p gatep vss vss sg13_lv_nmos w=16u l=0.2u ng=4
xtank2p n1p on2 drain2p vss sg13_hv_nmos w=32u l=0.45u ng=4
xdump2p vdd off2 drain2p vss sg13_hv_nmos w=32u l=0.45u ng=4
xfinger3p drain3p gatep vss vss sg13_lv_nmos w=20u l=0.2u ng=5
xtank3p n1p on3 drain3p vss sg13_hv_nmos w=40u l=0.45u ng=5
xdump3p vdd off3 drain3p vss sg13_hv_nmos w=40u l=0.45u ng=5
xfinger4p drain4p gatep vss vss sg13_lv_nmos w=24u l=0.2u ng=6
xtank4p n1p on4 drain4p vss sg13_hv_nmos w=48u l=0.45u ng=6
xdump4p vdd off4 drain4p vss sg13_hv_nmos w=48u l=0.45u ng=6
xfinger5p drain5p gatep vss vss sg13_lv_nmos w=32u l=0.2u ng=8
xtank5p n1p on5 drain5p vss sg13_hv_nmos w=64u l=0.45u ng=8
xdump5p vdd off5 drain5p vss sg13_hv_nmos w=64u l=0.45u ng=8
xfinger6p drain6p gatep vss vss sg13_lv_nmos w=40u l=0.2u ng=10
xtank6p n1p on6 drain6p vss sg13_hv_nmos w=80u l=0.45u ng=10
xdump6p vdd off6 drain6p vss sg13_hv_nmos w=80u l=0.45u ng=10
xfinger7p drain7p gatep vss vss sg13_lv_nmos w=48u l=0.2u ng=12
xtank7p n1p on7 drain7p vss sg13_hv_nmos w=96u l=0.45u ng=12
xdump7p vdd off7 drain7p vss sg13_hv_nmos w=96u l=0.45u ng=12

* segments, negative side
xfinger0n drain0n gaten vss vss sg13_lv_nmos w=48u l=0.2u ng=12 ; 4u/0.2u unit, the bias replica's size
xtank0n n1n vcas_gain drain0n vss sg13_hv_nmos w=96u l=0.45u ng=12 ; 8u a unit, the rail replica's density
xdump0n vdd vss drain0n vss sg13_hv_nmos w=96u l=0.45u ng=12 ; same as the tank cascode
xfinger1n drain1n gaten vss vss sg13_lv_nmos w=12u l=0.2u ng=3
xtank1n n1n on1 drain1n vss sg13_hv_nmos w=24u l=0.45u ng=3
xdump1n vdd off1 drain1n vss sg13_hv_nmos w=24u l=0.45u ng=3
xfinger2n drain2n gaten vss vss sg13_lv_nmos w=16u l=0.2u ng=4
xtank2n n1n on2 drain2n vss sg13_hv_nmos w=32u l=0.45u ng=4
xdump2n vdd off2 drain2n vss sg13_hv_nmos w=32u l=0.45u ng=4
xfinger3n drain3n gaten vss vss sg13_lv_nmos w=20u l=0.2u ng=5
xtank3n n1n on3 drain3n vss sg13_hv_nmos w=40u l=0.45u ng=5
xdump3n vdd off3 drain3n vss sg13_hv_nmos w=40u l=0.45u ng=5
xfinger4n drain4n gaten vss vss sg13_lv_nmos w=24u l=0.2u ng=6
xtank4n n1n on4 drain4n vss sg13_hv_nmos w=48u l=0.45u ng=6
xdump4n vdd off4 drain4n vss sg13_hv_nmos w=48u l=0.45u ng=6
xfinger5n drain5n gaten vss vss sg13_lv_nmos w=32u l=0.2u ng=8
xtank5n n1n on5 drain5n vss sg13_hv_nmos w=64u l=0.45u ng=8
xdump5n vdd off5 drain5n vss sg13_hv_nmos w=64u l=0.45u ng=8
xfinger6n drain6n gaten vss vss sg13_lv_nmos w=40u l=0.2u ng=10
xtank6n n1n on6 drain6n vss sg13_hv_nmos w=80u l=0.45u ng=10
xdump6n vdd off6 drain6n vss sg13_hv_nmos w=80u l=0.45u ng=10
xfinger7n drain7n gaten vss vss sg13_lv_nmos w=48u l=0.2u ng=12
xtank7n n1n on7 drain7n vss sg13_hv_nmos w=96u l=0.45u ng=12
xdump7n vdd off7 drain7n vss sg13_hv_nmos w=96u l=0.45u ng=12

.ends gain_stage
