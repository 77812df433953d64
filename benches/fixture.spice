* Gain code and DS pins, each driven through 1 kohm as from a CMOS output.
* dsen defaults to high; a deck sets .param dsen=0 for the auxiliaries grounded.
.param dsen=1
vpin1 pin1 0 {code >= 1 ? vdd : 0}
vpin2 pin2 0 {code >= 2 ? vdd : 0}
vpin3 pin3 0 {code >= 3 ? vdd : 0}
vpin4 pin4 0 {code >= 4 ? vdd : 0}
vpin5 pin5 0 {code >= 5 ? vdd : 0}
vpin6 pin6 0 {code >= 6 ? vdd : 0}
vpin7 pin7 0 {code >= 7 ? vdd : 0}
vpinds pinds 0 {dsen * vdd}
rpin1 pin1 g1 1k
rpin2 pin2 g2 1k
rpin3 pin3 g3 1k
rpin4 pin4 g4 1k
rpin5 pin5 g5 1k
rpin6 pin6 g6 1k
rpin7 pin7 g7 1k
rpinds pinds dsen 1k

* Supply budgets at idle for the operating-point check, in mA
* The vdd budget sits above the 18.8 mA drawn at tt because the constant-gm
* gain-stage current runs from 0.60 (ss) to 1.57 (ff_hot_high) times that.
.csparam idd_budget_ma=20.0
.csparam idd2_budget_ma=12.1
