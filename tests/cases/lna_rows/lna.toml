include = "tests/cases/lna_rows/lna.limits.toml"

[library]
cells = ["lna"]
layout = "build/lna/lna.gds"

[[spec]]
name = "power_mc"
figure = "op.power_mw"
max = 2.4
unit = "mW"
samples = 30
