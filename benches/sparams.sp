molpad S-parameters, 0.5 to 8 GHz, differential and common-mode 100 ohm ports
.include ../cells/molpad.spice
.include fixture.spice
.param code=7
.option method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}
xdut inp inn outp outn g1 g2 g3 g4 g5 g6 g7 dsen vdd vdd2 0 molpad

* input balun: port 1 differential, port 3 common mode
vport1 a1 0 dc 0 ac 1 portnum 1 z0 100
vport3 c1 0 dc 0 ac 0 portnum 3 z0 25
bin_p x1p 0 v = 0.5*v(a1)+v(c1)
bin_n x1n 0 v = -0.5*v(a1)+v(c1)
vsense1p x1p inp 0
vsense1n x1n inn 0
fin_dp a1 0 vsense1p 0.5
fin_dn a1 0 vsense1n -0.5
fin_cp c1 0 vsense1p 1
fin_cn c1 0 vsense1n 1

* output balun: port 2 differential, port 4 common mode
vport2 a2 0 dc 0 ac 0 portnum 2 z0 100
vport4 c2 0 dc 0 ac 0 portnum 4 z0 25
bout_p x2p 0 v = 0.5*v(a2)+v(c2)
bout_n x2n 0 v = -0.5*v(a2)+v(c2)
vsense2p x2p outp 0
vsense2n x2n outn 0
fout_dp a2 0 vsense2p 0.5
fout_dn a2 0 vsense2n -0.5
fout_cp c2 0 vsense2p 1
fout_cn c2 0 vsense2n 1

.control
op
let idd_ma = -i(vvdd)*1e3
let idd2_ma = -i(vvdd2)*1e3
print idd_ma idd2_ma
if (idd_ma > 0.5*idd_budget_ma) & (idd_ma < 1.5*idd_budget_ma) & (idd2_ma > 0.5*idd2_budget_ma) & (idd2_ma < 1.5*idd2_budget_ma)
  sp lin 376 0.5e9 8e9
  let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(s_1_1*s_2_2 - s_1_2*s_2_1)^2)/(2*mag(s_1_2*s_2_1))
  let kcm = (1 - mag(s_3_3)^2 - mag(s_4_4)^2 + mag(s_3_3*s_4_4 - s_3_4*s_4_3)^2)/(2*mag(s_3_4*s_4_3) + 1e-30)
  let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)
  meas sp gain_db find vdb(s_2_1) at=2.44e9
  meas sp s11_db find vdb(s_1_1) at=2.44e9
  meas sp s22_db find vdb(s_2_2) at=2.44e9
  * differential output impedance seen from the load, at the band edges
  let zout = 100*(1 + s_2_2)/(1 - s_2_2)
  let zout_r = real(zout)
  let zout_x = imag(zout)
  meas sp zout_r_2400_ohm find zout_r at=2.40e9
  meas sp zout_x_2400_ohm find zout_x at=2.40e9
  meas sp zout_r_2480_ohm find zout_r at=2.48e9
  meas sp zout_x_2480_ohm find zout_x at=2.48e9
  let k_min = vecmin(k)
  let k_cm_min = vecmin(kcm)
  let delta_max = vecmax(delta)
  print k_min k_cm_min delta_max
else
  echo "supply currents outside 50 to 150% of their budgets, so no figures"
end
.endc
.end
