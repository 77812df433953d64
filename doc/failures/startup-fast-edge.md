# Start-up shown only with a fast supply edge

powerup ramped the supplies in 1 us, whose displacement current through the
bias lines can start the beta multiplier by itself, so a dead start-up branch
could pass. We found that a 10 ms vdd ramp alone does not tell the two apart
either: with the start-up injector removed, the core still came up at ss
during the slow ramp, through the loop gain of the 1:4 pair at low current.

powerup now also starts from the zero-current state, with both supplies
standing and the core's gate lines held where no device conducts, and judges
settling from there. With the injector in place the core settles in 0.82 us at
ss; with it removed it takes 16.3 us, past the 10 us start-up row (powerup, ss,
schematic). The second case is kept as a planted fault.
