molpad output core with its gate coupling and balun, driven at the tank nodes from a low-impedance source, written per run by molpad/model_bench.py
.include ${header}
.include ${netlist}
.include ${root}/benches/fixture.spice
.param code=${code}

vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}

* tank nodes from a source in place of the gain stage
vtankp n1p 0 dc ${level_tank} sin(${level_tank} ${tank} 2.44e9 0 0 0)
vtankn n1n 0 dc ${level_tank} sin(${level_tank} ${tank} 2.44e9 0 0 180)

xbias vdd vdd2 0 vbias_gain vcas_gain vbias_main iaux vcas2 constant_gm_bias
xaux vdd 0 iaux dsen vaux aux_bias
xcouple n1p n1n gmp gmn gap gan vbias_main vaux vcas2 0 output_coupling
xout gmp gmn gap gan xdp xdn vcas2 0 output_stage
vdrainp xdp dp 0
vdrainn xdn dn 0
xbalun dp dn outp outn vdd2 0 output_balun
rload outp outn 100

* wire loads as in the top cell
cw_dp dp 0 30f
cw_dn dn 0 30f
cw_gmp gmp 0 50f
cw_gmn gmn 0 50f
cw_gap gap 0 50f
cw_gan gan 0 50f
cw_vbias_main vbias_main 0 30f
cw_iaux iaux 0 20f
cw_vaux vaux 0 20f
cw_vcas2 vcas2 0 30f

.control
set wr_singlescale
save v(gmp) v(gmn) i(vdrainp) i(vdrainn)
tran 2p 10.7n 0 2p
let gate = v(gmp)-v(gmn)
let current = i(vdrainp)-i(vdrainn)
wrdata ${data} gate current
.endc
.end
