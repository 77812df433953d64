# Output core risers over their current limit

The first redraw kept one M3 riser per lv stripe, drains up and sources down,
as the old core had them. A main stripe carries two fingers, 0.83 mA at the
crest of the 3 dBm swing at ff_hot_high, and a riser under 0.3 um of Metal3 may
carry 0.6 mA (SG13G2 Process Specification, section Maximum Current
Densities), so every main riser ran 1.38 times over. A riser cannot be widened
in place, since drain and source stripes alternate at 0.51 um, and a wider riser
beyond the device would still leave a narrow neck beside the neighbouring
stripe carrying the full current.

The core is now mirrored about the lv rows, with a cascode row in each half,
and every lv stripe has one riser up and one down. The two paths are mirror
images, so each riser carries exactly half of its stripe, 0.41 mA, and the
riser could even narrow to 0.2 um. The cascode stripes had a second limit of
the same kind: with via1 on only half of each 10 um stripe, the 0.26 um M1
stripe carried half the stripe current along it, 1.17 times its 0.36 mA. Via1
now covers three quarters of each cascode stripe, which leaves a quarter along
the M1 (doc/current-density.md).
