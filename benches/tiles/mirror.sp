mirror ratio bench, every output held at its input's voltage

.param iref_n = 60u
.param iref_p = 30u
vdd vdd 0 {vdd}

* nmos 1:4
iref_n4 vdd in_n4 {iref_n}
xn4 in_n4 out_n4 0 mirror_n4
eout_n4 hold_n4 0 in_n4 0 1
vout_n4 hold_n4 out_n4 0

* nmos 1:8
iref_n8 vdd in_n8 {iref_n}
xn8 in_n8 out_n8 0 mirror_n8
eout_n8 hold_n8 0 in_n8 0 1
vout_n8 hold_n8 out_n8 0

* nmos 1:3
iref_n3 vdd in_n3 {iref_n}
xn3 in_n3 out_n3 0 mirror_n3
eout_n3 hold_n3 0 in_n3 0 1
vout_n3 hold_n3 out_n3 0

* nmos 1:2:3
iref_n23 vdd in_n23 {iref_n}
xn23 in_n23 out1_n23 out2_n23 0 mirror_n23
eout_n23_1 hold_n23_1 0 in_n23 0 1
vout_n23_1 hold_n23_1 out1_n23 0
eout_n23_2 hold_n23_2 0 in_n23 0 1
vout_n23_2 hold_n23_2 out2_n23 0

* pmos 1:4
iref_p4 in_p4 0 {iref_p}
xp4 in_p4 out_p4 vdd mirror_p4
eout_p4 hold_p4 0 in_p4 0 1
vout_p4 out_p4 hold_p4 0

* pmos 1:8
iref_p8 in_p8 0 {iref_p}
xp8 in_p8 out_p8 vdd mirror_p8
eout_p8 hold_p8 0 in_p8 0 1
vout_p8 out_p8 hold_p8 0

* nmos 1:2:4 below a tap row, 1:1 above
iref_s1 vdd in1_s {iref_n}
iref_s2 vdd in2_s {iref_n}
xstack in1_s out1_s out2_s in2_s out3_s 0 stack_n
eout_s1 hold_s1 0 in1_s 0 1
vout_s1 hold_s1 out1_s 0
eout_s2 hold_s2 0 in1_s 0 1
vout_s2 hold_s2 out2_s 0
eout_s3 hold_s3 0 in2_s 0 1
vout_s3 hold_s3 out3_s 0

.control
op
let iref_n = @iref_n4[dc]
let iref_p = @iref_p4[dc]
let err_n4 = 100 * (i(vout_n4) / (4 * iref_n) - 1)
let err_n8 = 100 * (i(vout_n8) / (8 * iref_n) - 1)
let err_n3 = 100 * (i(vout_n3) / (3 * iref_n) - 1)
let err_n23_1 = 100 * (i(vout_n23_1) / (2 * iref_n) - 1)
let err_n23_2 = 100 * (i(vout_n23_2) / (3 * iref_n) - 1)
let err_p4 = 100 * (i(vout_p4) / (4 * iref_p) - 1)
let err_p8 = 100 * (i(vout_p8) / (8 * iref_p) - 1)
let err_s1 = 100 * (i(vout_s1) / (2 * iref_n) - 1)
let err_s2 = 100 * (i(vout_s2) / (4 * iref_n) - 1)
let err_s3 = 100 * (i(vout_s3) / (1 * iref_n) - 1)
let vsg_p4 = v(vdd) - v(in_p4)
echo "vgs_n4_v = $&v(in_n4)"
echo "vsg_p4_v = $&vsg_p4"
echo "mirror_n4_out1_err_pct = $&err_n4"
echo "mirror_n8_out1_err_pct = $&err_n8"
echo "mirror_n3_out1_err_pct = $&err_n3"
echo "mirror_n23_out1_err_pct = $&err_n23_1"
echo "mirror_n23_out2_err_pct = $&err_n23_2"
echo "mirror_p4_out1_err_pct = $&err_p4"
echo "mirror_p8_out1_err_pct = $&err_p8"
echo "stack_n_out1_err_pct = $&err_s1"
echo "stack_n_out2_err_pct = $&err_s2"
echo "stack_n_out3_err_pct = $&err_s3"
.endc
.end
