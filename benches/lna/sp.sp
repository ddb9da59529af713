LNA S-parameters, S11 with cload alone and the two-port with cload inside

.options klu

.param vsel1 = {mode > 0.5 ? 0 : vdd}
.param vsel2 = {mode > 1.5 ? 0 : vdd}

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
itune vdd itune {itune}
vsel1 sel1 0 {vsel1}
vsel2 sel2 0 {vsel2}

* each port through an ideal dc block
xdut vdd 0 rfin rfout ibias itune sel1 sel2 lna
cload rfout 0 {cload}
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 rfin 1
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 port2 coupled2 1
rport2 coupled2 rfout 1e12

.control
op
let rfin_v = v(rfin)
echo "rfin_v = $&rfin_v"

* port 2 held open, so the output sees cload alone
sp lin 30 0.46g 2.2g
let s11 = db(s_1_1)
let s11_max = vecmax(s11)
echo "s11_max_db = $&s11_max"

* port 2 closed onto rfout for the two-port
alter rport2 = 1e-3
sp lin 600 10meg 6g
let Rbase = 50
wrs2p lna.s2p
.endc
.end
