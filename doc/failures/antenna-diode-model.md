# dantenna model stalls on the auxiliary gates

With a dantenna on all four gate lines, the whole-circuit benches of
signoff/molpad.toml stopped on the extracted core: compress at ss did not
finish its transient with the auxiliary gates grounded in 30 minutes, and
powerup did not finish at tt, ss_hot and ff_hot_high (signoff sim
signoff/molpad.toml sparams steps compress powerup --corner
tt,ss,ss_hot,ff,ff_hot_high --samples 0 -j 2 at 82c8c70). The same compress
transient ran in 42 s with the diodes taken out of a scratch copy of the
extraction, and the first powerup transient at tt ran in 24 s without them and
21 s with only the main gates' diodes.

The kit's dantenna model is built for reverse bias and gives its area diode a
transit time of 0.7 us. A lone dantenna driven to 0.4 V below ground at
2.44 GHz did not finish 16 ns in a minute, and finished at once with the
transit time set to zero or with a 0.3 V offset that keeps it reverse biased.
The main gates idle at 0.72 to 0.87 V over the corners and stay clear of
forward bias. The auxiliary gates idle at 0.29 to 0.45 V and at 0 V with DS
off, and the 3 dBm swing with DS off and the power-up transients take them
below ground (op and compress logs of the same run).

The auxiliary gates now take a dpantenna, a p+ diode in an n-well, with the
well on vcas2 at about 1.8 V. No gate comes within a diode drop of it, and the
layout rules accept either kind on a gate. The compress transient that stalled
runs in 38 s with it. The main gates keep their dantenna.
