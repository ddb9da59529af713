LNA gain steps between the three modes, at 1 GHz and over 0.46 to 2.2 GHz

.options klu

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
rsource source coupled 50
cblock coupled rfin 1

.control
op
let rfin_v = v(rfin)
echo "rfin_v = $&rfin_v"
* each ac run starts a new plot, so the 1 GHz gains are kept as text and
* the band gains are written for bandsteps.py; point 9 is 1 GHz
ac lin 30 0.46g 2.2g
let gain = db(v(rfout) / v(rfin))
wrdata steps_high.txt gain
let gain_1g = gain[9]
set high = $&gain_1g

alterparam mode = 1
reset
ac lin 30 0.46g 2.2g
let gain = db(v(rfout) / v(rfin))
wrdata steps_medium.txt gain
let gain_1g = gain[9]
set medium = $&gain_1g

alterparam mode = 2
reset
ac lin 30 0.46g 2.2g
let gain = db(v(rfout) / v(rfin))
wrdata steps_low.txt gain
let gain_1g = gain[9]
set low = $&gain_1g

let step_hm = $high - $medium
let step_ml = $medium - $low
echo "gain_high_db = $high"
echo "gain_medium_db = $medium"
echo "gain_low_db = $low"
echo "step_hm_db = $&step_hm"
echo "step_ml_db = $&step_ml"
.endc
.end
