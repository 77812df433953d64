# Gain-stage current past the bench band at ff_hot_high

At the fast-hot crossing with high supplies (ff, 85 C, 1.32 V and 2.75 V,
bcs) the operating point draws 29.29 mA from vdd, 157% of the 18.6 mA budget,
so sparams, compress and powerup print no figures there. The bias is healthy.
The constant-gm law moves the gain-stage unit current with temperature, the
rppd corner, the process and the supply, by +15% (85 C), +13% (bcs), +9% (ff)
and +12% (1.32 V) from tt, and these multiply to 1.57. Over the corners and
crossings the vdd current runs from 0.60 (ss) to 1.57 (ff_hot_high) times its
tt value, and the band allows 0.5 to 1.5.

The supply term comes mostly from the short wide device of the beta
multiplier, whose drain follows vdd, and from the gain fingers, whose drains
sit a cascode's vgs under vdd while the replica's sits at its gate. Longer
core devices and a cascode on the wide device cut the core's supply term from
8.2% to about 5%, but none brought ff_hot_high under 150% of its own tt
value, because the temperature and resistor terms grew as the core moved
deeper into weak inversion (results/crossings.md lists the three attempts).

We left the circuit as it is. With the vdd budget moved to 20.0 mA in a
scratch copy, every row is met at ff_hot_high (results/crossings.md), so the
open question is the band of the check and not the bias.
