# A knee at the bias point stops the model at ss

The first knee rule kept the fewest knees whose residual came within a factor
of two of the best fit. At tt it put the core's first knee 27 mV from the bias,
and the damping of Eq. (7) then removed most of the bias-point gm3 at
amplitudes the knees did not yet reach. The Eq. (8) intercept came out 26.1 dBm
at -20 dBm a tone where the exact Fourier result of the same sweep gave
19.9 dBm. Keeping the best fit instead (up to six knees, down to 0.1% of the
gm1 span) moved the first knee to 16 mV and brought the two within 1 dB from
-18 dBm up.

At ss the best fit then placed a knee 0.1 mV from the bias, where it only
stands in for the curvature that gm3 already describes. V_1 went to nearly
zero, and the β fit ran into its bound of 12, so the model bench stopped
(`signoff sim signoff/molpad.toml model --corner tt,ss`, runs by hand, not
kept).

The fix keeps every knee at least one tone amplitude at -20 dBm away from the
bias, the lowest power of the intercept figure, because a knee nearer than
that is engaged over the whole range and never hands over from gm3. This
changed nothing at tt, and at ss it gave 16.8 dBm against 16.7 dBm from the
Fourier result. A wider keep-out (the small-signal window where Fourier and
cubic part by 10%) made the model worse at tt, 21.5 dBm against 19.9 dBm,
because the gap between the bias and the first knee is then too wide for the
damped term to bridge.
