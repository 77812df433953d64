molpad whole circuit at one 2.44 GHz tone, gain-stage gates and tank saved, written per run by molpad/model_bench.py
.include ${header}
.include ${netlist}
.include ${root}/cells/molpad.spice
.include ${root}/benches/fixture.spice
.param code=${code} emf=${emf}

vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}
vsrcp srcp 0 dc 0 sin(0 {emf/2} 2.44e9 0 0 0)
vsrcn srcn 0 dc 0 sin(0 {emf/2} 2.44e9 0 0 180)
rsrcp srcp inp 50
rsrcn srcn inn 50
rload outp outn 100
xdut inp inn outp outn g1 g2 g3 g4 g5 g6 g7 dsen vdd vdd2 0 molpad

.control
set wr_singlescale
save v(xdut.xgain.gatep) v(xdut.xgain.gaten) v(xdut.n1p) v(xdut.n1n)
tran 2p 10.7n 0 2p
let gate = v(xdut.xgain.gatep)-v(xdut.xgain.gaten)
let tank = v(xdut.n1p)-v(xdut.n1n)
wrdata ${data} gate tank
.endc
.end
