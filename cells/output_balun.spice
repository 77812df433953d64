* output_balun: lumped transformer, Q 10 windings, outside the drawn core
.subckt output_balun dp dn outp outn vdd2 vss
.param freq=2.44e9
* 4.8 nH and 3.8 nH hold the drain swing near 0.5 V at 3 dBm with the back termination in place
.param lpri=4.8e-9 lsec=3.8e-9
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

* primary tuning, 0.85 pF
* Centred between the cap corners with the extracted core's drains, so S22 keeps
* about the same room under -10 dB at ss_hot (cap high) and at ff (cap low).
xctune dp dn cap_cmim w=23.8u l=23.8u

* back termination, about 330 ohm
* The cascode drains are nearly ideal current sources, so without this part the
* load looks back into about 300 ohm (S22 near -4 dB). It costs about 2 dB of gain
* and holds the output within -10 dB at the corners.
xrback outp outn vss rppd w=10u l=12.5u
.ends output_balun
