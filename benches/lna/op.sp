LNA operating point and supply power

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
let ivdd = -i(vdd) * 1e3
let power = ivdd * {vdd}
echo "power_mw = $&power"
echo "ivdd_ma = $&ivdd"

* dc levels of the pins and of va
let rfin_v = v(rfin)
let rfout_v = v(rfout)
let inverter_v = v(xdut.va)
echo "rfin_v = $&rfin_v"
echo "rfout_v = $&rfout_v"
echo "inverter_out_v = $&inverter_v"
.endc
.end
