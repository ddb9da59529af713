LNA saturation margins of the signal path, on the schematic

.options klu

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

* psp reports the pmos figures as magnitudes
let m1_vds = @n.xdut.xm1.nsg13_lv_nmos[vds] * 1e3
let m1_vdsat = @n.xdut.xm1.nsg13_lv_nmos[vdss] * 1e3
let m1_ids = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1e6
let m1_gm = @n.xdut.xm1.nsg13_lv_nmos[gm] * 1e3
let mc_vds = @n.xdut.xmc.nsg13_lv_nmos[vds] * 1e3
let mc_vdsat = @n.xdut.xmc.nsg13_lv_nmos[vdss] * 1e3
let mc_ids = @n.xdut.xmc.nsg13_lv_nmos[ids] * 1e6
let mc_gm = @n.xdut.xmc.nsg13_lv_nmos[gm] * 1e3
let mn_vds = @n.xdut.xmn.nsg13_lv_nmos[vds] * 1e3
let mn_vdsat = @n.xdut.xmn.nsg13_lv_nmos[vdss] * 1e3
let mn_ids = @n.xdut.xmn.nsg13_lv_nmos[ids] * 1e6
let mn_gm = @n.xdut.xmn.nsg13_lv_nmos[gm] * 1e3
let mp_vds = @n.xdut.xmp.nsg13_lv_pmos[vds] * 1e3
let mp_vdsat = @n.xdut.xmp.nsg13_lv_pmos[vdss] * 1e3
let mp_ids = @n.xdut.xmp.nsg13_lv_pmos[ids] * 1e6
let mp_gm = @n.xdut.xmp.nsg13_lv_pmos[gm] * 1e3
echo "m1_vds_mv = $&m1_vds"
echo "m1_vdsat_mv = $&m1_vdsat"
echo "m1_ids_ua = $&m1_ids"
echo "m1_gm_ms = $&m1_gm"
echo "mc_vds_mv = $&mc_vds"
echo "mc_vdsat_mv = $&mc_vdsat"
echo "mc_ids_ua = $&mc_ids"
echo "mc_gm_ms = $&mc_gm"
echo "mn_vds_mv = $&mn_vds"
echo "mn_vdsat_mv = $&mn_vdsat"
echo "mn_ids_ua = $&mn_ids"
echo "mn_gm_ms = $&mn_gm"
echo "mp_vds_mv = $&mp_vds"
echo "mp_vdsat_mv = $&mp_vdsat"
echo "mp_ids_ua = $&mp_ids"
echo "mp_gm_ms = $&mp_gm"
.endc
.end
