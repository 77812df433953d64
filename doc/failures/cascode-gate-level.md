# Output cascode gate too low

With vcas2 at 1.62 V, as the plan's 1.6 V suggested, the main device's drain
fell to 0.38 V at the 3 dBm crest at tt, into triode, so part of the
compression came from the drain and not from the gm, where DS cannot mend it.

The plan's figure came from a hand estimate of the hv cascode's gate-source
voltage. The replica's level-shift device in constant_gm_bias was made
narrower (0.56 um by 0.13 um), which raises vcas2 to 1.84 V at tt. The main
drain now keeps 0.56 V at the crest at tt and 0.51 V at ss_hot (compress,
schematic, main_vd_min_v).
