molpad single 2.44 GHz tone with the output core's pins and devices probed, written per run by molpad/core_currents.py
.include ${header}
.include ${netlist}
.include ${root}/cells/molpad.spice
.include ${root}/benches/fixture.spice
.param code=${code} dsen=1 emf=${emf}

vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}
vsrcp srcp 0 dc 0 sin(0 {emf/2} 2.44e9 0 0 0)
vsrcn srcn 0 dc 0 sin(0 {emf/2} 2.44e9 0 0 180)
rsrcp srcp inp 50
rsrcn srcn inn 50
rload outp outn 100
xdut inp inn outp outn g1 g2 g3 g4 g5 g6 g7 dsen vdd vdd2 0 molpad

.control
op
let idd_ma = -i(vvdd)*1e3
let idd2_ma = -i(vvdd2)*1e3
print idd_ma idd2_ma
set wr_singlescale
save v(outp) v(outn) i(vvdd) i(vvdd2) v(xdut.dp) v(xdut.dn) v(xdut.n1p) v(xdut.n1n) v(xdut.xout.sp) v(xdut.xout.sn) v(xdut.vcas2) ${currents}
tran 2p 16n 0 2p
let vout = v(outp)-v(outn)
let idd = -i(vvdd)
let idd2 = -i(vvdd2)
wrdata ${data} vout idd idd2 v(xdut.dp) v(xdut.dn) v(xdut.n1p) v(xdut.n1n) v(xdut.xout.sp) v(xdut.xout.sn) v(xdut.vcas2) ${currents}
.endc
.end
