molpad common-mode kick with bond-wired supplies and on-chip decoupling, written per run by molpad/cm_loop.py
.include ${header}
.include ${netlist}
.include ${root}/benches/fixture.spice
.param code=${code} dsen=1 emf=${emf} kick=${kick} bump=${bump} tkick=${tkick}

* the top cell's contents, with its ground on node 0
${top}

* supplies through a bond wire each, 1 nH and 0.3 ohm; vdd2 can take a 100 ps bump at the board
vvdd vdd_board 0 {vdd}
vvdd2 vdd2_board 0 pwl(0 {vdd2} {tkick} {vdd2} {tkick+20p} {vdd2+bump} {tkick+120p} {vdd2+bump} {tkick+140p} {vdd2})
rbond_vdd vdd_board vdd_wire 0.3
lbond_vdd vdd_wire vdd 1n
rbond_vdd2 vdd2_board vdd2_wire 0.3
lbond_vdd2 vdd2_wire vdd2 1n

* decoupling next to the macro, 20 pF a supply
xdecap_vdd1 vdd 0 cap_cmim w=58u l=58u
xdecap_vdd2 vdd 0 cap_cmim w=58u l=58u
xdecap_vdd3 vdd 0 cap_cmim w=58u l=58u
xdecap_vdd4 vdd 0 cap_cmim w=58u l=58u
xdecap_vdd2_1 vdd2 0 cap_cmim w=58u l=58u
xdecap_vdd2_2 vdd2 0 cap_cmim w=58u l=58u
xdecap_vdd2_3 vdd2 0 cap_cmim w=58u l=58u
xdecap_vdd2_4 vdd2 0 cap_cmim w=58u l=58u

* drive and load
vsrcp srcp 0 dc 0 sin(0 {emf/2} 2.44e9 0 0 0)
vsrcn srcn 0 dc 0 sin(0 {emf/2} 2.44e9 0 0 180)
rsrcp srcp inp 50
rsrcn srcn inn 50
rload outp outn 100

* common-mode kick, 50 ps of current into both drains
ikickp 0 dp pulse(0 {kick} {tkick} 5p 5p 50p 1)
ikickn 0 dn pulse(0 {kick} {tkick} 5p 5p 50p 1)

.control
op
let idd_ma = -i(vvdd)*1e3
let idd2_ma = -i(vvdd2)*1e3
print idd_ma idd2_ma
set wr_singlescale
save v(outp) v(outn) v(dp) v(dn) v(vdd) v(vdd2)
tran 1p ${stop} 0 1p
let vout = v(outp)-v(outn)
let vcm = (v(dp)+v(dn))/2
wrdata ${data} vout vcm v(vdd) v(vdd2)
.endc
.end
