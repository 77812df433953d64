# Mismatch run of the gain steps and the balance

Written by make mc at commit bc2cbb5 with these commands:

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

## Model and compression at ss and ss_hot

The describing-function model (oip3_dbm) and compress (comp_db, ds_gain_db) ran at ss and ss_hot with 30 fixed-seed mismatch samples each, and once with no mismatch for the nominal figure, in one run of signoff sim. iaux is the difference of two mirrored currents, so mismatch of either mirror moves the auxiliary gate, and these samples show how far that moves OIP3 and the compression. Written by make mc at commit bc2cbb5 with this command:

```
signoff sim signoff/molpad.toml model compress --corner ss,ss_hot --at code=7 --samples 30 -j 6 --out build/mc_ds
```

| Figure | Corner | Nominal | Mean | Sigma | Least | Largest | Samples with a figure |
|---|---|---|---|---|---|---|---|
| OIP3, model (dBm) | ss | 16.799 | 17.965 | 1.764 | 15.658 | 22.118 | 29 of 30 |
| OIP3, model (dBm) | ss_hot | 15.205 | 15.434 | 0.574 | 14.691 | 16.991 | 30 of 30 |
| Compression at 3 dBm (dB) | ss | 0.001 | 0.030 | 0.033 | 0.001 | 0.132 | 29 of 30 |
| Compression at 3 dBm (dB) | ss_hot | 0.162 | 0.170 | 0.018 | 0.138 | 0.204 | 30 of 30 |
| DS benefit (dB) | ss | 0.483 | 0.452 | 0.040 | 0.313 | 0.495 | 29 of 30 |
| DS benefit (dB) | ss_hot | 0.789 | 0.780 | 0.039 | 0.671 | 0.853 | 30 of 30 |

The sigma is that of the samples (n - 1) and leaves out any sample that failed.

Every deck that ngspice reads draws its mismatch from the seed device by device, in the order of its instances. compress and the model's operating-point and AC run place the whole circuit alone, so at one seed they draw the same chip, and a compress sample is one chip through all its transients. The supply current of the model's AC run and of compress's first transient agree at 60 of the 60 samples where both ran. The model's DC sweeps and its block run place cells on their own, so they draw other values from the same statistics. The bias levels that the sweeps hold, the auxiliary gate among them, come from the AC run and so from the sample's own chip.

