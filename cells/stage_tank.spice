* stage_tank: lumped Q 10 tank of the gain stage, outside the drawn core
.subckt stage_tank n1p n1n vdd vss
.param freq=2.44e9
.param ltank=2e-9
.param rloss={2*3.14159265*freq*ltank/10}

* positive side
lp vdd coilp {ltank}
rp coilp n1p {rloss}
xrloadp n1p vdd vss rppd w=10u l=6.3u ; 170 ohm, loaded Q 3.5 with the output stage's gate feeds
xctunep n1p vdd cap_cmim w=30.8u l=30.8u ; 1.42 pF, centred at tt with the hv cascode drains and the load

* negative side
ln vdd coiln {ltank}
rn coiln n1n {rloss}
xrloadn n1n vdd vss rppd w=10u l=6.3u
xctunen n1n vdd cap_cmim w=30.8u l=30.8u

.ends stage_tank
