output_stage differential to common-mode conversion at 2.44 GHz
.include ../cells/output_stage.spice
.option method=gear reltol=1e-4

* core idle budget on vdd2 at tt, in mA (two mains and two auxiliaries)
.csparam core_budget_ma=11.7

vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}

* gate bias replicas, 5.8 mA a main and 52 uA an auxiliary at tt
* The auxiliary replica runs at 0.6 times the auxiliaries' current density,
* because they sit at 0.75 V of drain against its 0.35 V and DIBL raises theirs.
ireplica_main vdd bias_main 0.39m
xreplica_main bias_main bias_main 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
ireplica_aux vdd bias_aux 3.05u
xreplica_aux bias_aux bias_aux 0 0 sg13_lv_nmos w=10u l=0.13u ng=5
vcas2 vcas2 0 1.84

* differential drive, 50 ohm per side on every gate
vdrive_mainp bias_main srcmp dc 0 ac 0.5
vdrive_mainn bias_main srcmn dc 0 ac 0.5 180
vdrive_auxp bias_aux srcap dc 0 ac 0.5
vdrive_auxn bias_aux srcan dc 0 ac 0.5 180
rsrc_mainp srcmp gmp 50
rsrc_mainn srcmn gmn 50
rsrc_auxp srcap gap 50
rsrc_auxn srcan gan 50

* drains loaded by 50 ohm per side
rloadp vdd2 dp 50
rloadn vdd2 dn 50

xdut gmp gmn gap gan dp dn vcas2 0 output_stage

.control
op
let core_ma = -i(vvdd2)*1e3
print core_ma
if (core_ma > 0.5*core_budget_ma) & (core_ma < 1.5*core_budget_ma)
  ac lin 1 2.44e9 2.44e9
  let vdm = v(dp) - v(dn)
  let vcm = (v(dp) + v(dn))/2
  let cm_dm_pct = 100*mag(vcm)/mag(vdm)
  let cm_dm_deg = 180/pi*ph(vcm/vdm)
  let gain_dm_db = db(mag(vdm))
  print cm_dm_pct cm_dm_deg gain_dm_db
else
  echo "core current outside 50 to 150% of its budget, so no figures"
end
.endc
.end
