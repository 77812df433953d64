# Main devices alone compress less than planned

The plan expected the main devices to compress 0.6 to 1.0 dB at 3 dBm with the
auxiliary gates grounded, at about 6 mA a side. In simulation they compress
0.39 dB at tt (compress, tt, schematic: comp_off_db 0.387 at 5.76 mA a side).
The hand figure took the main gm from the square law, and the short-channel
device's gm keeps rising well past the idle (31.9 mS at the idle, 48.6 mS at
1.1 V in the tt DC gm sweep), so the crest loses less than expected.

We kept the idle. DS still buys back 0.35 dB at tt (ds_gain_db 0.351 against
the 0.3 dB row), and a lower idle would cost gain at ss_hot, where the gain row
has the least margin. The margin on ds_benefit is thin, and the model will
show how it moves with the idle.