| Sample | OIP3, model (dBm), ss | OIP3, model (dBm), ss_hot | Compression at 3 dBm (dB), ss | Compression at 3 dBm (dB), ss_hot | DS benefit (dB), ss | DS benefit (dB), ss_hot |
|---|---|---|---|---|---|---|
| 1 | 16.811 | 15.231 | 0.018 | 0.156 | 0.444 | 0.758 |
| 2 | 15.764 | 14.727 | 0.041 | 0.142 | 0.437 | 0.803 |
| 3 | 17.715 | 15.764 | 0.018 | 0.196 | 0.459 | 0.754 |
| 4 | 22.118 | 16.584 | 0.092 | 0.196 | 0.376 | 0.723 |
| 5 | 21.700 | 16.292 | 0.083 | 0.183 | 0.404 | 0.762 |
| 6 | failed | 16.037 | failed | 0.190 | failed | 0.774 |
| 7 | 16.415 | 15.144 | 0.014 | 0.163 | 0.470 | 0.797 |
| 8 | 17.568 | 14.769 | 0.001 | 0.138 | 0.491 | 0.824 |
| 9 | 17.536 | 14.993 | 0.001 | 0.155 | 0.476 | 0.788 |
| 10 | 19.787 | 15.953 | 0.051 | 0.185 | 0.428 | 0.754 |
| 11 | 17.764 | 15.210 | 0.013 | 0.164 | 0.476 | 0.790 |
| 12 | 16.307 | 14.924 | 0.016 | 0.168 | 0.489 | 0.836 |
| 13 | 17.964 | 14.957 | 0.020 | 0.156 | 0.495 | 0.853 |
| 14 | 17.566 | 15.703 | 0.010 | 0.185 | 0.459 | 0.747 |
| 15 | 20.448 | 16.397 | 0.064 | 0.201 | 0.404 | 0.721 |
| 16 | 18.251 | 15.306 | 0.011 | 0.153 | 0.467 | 0.789 |
| 17 | 17.317 | 14.987 | 0.009 | 0.169 | 0.493 | 0.823 |
| 18 | 16.319 | 15.070 | 0.022 | 0.156 | 0.477 | 0.829 |
| 19 | 16.251 | 15.149 | 0.007 | 0.182 | 0.472 | 0.774 |
| 20 | 17.069 | 15.361 | 0.005 | 0.168 | 0.482 | 0.788 |
| 21 | 17.856 | 15.402 | 0.008 | 0.164 | 0.472 | 0.784 |
| 22 | 15.658 | 14.691 | 0.040 | 0.153 | 0.447 | 0.811 |
| 23 | 21.321 | 15.683 | 0.095 | 0.196 | 0.414 | 0.803 |
| 24 | 19.412 | 15.466 | 0.052 | 0.186 | 0.455 | 0.796 |
| 25 | 16.715 | 15.100 | 0.011 | 0.158 | 0.449 | 0.740 |
| 26 | 16.759 | 15.067 | 0.017 | 0.155 | 0.454 | 0.781 |
| 27 | 18.547 | 15.574 | 0.024 | 0.171 | 0.454 | 0.772 |
| 28 | 19.935 | 16.991 | 0.132 | 0.204 | 0.313 | 0.671 |
| 29 | 17.134 | 15.526 | 0.001 | 0.168 | 0.455 | 0.735 |
| 30 | 16.992 | 14.972 | 0.002 | 0.149 | 0.492 | 0.820 |

2 runs or groups failed:

- model at ss, sample 6: no oip3_dbm: vdd draws 8.531 mA, outside 50 to 150% of its 20.0 mA budget, so no figures
- compress at ss, sample 6: no comp_db, ds_gain_db: vdd draws 8.531 mA, outside 50 to 150% of its 20.0 mA budget, so no figures

signoff sim exited 0, and printed:

