LNA inverter bias at its operating point, on the schematic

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

.control
op
let mn_gm_over_id = @n.xdut.xmn.nsg13_lv_nmos[gm] / @n.xdut.xmn.nsg13_lv_nmos[ids]
let mp_gm_over_id = @n.xdut.xmp.nsg13_lv_pmos[gm] / @n.xdut.xmp.nsg13_lv_pmos[ids]
let inverter = @n.xdut.xmn.nsg13_lv_nmos[ids] * 1e6
echo "mn_gm_over_id = $&mn_gm_over_id"
echo "mp_gm_over_id = $&mp_gm_over_id"
echo "inverter_current_ua = $&inverter"
.endc
.end
