# Source-node capacitance of the mirrored core

The first mirrored core (d1451a8) gave 19.46 dB of gain at tt against 20.47 dB
on the schematic (signoff sim signoff/molpad.toml sparams --corner tt --at
code=7, with and without --schematic), more loss than the old core's 0.75 dB
although its gate lines no longer coupled. Its extraction (signoff extract
signoff/output_stage.toml output_stage) held 576 fF from sp and sn to vss and
130 fF from sp to sn. The cascode's source presents about 1/gm, so capacitance
there takes signal current before it reaches the drain, and sp to sn counts
twice for the differential signal.

Much of it comes from the lv risers, which run both ways from every stripe,
beside the source risers at 0.25 um spacing and under the vss_low bus. Three
changes (048627d) took sp and sn to vss down to 428 fF and sp to sn to 89 fF:
the risers narrowed from 0.26 um to 0.2 um, the source risers land on the near
edge of vss_low and stop there, and the drain risers and cascode source risers
no longer run past their own bus. That run-out had been added so that sp and sn
risers were equally long, and without it sn has 3 fF more to vss than sp. The
gain at tt rose to 19.66 dB. The trace in doc/extraction.md puts what is left
at 0.24 dB for sp and sn to vss and 0.21 dB for sp to sn at tt.
