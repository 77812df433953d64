* gain_stage: steered-finger cascode gain stage, pseudo-differential
.subckt gain_stage inp inn n1p n1n g1 g2 g3 g4 g5 g6 g7 vbias_gain vdd vss

* input coupling and termination
xcinp inp gatep cap_cmim w=73.03u l=73.03u ; 8 pF, 8 ohm at 2.44 GHz
xcinn inn gaten cap_cmim w=73.03u l=73.03u
xrtermp gatep vbias_gain vss rppd w=20u l=3.6u ; 50 ohm
xrtermn gaten vbias_gain vss rppd w=20u l=3.6u
xcbias vbias_gain vss cap_cmim w=81.65u l=81.65u ; 10 pF

* gate bus over eight segments, about 150 um each side
cw_gatep gatep vss 30f
cw_gaten gaten vss 30f

* steering drivers
* Each pin drives two inverters, so the tank cascode gates sit on a low-impedance
* rail and not on the pin. The drivers are shared by both sides.
xpoff1 off1 g1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; static, small
xnoff1 off1 g1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; static, small
xpon1 on1 off1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnon1 on1 off1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpoff2 off2 g2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnoff2 off2 g2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpon2 on2 off2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnon2 on2 off2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpoff3 off3 g3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnoff3 off3 g3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpon3 on3 off3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnon3 on3 off3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpoff4 off4 g4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnoff4 off4 g4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpon4 on4 off4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnon4 on4 off4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpoff5 off5 g5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnoff5 off5 g5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpon5 on5 off5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnon5 on5 off5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpoff6 off6 g6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnoff6 off6 g6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpon6 on6 off6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnon6 on6 off6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpoff7 off7 g7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnoff7 off7 g7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpon7 on7 off7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnon7 on7 off7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Segment 0 is wired on to the tank and off to vdd, so it loads both nodes like
* the steered segments. Every segment's finger is one device with ng set to its
* units, so its mismatch is drawn over the whole segment area.

* segments, positive side
xfinger0p drain0p gatep vss vss sg13_lv_nmos w=48u l=0.2u ng=12 ; 4u/0.2u unit, the bias replica's size
xtank0p n1p vdd drain0p vss sg13_lv_nmos w=96u l=0.13u ng=12 ; 8u a unit keeps the finger's headroom at ss
xdump0p vdd vss drain0p vss sg13_lv_nmos w=96u l=0.13u ng=12 ; same as the tank cascode
xfinger1p drain1p gatep vss vss sg13_lv_nmos w=12u l=0.2u ng=3
xtank1p n1p on1 drain1p vss sg13_lv_nmos w=24u l=0.13u ng=3
xdump1p vdd off1 drain1p vss sg13_lv_nmos w=24u l=0.13u ng=3
xfinger2p drain2p gatep vss vss sg13_lv_nmos w=16u l=0.2u ng=4
xtank2p n1p on2 drain2p vss sg13_lv_nmos w=32u l=0.13u ng=4
xdump2p vdd off2 drain2p vss sg13_lv_nmos w=32u l=0.13u ng=4
xfinger3p drain3p gatep vss vss sg13_lv_nmos w=20u l=0.2u ng=5
xtank3p n1p on3 drain3p vss sg13_lv_nmos w=40u l=0.13u ng=5
xdump3p vdd off3 drain3p vss sg13_lv_nmos w=40u l=0.13u ng=5
xfinger4p drain4p gatep vss vss sg13_lv_nmos w=24u l=0.2u ng=6
xtank4p n1p on4 drain4p vss sg13_lv_nmos w=48u l=0.13u ng=6
xdump4p vdd off4 drain4p vss sg13_lv_nmos w=48u l=0.13u ng=6
xfinger5p drain5p gatep vss vss sg13_lv_nmos w=32u l=0.2u ng=8
xtank5p n1p on5 drain5p vss sg13_lv_nmos w=64u l=0.13u ng=8
xdump5p vdd off5 drain5p vss sg13_lv_nmos w=64u l=0.13u ng=8
xfinger6p drain6p gatep vss vss sg13_lv_nmos w=40u l=0.2u ng=10
xtank6p n1p on6 drain6p vss sg13_lv_nmos w=80u l=0.13u ng=10
xdump6p vdd off6 drain6p vss sg13_lv_nmos w=80u l=0.13u ng=10
xfinger7p drain7p gatep vss vss sg13_lv_nmos w=48u l=0.2u ng=12
xtank7p n1p on7 drain7p vss sg13_lv_nmos w=96u l=0.13u ng=12
xdump7p vdd off7 drain7p vss sg13_lv_nmos w=96u l=0.13u ng=12

* segments, negative side
xfinger0n drain0n gaten vss vss sg13_lv_nmos w=48u l=0.2u ng=12 ; 4u/0.2u unit, the bias replica's size
xtank0n n1n vdd drain0n vss sg13_lv_nmos w=96u l=0.13u ng=12 ; 8u a unit keeps the finger's headroom at ss
xdump0n vdd vss drain0n vss sg13_lv_nmos w=96u l=0.13u ng=12 ; same as the tank cascode
xfinger1n drain1n gaten vss vss sg13_lv_nmos w=12u l=0.2u ng=3
xtank1n n1n on1 drain1n vss sg13_lv_nmos w=24u l=0.13u ng=3
xdump1n vdd off1 drain1n vss sg13_lv_nmos w=24u l=0.13u ng=3
xfinger2n drain2n gaten vss vss sg13_lv_nmos w=16u l=0.2u ng=4
xtank2n n1n on2 drain2n vss sg13_lv_nmos w=32u l=0.13u ng=4
xdump2n vdd off2 drain2n vss sg13_lv_nmos w=32u l=0.13u ng=4
xfinger3n drain3n gaten vss vss sg13_lv_nmos w=20u l=0.2u ng=5
xtank3n n1n on3 drain3n vss sg13_lv_nmos w=40u l=0.13u ng=5
xdump3n vdd off3 drain3n vss sg13_lv_nmos w=40u l=0.13u ng=5
xfinger4n drain4n gaten vss vss sg13_lv_nmos w=24u l=0.2u ng=6
xtank4n n1n on4 drain4n vss sg13_lv_nmos w=48u l=0.13u ng=6
xdump4n vdd off4 drain4n vss sg13_lv_nmos w=48u l=0.13u ng=6
xfinger5n drain5n gaten vss vss sg13_lv_nmos w=32u l=0.2u ng=8
xtank5n n1n on5 drain5n vss sg13_lv_nmos w=64u l=0.13u ng=8
xdump5n vdd off5 drain5n vss sg13_lv_nmos w=64u l=0.13u ng=8
xfinger6n drain6n gaten vss vss sg13_lv_nmos w=40u l=0.2u ng=10
xtank6n n1n on6 drain6n vss sg13_lv_nmos w=80u l=0.13u ng=10
xdump6n vdd off6 drain6n vss sg13_lv_nmos w=80u l=0.13u ng=10
xfinger7n drain7n gaten vss vss sg13_lv_nmos w=48u l=0.2u ng=12
xtank7n n1n on7 drain7n vss sg13_lv_nmos w=96u l=0.13u ng=12
xdump7n vdd off7 drain7n vss sg13_lv_nmos w=96u l=0.13u ng=12

.ends gain_stage
