# Drain straps over the cascode source risers

The first TopMetal1 straps that join the upper and lower dp and dn buses ran
down over the middle of the cascode rows, 5 um either side of the centre. Both
then lay over the M5 source risers of B units, so the extraction of that trial
layout (signoff extract signoff/output_stage.toml output_stage, not committed)
gave dp 5.5 fF to sn against 2.0 fF from dn to sp, and 3.7 fF more from dn to
sn than from dp to sp. Twin nets no longer had the same neighbours.

The straps now run down over the border of main B3 and A4, which mirror each
other with p and n exchanged, and stay clear of the cascode rows, which were
moved 6 um to the right. The vcas2 strap runs down that border itself, and its
M4 feed runs on past it as far again, so that both drain straps cross it once.
The four couplings now match within 0.05 fF (doc/extraction.md).
