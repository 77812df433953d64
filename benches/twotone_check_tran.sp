molpad two equal tones from the operating point, output alone saved, written per run by molpad/twotone_check.py
.include ${header}
.include ${netlist}
.include ${root}/cells/molpad.spice
.include ${root}/benches/fixture.spice
.param code=${code} dsen=1 emf=${emf}

vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}

* source, two series generators a side
vlowp srcp midp dc 0 sin(0 {emf/2} ${low} 0 0 0)
vhighp midp 0 dc 0 sin(0 {emf/2} ${high} 0 0 0)
vlown srcn midn dc 0 sin(0 {emf/2} ${low} 0 0 180)
vhighn midn 0 dc 0 sin(0 {emf/2} ${high} 0 0 180)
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
save v(outp) v(outn)
tran 2p ${stop} 0 2p
let vout = v(outp)-v(outn)
wrdata ${data} vout
.endc
.end
