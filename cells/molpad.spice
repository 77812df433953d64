* molpad: 2.44 GHz power-amplifier driver, top level
.subckt molpad inp inn outp outn g1 g2 g3 g4 g5 g6 g7 dsen vdd vdd2 vss
xbias vdd vdd2 vss vbias_gain vcas_gain vbias_main iaux vcas2 constant_gm_bias
xaux vdd vss iaux dsen vaux aux_bias
xgain inp inn n1p n1n g1 g2 g3 g4 g5 g6 g7 vbias_gain vcas_gain vdd vss gain_stage
xtank n1p n1n vdd vss stage_tank
xcouple n1p n1n gmp gmn gap gan vbias_main vaux vcas2 vss output_coupling
xout gmp gmn gap gan dp dn vcas2 vss output_stage
xbalun dp dn outp outn vdd2 vss output_balun

* wire loads between blocks
* Routes of about 100 um at 0.1 fF/um to 0.2 fF/um with fringe; the stage nets run
* 200 um from the gain stage over the tank to the output core.
cw_n1p n1p vss 50f
cw_n1n n1n vss 50f
cw_dp dp vss 30f
cw_dn dn vss 30f
cw_gmp gmp vss 50f
cw_gmn gmn vss 50f
cw_gap gap vss 50f
cw_gan gan vss 50f
cw_vbias_gain vbias_gain vss 30f
cw_vcas_gain vcas_gain vss 30f
cw_vbias_main vbias_main vss 30f
cw_iaux iaux vss 20f
cw_vaux vaux vss 20f
cw_vcas2 vcas2 vss 30f
.ends molpad
