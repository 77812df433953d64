* output_coupling: gate coupling, gate feeds and bias decoupling of the output core
.subckt output_coupling n1p n1n gmp gmn gap gan vbias_main vaux vcas2 vss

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
.ends output_coupling
