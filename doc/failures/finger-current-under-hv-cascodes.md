# Gain-stage current short under the hv cascodes

The first rail for the hv tank and dump cascodes stood on an 8 um by 0.2 um
level device, which put the finger drains at 0.38 V at tt, where the lv
cascodes with their gates on vdd had held them at 0.58 V. The fingers are
0.2 um long, so DIBL took 9% off their current, and vdd fell from 18.81 mA to
17.16 mA at tt with no other change (operating points by hand, tt, extracted
core, not kept). At ff_hot_high the drop was 14%, because the lv cascodes had
held the drains at 0.73 V there.

The level device is now 3 um by 0.2 um, which gives finger drains of 0.45 V at
tt and 0.38 V to 0.47 V over every corner and crossing, and the gain replica's
feed in constant_gm_bias grew from 32 um to 34.4 um to give back what DIBL
still takes. vdd draws 18.94 mA at tt again (sparams at tt on the cells of
commit 00fa7b7).
