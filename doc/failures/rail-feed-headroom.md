# Cascode-rail feed near triode at the slow corners

The rail's feed is an lv pmos from vdd on the constant-gm line, and it drives
an hv nmos diode. With that diode 8 um by 1 um its gate sat at 0.92 V at ss,
which left the feed 0.16 V of drain to source on a 1.08 V supply. The feed then
carried 0.197 times the gain replica's current at ss_bcs against the 0.233 of
their widths, and 0.220 at tt, so the rail replica ran 15% light at the slow
corners (operating points by hand with sense sources in a scratch copy of the
cell, not kept).

The diode and its mirror are now 16 um by 1 um in two fingers. The ratio is
0.216 at ss_bcs, 0.219 at ss and 0.226 at tt.
