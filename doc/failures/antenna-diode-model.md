# dantenna model stalls the whole-circuit benches

With a dantenna on all four gate lines, the whole-circuit benches of
signoff/molpad.toml stopped on the extracted core: compress at ss did not
finish its transient with the auxiliary gates grounded in 30 minutes, and
powerup did not finish at tt, ss_hot and ff_hot_high (signoff sim
signoff/molpad.toml sparams steps compress powerup --corner
tt,ss,ss_hot,ff,ff_hot_high --samples 0 -j 2 at 82c8c70). The same compress
transient ran in 42 s with the diodes taken out of a scratch copy of the
extraction.

The kit's dantenna model is built for reverse bias and gives its area diode a
transit time of 0.7 us. A lone dantenna driven to 0.4 V below ground at
2.44 GHz did not finish 16 ns in a minute, and finished at once with the
transit time set to zero or with a 0.3 V offset that keeps it reverse biased.
The auxiliary gates idle at 0.29 to 0.45 V over the corners and at 0 V with DS
off, and the main gates at 0.72 to 0.87 V, but both go below ground in some of
the power-up transients. We first moved only the auxiliary gates to another
diode (a26a893). powerup at ss_hot then still stalled, and its first transient
ran in 21 s once the main gates' dantenna was taken out of a scratch copy as
well.

Every gate line now takes a dpantenna, a p+ diode in an n-well, with the well
on vcas2 at about 1.8 V. No gate comes within a diode drop of it in operation,
its model has no stored charge to speak of, and the layout rules accept a
pSD/NWell diode on a gate as well as an nSD/PWell one. In scratch copies of
the extraction, the stalled compress transient ran in 38 s with the auxiliary
gates' diodes changed, and the first powerup transient at ss_hot in 19 s with
all four changed. vcas2 reaches the wells along both edges of the core.
