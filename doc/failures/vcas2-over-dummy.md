# vcas2 shorted to vss at the cascode dummy

To reach the vcas2 strap, the first try ran each cascode row's outer gate line
on in M1 past the end of the row. The line then crossed the dummy at that end,
whose M1 cover ties its stripes and gate to vss, and LVS reported vcas2 and vss
shorted (signoff run signoff/output_stage.toml --only drc,lvs on that trial
layout, which was not committed).

vcas2 now leaves the gate line in the gap between the dummy and the first unit
on a via stack to M4, and runs over the dummy on M4.
