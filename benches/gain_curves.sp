molpad gain from 1.5 to 3.5 GHz at codes 0 to 7, one data file a code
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
  set wr_singlescale
  foreach code 0 1 2 3 4 5 6 7
    alterparam code = $code
    reset
    ac lin 201 1.5e9 3.5e9
    * the source EMF is 1 V differential, so twice the load voltage is S21
    let gain_db = db(2*(v(outp)-v(outn)))
    wrdata gain_code_$code gain_db
    meas ac gain_db_code$code find gain_db at=2.44e9
  end
else
  echo "supply currents outside 50 to 150% of their budgets, so no figures"
end
.endc
.end
