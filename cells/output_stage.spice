* output_stage: pseudo-differential DS core with hv cascodes
.subckt output_stage n1p n1n dp dn vbias_main vaux vcas2 vdd2 vss

* main devices, 6 mA idle
* 60 um for gain at the lowest idle DS can linearize
xmainp sp gmp vss vss sg13_lv_nmos w=60u l=0.13u ng=30
xmainn sn gmn vss vss sg13_lv_nmos w=60u l=0.13u ng=30

* auxiliary devices, 52 uA idle
* 100 um keeps them exponential up to the crest at an inversion
* coefficient near 0.1, so their bias-point gm3 stays small
xauxp sp gap vss vss sg13_lv_nmos w=100u l=0.13u ng=50
xauxn sn gan vss vss sg13_lv_nmos w=100u l=0.13u ng=50

* cascodes
* 320 um holds the overdrive near 0.4 V at the 13 mA crest
xcasp dp vcas2 sp vss sg13_hv_nmos w=320u l=0.45u ng=32
xcasn dn vcas2 sn vss sg13_hv_nmos w=320u l=0.45u ng=32

* gate coupling, 1.95 pF each
* Main and auxiliary gates sit about 0.43 V apart, so each has its own capacitor.
xcmainp n1p gmp cap_cmim w=36u l=36u
xcmainn n1n gmn cap_cmim w=36u l=36u
xcauxp n1p gap cap_cmim w=36u l=36u
xcauxn n1n gan cap_cmim w=36u l=36u

* gate feeds, 10 kohm
xrmainp vbias_main gmp vss rppd w=1u l=40u
xrmainn vbias_main gmn vss rppd w=1u l=40u
xrauxp vaux gap vss rppd w=1u l=40u
xrauxn vaux gan vss rppd w=1u l=40u

* bias decoupling, 5 pF each
xdmain vbias_main vss cap_cmim w=58u l=58u
xdaux vaux vss cap_cmim w=58u l=58u
xdcas1 vcas2 vss cap_cmim w=58u l=58u
xdcas2 vcas2 vss cap_cmim w=58u l=58u

* wire load estimates, 50 fF on gates, 100 fF on drains and cascode sources
cw_gmp gmp vss 50f
cw_gmn gmn vss 50f
cw_gap gap vss 50f
cw_gan gan vss 50f
cw_sp sp vss 100f
cw_sn sn vss 100f
cw_dp dp vss 100f
cw_dn dn vss 100f
.ends output_stage
