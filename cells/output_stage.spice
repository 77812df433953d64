* output_stage: pseudo-differential DS core with hv cascodes, the drawn block
.subckt output_stage gmp gmn gap gan dp dn vcas2 vss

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

* antenna diodes on the gate lines
* Each gate line ends on a coupling capacitor plate outside the core, about
* 180 times its gate area, so a kit diode of the default size protects it.
* The gates go below ground at power-up and with DS off, where the dantenna
* model stalls ngspice, so each diode is a dpantenna in a well on vcas2.
xantenna_gmp gmp vcas2 dpantenna w=0.78u l=0.78u
xantenna_gmn gmn vcas2 dpantenna w=0.78u l=0.78u
xantenna_gap gap vcas2 dpantenna w=0.78u l=0.78u
xantenna_gan gan vcas2 dpantenna w=0.78u l=0.78u
.ends output_stage
