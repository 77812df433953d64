# Mismatch run of the gain steps and the balance

Written by make mc at commit 956956b with these commands:

    signoff sim signoff/molpad.toml steps --corner tt --samples 30
    signoff sim signoff/molpad.toml steps --corner tt --samples 0 --schematic

Drawn core where there is one, with 30 mismatch samples:

```
steps tt: idd_ma=18.802, idd2_ma=11.683, gain0_db=6.2341, gain7_db=19.719, balance_db=0.0031868, balance_deg=-0.074701, step1_db=1.9099, step2_db=2.0159, step3_db=1.9838, step4_db=1.8807, step5_db=1.9732, step6_db=1.9222, step7_db=1.7991, step_db=1.7991..2.0159
steps tt mismatch: idd_ma=15.061..21.398(sigma 1.53), idd2_ma=10.187..13.062(sigma 0.579), gain0_db=5.0709..7.1716(sigma 0.528), gain7_db=18.635..20.686(sigma 0.522), balance_db=-0.024794..0.036377(sigma 0.0149), balance_deg=-0.27853..0.12353(sigma 0.0977), step1_db=1.881..1.9497(sigma 0.0176), step2_db=1.9804..2.0453(sigma 0.0175), step3_db=1.9633..2.0031(sigma 0.0115), step4_db=1.8609..1.9037(sigma 0.01), step5_db=1.9503..2.0042(sigma 0.0122), step6_db=1.9067..1.939(sigma 0.00836), step7_db=1.7856..1.8146(sigma 0.00671), step_db=1.7856..2.0453(sigma 0.0682)
row step, met on the schematic: 1.7991 dB (at least 1.6, at most 2.4) at tt; 7 values from 1.7991 to 2.0159
row step1_sigma, met on the schematic: 0.01764167 dB (at most 0.1) at tt, sigma of 30 samples
row step2_sigma, met on the schematic: 0.01750026 dB (at most 0.1) at tt, sigma of 30 samples
row step3_sigma, met on the schematic: 0.01154865 dB (at most 0.1) at tt, sigma of 30 samples
row step4_sigma, met on the schematic: 0.00999602 dB (at most 0.1) at tt, sigma of 30 samples
row step5_sigma, met on the schematic: 0.01219541 dB (at most 0.1) at tt, sigma of 30 samples
row step6_sigma, met on the schematic: 0.008358573 dB (at most 0.1) at tt, sigma of 30 samples
row step7_sigma, met on the schematic: 0.00671347 dB (at most 0.1) at tt, sigma of 30 samples
Not a sign-off. Schematic of constant_gm_bias, aux_bias, gain_stage, stage_tank, output_coupling and 1 more; runs in build/mc/spec
```

Schematic, no mismatch:

```
steps tt: idd_ma=18.802, idd2_ma=11.683, gain0_db=6.8231, gain7_db=20.469, balance_db=2.0829e-13, balance_deg=6.2489e-13, step1_db=1.9211, step2_db=2.0307, step3_db=2.0016, step4_db=1.9018, step5_db=2.0004, step6_db=1.9547, step7_db=1.836, step_db=1.836..2.0307
row step, met on the schematic: 1.836 dB (at least 1.6, at most 2.4) at tt; 7 values from 1.836 to 2.0307
Not a sign-off. Schematic of constant_gm_bias, aux_bias, gain_stage, stage_tank, output_coupling and 2 more; runs in build/mc_schematic/spec
```
