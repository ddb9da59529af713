LNA operating point and supply power

.param vsel1 = {mode > 0.5 ? 0 : vdd}
.param vsel2 = {mode > 1.5 ? 0 : vdd}

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
itune vdd itune {itune}
vsel1 sel1 0 {vsel1}
vsel2 sel2 0 {vsel2}
xdut vdd 0 rfin rfout ibias itune sel1 sel2 lna
cload rfout 0 {cload}

.control
op
let power = -i(vdd) * {vdd} * 1e3
let m1 = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1e6
let inverter = @n.xdut.xmn.nsg13_lv_nmos[ids] * 1e6
echo "power_mw = $&power"
echo "m1_current_ua = $&m1"
echo "inverter_current_ua = $&inverter"

* headroom of the signal path
let cascode_vds = v(rfout) - v(xdut.d1)
let m1_vds = v(xdut.d1) - v(rfin)
let rfin_v = v(rfin)
let inverter_v = v(xdut.va)
echo "cascode_vds_v = $&cascode_vds"
echo "m1_vds_v = $&m1_vds"
echo "rfin_v = $&rfin_v"
echo "inverter_out_v = $&inverter_v"
.endc
.end
