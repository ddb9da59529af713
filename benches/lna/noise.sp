LNA noise figure at 1 GHz against a noiseless 50 ohm source

.param vsel1 = {mode > 0.5 ? 0 : vdd}
.param vsel2 = {mode > 1.5 ? 0 : vdd}

vdd vdd 0 {vdd}
ibias vdd ibias {ibias}
itune vdd itune {itune}
vsel1 sel1 0 {vsel1}
vsel2 sel2 0 {vsel2}
xdut vdd 0 rfin rfout ibias itune sel1 sel2 lna
cload rfout 0 {cload}

* the source resistor is noiseless, so inoise is the amplifier's own noise referred to the source
vsource source 0 dc 0 ac 1
rsource source coupled 50 noisy=0
cblock coupled rfin 1

.control
op
let rfin_v = v(rfin)
echo "rfin_v = $&rfin_v"

noise v(rfout) vsource lin 1 1g 1g 1
setplot noise1
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50)
let nf = 10 * log10(factor)
echo "nf_1g_db = $&nf"
.endc
.end
