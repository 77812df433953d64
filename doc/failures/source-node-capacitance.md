# Source-node capacitance of the mirrored core

The first mirrored core lost 1.0 dB of gain at tt against the schematic, more
than the old core's 0.75 dB, although its gate lines no longer coupled. Taking
groups of capacitors out of scratch copies of the extraction showed where it
went: 432 fF from sp and sn to vss cost 0.26 dB and 129 fF from sp to sn cost
0.30 dB (sp to sn counts twice for the differential signal), each at tt. The cascode source
node sees about 1/gm of the cascode, so its capacitance shunts the signal
current before it reaches the drains. The trace below ran on a version that
already had narrower risers.

Most of it came from the lv risers, which now run both ways from every stripe,
beside the source risers at 0.25 um spacing and under the vss_low bus. Three
changes took sp and sn to vss from 576 fF to 428 fF and sp to sn from 130 fF to
89 fF: the risers narrowed from 0.26 um to 0.2 um, the source risers land on
the near edge of vss_low and stop there, and the drain risers and cascode
source risers no longer run past their own bus.
That run-out had been added so that sp and sn risers were equally long, and
taking it out leaves sn 3 fF more to vss than sp, which the mode-conversion
contributions show at 0.024%. The gain at tt rose by 0.2 dB (doc/extraction.md).
