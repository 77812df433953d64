# Tone left running in the zero-current start

The first zero-current start run in powerup inherited the tone of the fast
ramp runs, whose start it moved to 16 us, inside the 20 us run. The tone
forced picosecond steps for 4 us and the run did not end in ten minutes.

Both runs that carry no tone (the 10 ms ramp and the zero-current start) now
set the tone's EMF to zero as well as moving its start.
