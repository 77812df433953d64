# Auxiliary devices in moderate inversion, then too deep

The first auxiliary devices were sized from the plan's current without a check
of their inversion coefficient, and sat near moderate inversion at their idle,
where their gm no longer follows the exponential law that DS relies on. They
were widened to 100 um by 0.13 um, and at first ran at 23 uA a side, where a
DC sweep of one auxiliary at its 0.75 V drain gives gm/Id of 26.8 /V, n of 1.39
and an inversion coefficient of only 0.04 (run by hand, tt, schematic).

The replica in aux_bias was then narrowed from 78 um to 32 um, which sets
52 uA a side and an inversion coefficient of 0.096 from the same sweep. The
change lowered the worst compression over the corners from 0.147 dB (ss_hot)
to 0.084 dB (ss) and raised ds_gain_db at tt from 0.351 dB to 0.361 dB
(compress, each corner, schematic). The replica runs at a lower current
density than the auxiliaries, because they sit at 0.75 V of drain against
0.37 V on the diode-connected replica and DIBL raises their density about
1.7 times.
