LNA voltage gain from a 50 ohm source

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

* 50 ohm source through an ideal dc block
vsource source 0 dc 0 ac 1
rsource source coupled 50
cblock coupled rfin 1

.control
op
let rfin_v = v(rfin)
echo "rfin_v = $&rfin_v"

* 60 MHz steps, so point 9 is 1 GHz and point 29 is 2.2 GHz
ac lin 30 0.46g 2.2g
let gain = db(v(rfout) / v(rfin))
let gain_1g = gain[9]
let gain_min = vecmin(gain)
echo "gain_1g_db = $&gain_1g"
echo "gain_min_db = $&gain_min"

* boost of the inverter at the band edges and at 1 GHz
let boost = mag(v(xdut.va) / v(rfin))
let boost_low = boost[0]
let boost_1g = boost[9]
let boost_high = boost[29]
echo "boost_0g46 = $&boost_low"
echo "boost_1g = $&boost_1g"
echo "boost_2g2 = $&boost_high"

* upper edge 3 dB below the gain at 1 GHz
let edge = gain_1g - 3
set edge = $&edge
ac dec 40 10meg 20g
let gain = db(v(rfout) / v(rfin))
meas ac upper when gain = $edge fall = last
let bw3db_ghz = upper / 1e9
echo "bw3db_ghz = $&bw3db_ghz"

* output pole, 3 dB below the peak gain, which moves with the capacitance on rfout
let corner = vecmax(gain) - 3
set corner = $&corner
meas ac pole when gain = $corner fall = last
let pole_ghz = pole / 1e9
echo "pole_ghz = $&pole_ghz"
.endc
.end
