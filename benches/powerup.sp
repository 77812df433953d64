molpad power-up: supplies ramp from zero in both orders, then a 2.44 GHz tone; a 10 ms vdd ramp; and a start from the zero-current state
.include ../cells/molpad.spice
.include fixture.spice
.param code=7
.option method=gear reltol=1e-4

* Ramp timing. Each run sets the starts and rise times of both supplies; the tone
* begins 15 us after the later ramp ends, and the bias is judged up to then.
.param tvdd=0.1u rvdd=1u tvdd2=1.6u rvdd2=1u
.param tquiet=15u
.param tramp={max(tvdd+rvdd, tvdd2+rvdd2)}
.param ttone={tramp+tquiet}
.param emf=20m
.csparam ramp_end={tramp}
.csparam tone_start={ttone}
.csparam emf_volts={emf}

* Zero-current state. With hold=1 both supplies stand at their values from t=0
* and the bias core's gate lines start at the state in which no device of the
* beta multiplier conducts, so only the start-up branch can bring it up. With
* hold=0 the lines start at zero like every other node of a uic run.
.param hold=0
.param thold=20u
.csparam hold_end={thold}
.ic v(xdut.xbias.core_p)={hold*vdd} v(xdut.xbias.core_n)=0 v(xdut.xbias.ref_p)={hold*vdd}

vvdd vdd 0 pwl(0 {hold*vdd} {tvdd} {hold*vdd} {tvdd+rvdd} {vdd})
vvdd2 vdd2 0 pwl(0 {hold*vdd2} {tvdd2} {hold*vdd2} {tvdd2+rvdd2} {vdd2})
vsrcp srcp 0 dc 0 sin(0 {emf/2} 2.44e9 {ttone} 0 0)
vsrcn srcn 0 dc 0 sin(0 {emf/2} 2.44e9 {ttone} 0 180)
rsrcp srcp inp 50
rsrcn srcn inn 50
rload outp outn 100
xdut inp inn outp outn g1 g2 g3 g4 g5 g6 g7 dsen vdd vdd2 0 molpad

.control
set wr_singlescale
save v(outp) v(outn) i(vvdd) i(vvdd2)
let stop = tone_start + 12n
echo "$&ramp_end $&tone_start $&emf_volts $&hold_end" > powerup_times.txt
* vdd first, then vdd2 first
alterparam tvdd=0.1u
alterparam tvdd2=1.6u
reset
tran 10n $&stop uic
let vout = v(outp)-v(outn)
let idd = -i(vvdd)
let idd2 = -i(vvdd2)
wrdata powerup_vdd_first.txt vout idd idd2
alterparam tvdd=1.6u
alterparam tvdd2=0.1u
reset
tran 10n $&stop uic
let vout = v(outp)-v(outn)
let idd = -i(vvdd)
let idd2 = -i(vvdd2)
wrdata powerup_vdd2_first.txt vout idd idd2
* vdd2 up first, then vdd over 10 ms, with no tone
alterparam tvdd=2u
alterparam rvdd=10m
alterparam tvdd2=0.1u
alterparam tquiet=1m
alterparam emf=0
reset
tran 10u 11m uic
let vout = v(outp)-v(outn)
let idd = -i(vvdd)
let idd2 = -i(vvdd2)
wrdata powerup_slow.txt vout idd idd2
* supplies standing from t=0, bias core held at zero current, no tone
alterparam hold=1
reset
tran 10n $&hold_end uic
let vout = v(outp)-v(outn)
let idd = -i(vvdd)
let idd2 = -i(vvdd2)
wrdata powerup_held.txt vout idd idd2
.endc
.end
