# Gain short at ss_hot

The first gain stage, with 2 um unit fingers under 4 um cascodes, gave 9.5 dB
at code 7 at ss_hot against the 12 dB row, because the stage's gm was too low
once the constant-gm current fell at the slow corner.

Every unit was doubled to a 4 um by 0.2 um finger under an 8 um by 0.13 um
cascode, and the gain replica's feed was sized for 150 uA a unit at tt (153 uA
by operating point). The tank was retuned for the larger drain capacitance
(cap_cmim 31.2 um square, about 1.46 pF). sparams at code 7 now gives 16.3 dB
at ss_hot and 20.2 dB at tt (schematic).
