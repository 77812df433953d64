* output_balun: lumped transformer, Q 10 windings, outside the drawn core
.subckt output_balun dp dn outp outn vdd2 vss
.param freq=2.44e9
.param lpri=6.1e-9 lsec=5.1e-9
.param kpair=0.8
* Each winding is two halves coupled by khalf, so the whole winding keeps its
* inductance and the pair keeps kpair: lhalf = l/(2(1+khalf)), kcross = kpair(1+khalf)/2.
.param khalf=0.5
.param kcross={kpair*(1+khalf)/2}
.param rpri={2*3.14159265*freq*lpri/20} rsec={2*3.14159265*freq*lsec/20}

* primary, centre tap on vdd2
lp1 dp p1 {lpri/(2*(1+khalf))}
rp1 p1 tap {rpri}
lp2 tap p2 {lpri/(2*(1+khalf))}
rp2 p2 dn {rpri}

* centre-tap damping, 18 ohm
* The common-gate cascodes, their drain-to-source capacitance and the small
* common-mode inductance of the primary make a Colpitts loop near 10 GHz. This
* resistor carries no differential current. It also lowers the drains by about
* 0.2 V, which keeps the hv drain peak under 3.3 V up to 6 dBm at ff_wcs.
xrtap tap vdd2 vss rsil w=20u l=48u

* secondary, centre tap on vss for a DC path
ls1 outp s1 {lsec/(2*(1+khalf))}
rs1 s1 vss {rsec}
ls2 vss s2 {lsec/(2*(1+khalf))}
rs2 s2 outn {rsec}

kpp lp1 lp2 {khalf}
kss ls1 ls2 {khalf}
k11 lp1 ls1 {kcross}
k12 lp1 ls2 {kcross}
k21 lp2 ls1 {kcross}
k22 lp2 ls2 {kcross}

* primary tuning, 0.62 pF
xctune dp dn cap_cmim w=20.3u l=20.3u
.ends output_balun
