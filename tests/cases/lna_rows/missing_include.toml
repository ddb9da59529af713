include = "tests/cases/lna_rows/absent.limits.toml"

[[spec]]
name = "power_mc"
max = 2.4
unit = "mW"
