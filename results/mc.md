# Mismatch run of the gain steps and the balance

Written by make mc at commit baf8f1d with these commands:

    signoff sim signoff/molpad.toml steps --corner tt --samples 30
    signoff sim signoff/molpad.toml steps --corner tt --samples 0 --schematic

Drawn core where there is one, with 30 mismatch samples:

```
steps tt: idd_ma=19.017, idd2_ma=11.755, gain0_db=5.4225, gain7_db=19.302, balance_db=-0.00022191, balance_deg=0.033042, step1_db=1.9341, step2_db=2.0461, step3_db=2.0237, step4_db=1.927, step5_db=2.0374, step6_db=2.0061, step7_db=1.9055, step_db=1.9055..2.0461
steps tt mismatch: idd_ma=15.078..21.627(sigma 1.62), idd2_ma=10.86..12.57(sigma 0.459), gain0_db=4.0126..6.0813(sigma 0.539), gain7_db=17.983..19.946(sigma 0.517), balance_db=-0.048269..0.058013(sigma 0.024), balance_deg=-0.20975..0.32147(sigma 0.123), step1_db=1.8994..1.9739(sigma 0.0151), step2_db=2.0241..2.0744(sigma 0.0112), step3_db=1.9999..2.0476(sigma 0.0116), step4_db=1.9014..1.9463(sigma 0.0117), step5_db=2.0158..2.0518(sigma 0.00837), step6_db=1.9881..2.0195(sigma 0.00758), step7_db=1.8922..1.9244(sigma 0.00759), step_db=1.8922..2.0744(sigma 0.0556)
row step, met on the schematic: 1.9055 dB (at least 1.6, at most 2.4) at tt; 7 values from 1.9055 to 2.0461
row step1_sigma, met on the schematic: 0.0150518 dB (at most 0.1) at tt, sigma of 30 samples
row step2_sigma, met on the schematic: 0.01119875 dB (at most 0.1) at tt, sigma of 30 samples
row step3_sigma, met on the schematic: 0.01162471 dB (at most 0.1) at tt, sigma of 30 samples
row step4_sigma, met on the schematic: 0.01167847 dB (at most 0.1) at tt, sigma of 30 samples
row step5_sigma, met on the schematic: 0.00836873 dB (at most 0.1) at tt, sigma of 30 samples
row step6_sigma, met on the schematic: 0.007575718 dB (at most 0.1) at tt, sigma of 30 samples
row step7_sigma, met on the schematic: 0.007586055 dB (at most 0.1) at tt, sigma of 30 samples
Not a sign-off. Schematic of constant_gm_bias, aux_bias, gain_stage, stage_tank, output_coupling and 1 more; runs in build/mc/spec
```

Schematic, no mismatch:

```
steps tt: idd_ma=19.017, idd2_ma=11.755, gain0_db=5.9879, gain7_db=19.937, balance_db=-2.2334e-12, balance_deg=-2.1288e-12, step1_db=1.9381, step2_db=2.0515, step3_db=2.0305, step4_db=1.9353, step5_db=2.0488, step6_db=2.0209, step7_db=1.924, step_db=1.924..2.0515
row step, met on the schematic: 1.924 dB (at least 1.6, at most 2.4) at tt; 7 values from 1.924 to 2.0515
Not a sign-off. Schematic of constant_gm_bias, aux_bias, gain_stage, stage_tank, output_coupling and 2 more; runs in build/mc_schematic/spec
```
