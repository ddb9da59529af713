mim array ratio bench, top plate driven, bottom plate grounded

* top plates at the supply, as a coupling capacitor's would be. cap_cmim has no
* voltage coefficient, so the bias leaves the figures unchanged.

* 2x2 of 10 x 10 um
vplus_2x2 plus_2x2 0 dc {vdd} ac 1
x2x2 plus_2x2 0 mim_2x2

* 3x4 of 10 x 10 um
vplus_3x4 plus_3x4 0 dc {vdd} ac 1
x3x4 plus_3x4 0 mim_3x4

.control
ac lin 1 1meg 1meg
let c_2x2 = -imag(i(vplus_2x2)) / (2 * pi * frequency)
let c_3x4 = -imag(i(vplus_3x4)) / (2 * pi * frequency)
let c_unit = c_2x2 / 4
let err_2x2 = 100 * (c_2x2 / (4 * c_unit) - 1)
let err_3x4 = 100 * (c_3x4 / (12 * c_unit) - 1)
let ff_2x2 = 1e15 * c_2x2
let ff_3x4 = 1e15 * c_3x4
echo "mim_2x2_c_ff = $&ff_2x2"
echo "mim_3x4_c_ff = $&ff_3x4"
echo "mim_2x2_ratio_err_pct = $&err_2x2"
echo "mim_3x4_ratio_err_pct = $&err_3x4"
.endc
.end
