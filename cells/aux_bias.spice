* aux_bias: subthreshold replica that sets the auxiliary gates
.subckt aux_bias vdd vss iaux dsen vaux

* dsen inverter
xinvp dsenb dsen vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn dsenb dsen vss vss sg13_lv_nmos w=0.5u l=0.13u

* replica of the auxiliary devices
* With dsen low the series switch opens, so the iaux mirror saturates at vdd and
* draws nothing, and the clamp grounds the replica and with it vaux.
xswitch iaux dsen rep vss sg13_lv_nmos w=2u l=0.13u
* 32 um at 10 uA gives 52 uA in each 100 um auxiliary (inversion coefficient
* about 0.1), because the auxiliaries sit at 0.75 V drain against 0.37 V here
* and DIBL raises their density about 1.7 times
xreplica rep rep vss vss sg13_lv_nmos w=32u l=0.13u ng=16
xclamp rep dsenb vss vss sg13_lv_nmos w=1u l=0.13u

* feed and decoupling, 10 kohm and 2.4 pF
xrfeed rep vaux vss rppd w=1u l=40u
xdecouple vaux vss cap_cmim w=40u l=40u
.ends aux_bias
