kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
max = -10
unit = "dB"

[[spec]]
name = "gain"
figure = "ac.gain_1g_db"
min = 20
unit = "dB"

[[spec]]
name = "step_hm"
figure = "steps.step_hm_db"
min = 5
max = 7
unit = "dB"

[[spec]]
name = "step_ml"
figure = "steps.step_ml_db"
min = 5
max = 7
unit = "dB"

[[spec]]
name = "k"
figure = "sp.k_min"
min = 1

[[spec]]
name = "area"
figure = "lna.area_um2"
max = 5900
unit = "um2"
stretch = true
