molpad output core with its gates driven from low-impedance sources, written per run by molpad/dynamic.py
.include ${header}
.include ${netlist}

* gates at the corner's bias from sources, cascode gate held
vgmp gmp 0 dc ${bias_main} sin(${bias_main} ${main} ${freq} 0 0 0)
vgmn gmn 0 dc ${bias_main} sin(${bias_main} ${main} ${freq} 0 0 180)
vgap gap 0 dc ${bias_aux} sin(${bias_aux} ${aux} ${freq} 0 0 0)
vgan gan 0 dc ${bias_aux} sin(${bias_aux} ${aux} ${freq} 0 0 180)
vcas vcas2 0 ${bias_cascode}
xout gmp gmn gap gan xdp xdn vcas2 0 output_stage
vdrainp xdp dp 0
vdrainn xdn dn 0

${load}

.control
set wr_singlescale
save v(gmp) v(gmn) v(dp) v(dn) i(vdrainp) i(vdrainn)
tran ${step} ${stop} 0 ${step}
let gate = v(gmp)-v(gmn)
let current = i(vdrainp)-i(vdrainn)
let drain = v(dp)-v(dn)
wrdata ${data} gate current drain
.endc
.end
