transconductor with feedback capacitance, k crosses 1 in band
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in gate 10
C1 gate 0 1p
R2 gate 0 200
G1 out 0 gate 0 0.1
C2 out gate 50f
R3 out 0 400

.control
sp dec 50 10meg 6g
let Rbase = 50
wrs2p lna.s2p

* closed form from the sp plot vectors
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2 * mag(S_1_2) * mag(S_2_1))
let k_min = vecmin(k)
let k_max = vecmax(k)
let delta_max = vecmax(mag(delta))
print k_min k_max delta_max
.endc
.end
