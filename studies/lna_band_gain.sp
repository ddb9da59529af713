LNA high-gain transconductance and output node over the band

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

vsource source 0 dc 0 ac 1
rsource source coupled 50
cblock coupled rfin 1
iprobe 0 rfout dc 0 ac 0

.control
op

* gain and boost at the band edges, points 0 and 29 of the ac bench's sweep
ac lin 30 0.46g 2.2g
let gain = mag(v(rfout) / v(rfin))
let boost = mag(v(xdut.va) / v(rfin))
let gain_low = db(gain[0])
let gain_high = db(gain[29])
let boost_low = boost[0]
let boost_high = boost[29]
let ratio_low = gain[0]
let ratio_high = gain[29]
set ratio_low = $&ratio_low
set ratio_high = $&ratio_high
echo "gain_0g46_db = $&gain_low"
echo "gain_2g2_db = $&gain_high"
echo "boost_0g46 = $&boost_low"
echo "boost_2g2 = $&boost_high"

* output node seen from rfout with the source at rest, cload included
alter vsource ac = 0
alter iprobe ac = 1
ac lin 30 0.46g 2.2g
let zout = v(rfout)
let yout = 1 / zout
let cout = imag(yout) / (2 * pi * frequency) * 1e15
let rout = 1 / real(yout)
let cout_low = cout[0]
let cout_high = cout[29]
let rout_high = rout[29]
echo "rfout_0g46_ff = $&cout_low"
echo "rfout_2g2_ff = $&cout_high"
echo "rfout_2g2_ohm = $&rout_high"

* transconductance into the load, gain over the output node's impedance
let zmag = mag(zout)
let gm_low = $ratio_low / zmag[0] * 1e3
let gm_high = $ratio_high / zmag[29] * 1e3
echo "gm_0g46_ms = $&gm_low"
echo "gm_2g2_ms = $&gm_high"
.endc
.end
