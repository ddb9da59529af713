LNA device operating points and noise shares in high gain, on the schematic

.param mode = 0
.param vsel1 = {mode > 0.5 ? 0 : vdd}
.param vsel2 = {mode > 1.5 ? 0 : vdd}

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
itune vdd itune {itune}
vsel1 sel1 0 {vsel1}
vsel2 sel2 0 {vsel2}
xdut vdd 0 rfin rfout ibias itune sel1 sel2 lna
cload rfout 0 {cload}

vsource source 0 dc 0 ac 1
rsource source coupled 50 noisy=0
cblock coupled rfin 1

.control
op
let m1 = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1e6
let inverter = @n.xdut.xmn.nsg13_lv_nmos[ids] * 1e6
echo "m1_current_ua = $&m1"
echo "inverter_current_ua = $&inverter"

* headroom of the signal path
let cascode_vds = v(rfout) - v(xdut.d1)
let m1_vds = v(xdut.d1) - v(rfin)
let rfin_v = v(rfin)
let inverter_v = v(xdut.va)
let cascode_gate_v = v(xdut.vc)
echo "cascode_vds_v = $&cascode_vds"
echo "m1_vds_v = $&m1_vds"
echo "rfin_v = $&rfin_v"
echo "inverter_out_v = $&inverter_v"
echo "cascode_gate_v = $&cascode_gate_v"

* share of the output noise at 1 GHz by device, in percent
noise v(rfout) vsource lin 1 1g 1g 1
setplot noise1
let total = onoise_spectrum^2
let m1_share = 100 * onoise_n.xdut.xm1.nsg13_lv_nmos^2 / total
let mn_share = 100 * onoise_n.xdut.xmn.nsg13_lv_nmos^2 / total
let mp_share = 100 * onoise_n.xdut.xmp.nsg13_lv_pmos^2 / total
let rd_share = 100 * onoise_n.xdut.xrd.nr1^2 / total
let ra_share = 100 * onoise_n.xdut.xra.nr1^2 / total
echo "noise_m1_pct = $&m1_share"
echo "noise_mn_pct = $&mn_share"
echo "noise_mp_pct = $&mp_share"
echo "noise_rd_pct = $&rd_share"
echo "noise_ra_pct = $&ra_share"
.endc
.end
