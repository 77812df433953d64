# Output balun resonant below the band

The first balun primary capacitor put the output resonance at 2.30 GHz, below
the band, because it had been sized for the balun alone and the output
stage's cascode drains add their capacitance in parallel with it.

The primary cap_cmim was cut to 20.3 um square (about 0.62 pF), which centres
the output at 2.44 GHz at tt.
