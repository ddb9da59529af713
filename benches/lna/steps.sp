LNA gain steps at 1 GHz between the three modes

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
let m1 = @n.xdut.xm1.nsg13_lv_nmos[ids] * 1e6
echo "m1_current_ua = $&m1"
* each ac run starts a new plot, so the gains are kept as text
ac lin 1 1g 1g
let gain = db(v(rfout) / v(rfin))
set high = $&gain

alterparam mode = 1
reset
ac lin 1 1g 1g
let gain = db(v(rfout) / v(rfin))
set medium = $&gain

alterparam mode = 2
reset
ac lin 1 1g 1g
let gain = db(v(rfout) / v(rfin))
set low = $&gain

let step_hm = $high - $medium
let step_ml = $medium - $low
echo "gain_high_db = $high"
echo "gain_medium_db = $medium"
echo "gain_low_db = $low"
echo "step_hm_db = $&step_hm"
echo "step_ml_db = $&step_ml"
.endc
.end
