# The cascode rows' end units

With the cascode rows ordered D A B B A D, the A units sit beside the dummies
and the B units beside each other. The extraction of that trial layout gave
1.3 fF more from dp to vss than from dn to vss, and a second trial with the
order D B A A B D swapped the difference over to dn, so it belonged to the units
at the row ends and not to the nets (signoff extract signoff/output_stage.toml
output_stage on both, neither committed).

Each cascode row is now D A B B A B A A B D, four units a side of four fingers.
It is still common-centroid, and it is its own mirror image with p and n
exchanged, so an A unit ends one row and a B unit the other. dp and dn now
differ by 0.2 fF to vss. The lv rows cannot take the same order, since 30 and
50 fingers do not divide into four units, so the main and auxiliary A units
keep the dummies as neighbours. The extraction gives gmp 0.1 fF more to vss
than gmn (doc/extraction.md).
