LNA input match, S11 with cload alone

.options klu

.param vsel1 = {mode > 0.5 ? 0 : vdd}
.param vsel2 = {mode > 1.5 ? 0 : vdd}

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
itune vdd itune {itune}
vsel1 sel1 0 {vsel1}
vsel2 sel2 0 {vsel2}

* the sp analysis needs two ports, so port 2 is held open and the output sees cload alone
xdut vdd 0 rfin rfout ibias itune sel1 sel2 lna
cload rfout 0 {cload}
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 rfin 1
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
rport2 port2 rfout 1e12

.control
op
let rfin_v = v(rfin)
echo "rfin_v = $&rfin_v"

sp lin 30 0.46g 2.2g
let s11 = db(s_1_1)
let s11_max = vecmax(s11)
echo "s11_max_db = $&s11_max"
.endc
.end
