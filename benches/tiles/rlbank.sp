RL bank ratio bench, each bank driven in its three modes

.param vdrive = {vdd / 4}

* rlbank_s4, branches 4, 4 and 2 in series
vs4 drive_s4 0 {vdrive}
vs4_h out_s4_h 0 0
xs4_h out_s4_h drive_s4 open_s4_h1 open_s4_h2 0 rlbank_s4
vs4_m out_s4_m 0 0
xs4_m out_s4_m drive_s4 drive_s4 open_s4_m2 0 rlbank_s4
vs4_l out_s4_l 0 0
xs4_l out_s4_l drive_s4 drive_s4 drive_s4 0 rlbank_s4

* rlbank_p3, branches 3, 3 and two strings of 3
vp3 drive_p3 0 {vdrive}
vp3_h out_p3_h 0 0
xp3_h out_p3_h drive_p3 open_p3_h1 open_p3_h2 0 rlbank_p3
vp3_m out_p3_m 0 0
xp3_m out_p3_m drive_p3 drive_p3 open_p3_m2 0 rlbank_p3
vp3_l out_p3_l 0 0
xp3_l out_p3_l drive_p3 drive_p3 drive_p3 0 rlbank_p3

.control
op
let r_s4_h = v(drive_s4) / i(vs4_h)
let r_s4_m = v(drive_s4) / i(vs4_m)
let r_s4_l = v(drive_s4) / i(vs4_l)
let r_p3_h = v(drive_p3) / i(vp3_h)
let r_p3_m = v(drive_p3) / i(vp3_m)
let r_p3_l = v(drive_p3) / i(vp3_l)
let err_s4_hm = 100 * (r_s4_h / (2 * r_s4_m) - 1)
let err_s4_ml = 100 * (r_s4_m / (2 * r_s4_l) - 1)
let err_p3_hm = 100 * (r_p3_h / (2 * r_p3_m) - 1)
let err_p3_ml = 100 * (r_p3_m / (2 * r_p3_l) - 1)
echo "rlbank_s4_r1_ohm = $&r_s4_h"
echo "rlbank_p3_r1_ohm = $&r_p3_h"
echo "rlbank_s4_hm_err_pct = $&err_s4_hm"
echo "rlbank_s4_ml_err_pct = $&err_s4_ml"
echo "rlbank_p3_hm_err_pct = $&err_p3_hm"
echo "rlbank_p3_ml_err_pct = $&err_p3_ml"
.endc
.end