```
compress ss code=7.0: gain_small_db=18.321, gain_small_off_db=18.204, gain3_db=18.322, gain3_off_db=17.72, comp_db=0.00074878, comp_off_db=0.48335, ds_gain_db=0.4826, pout_dbm=3.0007, pout_off_dbm=2.9558, main_vd_min_v=0.57975, lv_vds_peak_v=0.89275, hv_drain_peak_v=2.5258, hv_vds_peak_v=1.6421, hv_vdg_peak_v=0.60559, gain_cascode_vdg_peak_v=1.2691, power_mw=42.836, idd_op_ma=12.078, idd2_op_ma=11.239, drive_dbm=-15.321, idd_3dbm_ma=12.279, idd2_3dbm_ma=13.144, transients=5
compress ss_hot code=7.0: gain_small_db=15.54, gain_small_off_db=15.256, gain3_db=15.377, gain3_off_db=14.304, comp_db=0.16234, comp_off_db=0.95118, ds_gain_db=0.78884, pout_dbm=2.9925, pout_off_dbm=2.9974, main_vd_min_v=0.51864, lv_vds_peak_v=0.9133, hv_drain_peak_v=2.4272, hv_vds_peak_v=1.5315, hv_vdg_peak_v=0.51849, gain_cascode_vdg_peak_v=1.3178, power_mw=46.037, idd_op_ma=16.158, idd2_op_ma=10.434, drive_dbm=-12.385, idd_3dbm_ma=16.346, idd2_3dbm_ma=12.615, transients=7
model ss code=7.0: oip3_dbm=16.799, oip3_knee_dbm=16.799, oip3_fourier_dbm=17.366, gap_db=0.81182, oip3_whole_chain_dbm=18.862, agree_db=0.059086, gain3_model_db=18.381, gain3_tran_db=18.322, gain_ac_db=18.326, gain_small_tran_db=18.321, change_model_db=0.054831, change_tran_db=0.00074878, pout_tran_dbm=3.0007, gain3_fourier_db=18.369, change_fourier_db=0.042494, dynamic_db_per_v2=-1.981, dynamic_deg_per_v2=10.535, block_expansion_db=0.094184, block_swept_db=0.16769, block_gate_v=0.19415, gain_term_db_per_v2=-29.192, gain_term_deg_per_v2=-257.17, gain_block_expansion_db=-0.11046, gain_block_swept_db=-0.029062, gain_block_gate_v=0.053222, transients=2, oip3_knee_m20_dbm=16.811, oip3_fourier_m20_dbm=17.366, gap_m20_db=-0.55442, oip3_knee_m18_dbm=16.902 and 77 more
model ss_hot code=7.0: oip3_dbm=15.205, oip3_knee_dbm=15.205, oip3_fourier_dbm=15.586, gap_db=0.52817, oip3_whole_chain_dbm=18.641, agree_db=0.035325, gain3_model_db=15.413, gain3_tran_db=15.377, gain_ac_db=15.547, gain_small_tran_db=15.54, change_model_db=-0.13383, change_tran_db=-0.16234, pout_tran_dbm=2.9925, gain3_fourier_db=15.417, change_fourier_db=-0.12924, dynamic_db_per_v2=-1.6723, dynamic_deg_per_v2=14.45, block_expansion_db=0.039738, block_swept_db=0.13798, block_gate_v=0.24429, gain_term_db_per_v2=-28.589, gain_term_deg_per_v2=-291.52, gain_block_expansion_db=-0.35319, gain_block_swept_db=-0.20146, gain_block_gate_v=0.07343, transients=3, oip3_knee_m20_dbm=15.785, oip3_fourier_m20_dbm=15.586, gap_m20_db=0.19933, oip3_knee_m18_dbm=15.367 and 83 more
model ss code=7.0 mismatch: oip3_dbm=none, oip3_knee_dbm=none, oip3_fourier_dbm=none, gap_db=none, oip3_whole_chain_dbm=none, agree_db=none, gain3_model_db=none, gain3_tran_db=none, gain_ac_db=none, gain_small_tran_db=none, change_model_db=none, change_tran_db=none, pout_tran_dbm=none, gain3_fourier_db=none, change_fourier_db=none, dynamic_db_per_v2=none, dynamic_deg_per_v2=none, block_expansion_db=none, block_swept_db=none, block_gate_v=none, gain_term_db_per_v2=none, gain_term_deg_per_v2=none, gain_block_expansion_db=none, gain_block_swept_db=none, gain_block_gate_v=none, transients=none, oip3_knee_m20_dbm=none, oip3_fourier_m20_dbm=none, gap_m20_db=none, oip3_knee_m18_dbm=none and 77 more
model ss_hot code=7.0 mismatch: oip3_dbm=14.691..16.991(sigma 0.574), oip3_knee_dbm=14.691..16.991(sigma 0.574), oip3_fourier_dbm=15.052..17.39(sigma 0.545), gap_db=0.25109..0.74634(sigma 0.133), oip3_whole_chain_dbm=18.054..19.496(sigma 0.301), agree_db=0.021085..0.047869(sigma 0.00785), gain3_model_db=14.187..15.972(sigma 0.464), gain3_tran_db=14.139..15.942(sigma 0.47), gain_ac_db=14.336..16.096(sigma 0.463), gain_small_tran_db=14.329..16.089(sigma 0.463), change_model_db=-0.17892..-0.10189(sigma 0.0179), change_tran_db=-0.20373..-0.13847(sigma 0.0182), pout_tran_dbm=2.9894..2.9945(sigma 0.00136), gain3_fourier_db=14.192..15.979(sigma 0.465), change_fourier_db=-0.17071..-0.092786(sigma 0.0187), dynamic_db_per_v2=-1.8938..-1.411(sigma 0.112), dynamic_deg_per_v2=8.9729..19.386(sigma 2.44), block_expansion_db=-0.011431..0.080788(sigma 0.0218), block_swept_db=0.080405..0.17502(sigma 0.0232), block_gate_v=0.23657..0.25389(sigma 0.00447), gain_term_db_per_v2=-34.919..-20.704(sigma 3.46), gain_term_deg_per_v2=-365.1..-184.56(sigma 43.9), gain_block_expansion_db=-0.38037..-0.32336(sigma 0.015), gain_block_swept_db=-0.22627..-0.17192(sigma 0.0135), gain_block_gate_v=0.068905..0.084739(sigma 0.00406), transients=3, oip3_knee_m20_dbm=14.729..17.429(sigma 0.579), oip3_fourier_m20_dbm=15.052..17.487(sigma 0.554), gap_m20_db=-0.37623..0.26359(sigma 0.161), oip3_knee_m18_dbm=14.725..17.32(sigma 0.618) and 83 more
compress ss code=7.0 mismatch: gain_small_db=none, gain_small_off_db=none, gain3_db=none, gain3_off_db=none, comp_db=none, comp_off_db=none, ds_gain_db=none, pout_dbm=none, pout_off_dbm=none, main_vd_min_v=none, lv_vds_peak_v=none, hv_drain_peak_v=none, hv_vds_peak_v=none, hv_vdg_peak_v=none, gain_cascode_vdg_peak_v=none, power_mw=none, idd_op_ma=none, idd2_op_ma=none, drive_dbm=none, idd_3dbm_ma=none, idd2_3dbm_ma=none, transients=none
compress ss_hot code=7.0 mismatch: gain_small_db=14.329..16.089(sigma 0.463), gain_small_off_db=14.1..15.788(sigma 0.442), gain3_db=14.139..15.942(sigma 0.47), gain3_off_db=13.136..14.888(sigma 0.455), comp_db=0.13847..0.20373(sigma 0.0182), comp_off_db=0.87518..1.009(sigma 0.0312), ds_gain_db=0.67146..0.85257(sigma 0.0391), pout_dbm=2.9894..2.9945(sigma 0.00136), pout_off_dbm=2.997..2.9979(sigma 0.000222), main_vd_min_v=0.49913..0.54363(sigma 0.0128), lv_vds_peak_v=0.89704..0.948(sigma 0.0132), hv_drain_peak_v=2.4142..2.4405(sigma 0.00714), hv_vds_peak_v=1.5032..1.5532(sigma 0.0137), hv_vdg_peak_v=0.4739..0.55525(sigma 0.0199), gain_cascode_vdg_peak_v=1.3094..1.3301(sigma 0.0055), power_mw=42.21..48.164(sigma 1.66), idd_op_ma=12.899..18.261(sigma 1.34), idd2_op_ma=9.7363..11.067(sigma 0.362), drive_dbm=-12.948..-11.148(sigma 0.47), idd_3dbm_ma=13.195..18.4(sigma 1.3), idd2_3dbm_ma=12.125..13.081(sigma 0.259), transients=7
row compression, met on the schematic: 0.16234 dB (at most 0.6) at ss_hot code=7.0; 2 values from 0.00074878 to 0.16234
row ds_benefit, met on the schematic: 0.4826 dB (at least 0.3) at ss code=7.0; 2 values from 0.4826 to 0.78884
row oip3, met on the schematic: 15.205 dBm (at least 15) at ss_hot code=7.0; 2 values from 15.205 to 16.799
row power, met on the schematic: 46.037 mW (at most 115) at ss_hot code=7.0; 2 values from 42.836 to 46.037
row model_agreement, met on the schematic: 0.059086 dB (at most 0.25) at ss code=7.0; 2 values from 0.035325 to 0.059086
row oip3_stretch, missed on the schematic: 15.205 dBm (at least 18) at ss_hot code=7.0; 2 values from 15.205 to 16.799, 2 outside
Not a sign-off. Schematic of constant_gm_bias, aux_bias, gain_stage, stage_tank, output_coupling and 1 more; runs in build/mc_ds/spec
```
