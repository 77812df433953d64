molpad operating point and 2.44 GHz AC run for the describing-function model, written per run by molpad/model_bench.py
.include ${header}
.include ${netlist}
.include ${root}/cells/molpad.spice
.include ${root}/benches/fixture.spice
.param code=${code}

vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac 0.5 180
rsrcp srcp inp 50
rsrcn srcn inn 50
rload outp outn 100
xdut inp inn outp outn g1 g2 g3 g4 g5 g6 g7 dsen vdd vdd2 0 molpad

.control
op
let idd_ma = -i(vvdd)*1e3
let idd2_ma = -i(vvdd2)*1e3
print idd_ma idd2_ma
let bias_gain = v(xdut.vbias_gain)
let bias_main = v(xdut.vbias_main)
let bias_aux = v(xdut.vaux)
let bias_cascode = v(xdut.vcas2)
let level_tank = v(xdut.n1p)
let level_drain = v(xdut.dp)
print bias_gain bias_main bias_aux bias_cascode level_tank level_drain

* gain at every code, then the couplings at the code of the row
foreach step 0 1 2 3 4 5 6 7
  alterparam code = $$step
  reset
  ac lin 1 2.44e9 2.44e9
  let gain = db(2*(v(outp)-v(outn)))
  print gain
end
alterparam code = ${code}
reset
ac lin 1 2.44e9 2.44e9
let gate = mag(v(xdut.xgain.gatep))
let tank = mag(v(xdut.n1p))
let main = mag(v(xdut.gmp))
let aux = mag(v(xdut.gap))
let drain = mag(v(xdut.dp))
let load = mag(v(outp)-v(outn))
print gate tank main aux drain load
.endc
.end
