molpad gain steps at 2.44 GHz, codes 0 to 7
.include ../cells/molpad.spice
.include fixture.spice
.param code=0
.option method=gear reltol=1e-4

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
if (idd_ma > 0.5*idd_budget_ma) & (idd_ma < 1.5*idd_budget_ma) & (idd2_ma > 0.5*idd2_budget_ma) & (idd2_ma < 1.5*idd2_budget_ma)
  foreach code 0 1 2 3 4 5 6 7
    alterparam code = $code
    reset
    ac lin 1 2.44e9 2.44e9
    let gain = db(2*(v(outp)-v(outn)))
    set gain$code = "$&gain"
  end
  let bal = v(xdut.dp)/v(xdut.dn)
  let balance_db = db(bal)
  let balance_deg = ph(-1*bal)*180/pi
  let step1_db = $gain1 - $gain0
  let step2_db = $gain2 - $gain1
  let step3_db = $gain3 - $gain2
  let step4_db = $gain4 - $gain3
  let step5_db = $gain5 - $gain4
  let step6_db = $gain6 - $gain5
  let step7_db = $gain7 - $gain6
  let gain0_db = $gain0
  let gain7_db = $gain7
  print gain0_db gain7_db balance_db balance_deg
  print step1_db step2_db step3_db step4_db step5_db step6_db step7_db
  foreach step $&step1_db $&step2_db $&step3_db $&step4_db $&step5_db $&step6_db $&step7_db
    echo "step_db = $step"
  end
else
  echo "supply currents outside 50 to 150% of their budgets, so no figures"
end
.endc
.end
