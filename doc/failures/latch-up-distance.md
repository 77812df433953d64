# Latch-up distance in the mirrored core

Once the core was mirrored, the lv rows sat 40 um from the substrate ring at
the top and bottom and up to 50 um from its sides, and the kit's DRC deck
reported LU.b (no N+ active in p-well further than 20 um from a p+ tie) at six
places along the rows (signoff run signoff/output_stage.toml --only drc,lvs on
that trial layout, which was not committed).

A p+ tap strip now runs across the core beside each pair of gate lines, 2.9 um
from the row centre, and joins the ring at both sides. Its contacts first ran
into the antenna diodes' guard contacts and the ring's own and merged into
bars (CntB.a, CntB.b), so they now stop 1.2 um short of each diode.
