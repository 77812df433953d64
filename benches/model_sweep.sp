molpad DC sweeps of the gain stage and one side of the output core at the corner's bias, drains on their load lines, written per run by molpad/model_bench.py
.include ${header}
.include ${netlist}
.include ${root}/benches/fixture.spice
.param code=${code} main_share=1 aux_share=${aux_ratio}

vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}

* cascode rail from its own bias cell, which sets it as in the whole circuit
xbias vdd vdd2 0 spare_gain vcas_gain spare_main iaux spare_cascode constant_gm_bias
xaux vdd 0 iaux dsen spare_aux aux_bias

* gain stage, both sides from its bias pin, tank nodes on the load line
vswing swing 0 0
vbias_gain bias_gain 0 ${bias_gain}
eswing_gain vbias_gain bias_gain swing 0 1
vlevel_tank level_tank 0 ${level_tank}
eline_tank line_tank level_tank swing 0 -${tank_ratio}
vtankp n1p line_tank 0
vtankn n1n line_tank 0
rinp inp 0 50
rinn inn 0 50
xgain inp inn n1p n1n g1 g2 g3 g4 g5 g6 g7 vbias_gain vcas_gain vdd 0 gain_stage

* output core, p side swept with its drain on the load line, n side and cascode gate held
vbias_main bias_main 0 ${bias_main}
vbias_aux bias_aux 0 ${bias_aux}
eswing_main gmp bias_main swing 0 {main_share}
eswing_aux gap bias_aux swing 0 {aux_share}
vgmn gmn 0 ${bias_main}
vgan gan 0 ${bias_aux}
vcas vcas2 0 ${bias_cascode}
vlevel_drain level_drain 0 ${level_drain}
eline_drain line_drain level_drain swing 0 -${drain_ratio}
vdp dp line_drain 0
vdn dn 0 ${level_drain}
xout gmp gmn gap gan dp dn vcas2 0 output_stage

.control
set wr_singlescale
dc vswing -${gain_reach} ${gain_reach} ${gain_step}
let gain_current = -i(vtankp)
wrdata gain_stage.txt gain_current
reset
dc vswing -${core_reach} ${core_reach} ${core_step}
let core_current = -i(vdp)
wrdata core_sum.txt core_current
alterparam aux_share = 0
reset
dc vswing -${core_reach} ${core_reach} ${core_step}
let core_current = -i(vdp)
wrdata core_main.txt core_current
alterparam main_share = 0
alterparam aux_share = ${aux_ratio}
reset
dc vswing -${core_reach} ${core_reach} ${core_step}
let core_current = -i(vdp)
wrdata core_aux.txt core_current
.endc
.end
