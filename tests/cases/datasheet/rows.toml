include = "tests/cases/datasheet/rows.limits.toml"

[[cell]]
name = "binbal_core"
layout = "build/gds/binbal_core.gds"
parasitics = "c"

[[spec]]
name = "headroom_mv"
figure = "headroom.headroom_min_mv"
min = 50
unit = "mV"
about = "Least saturation margin"

[[spec]]
name = "gain_mismatch_db"
figure = "ac.gain_min_db"
min = 10
samples = 3
unit = "dB"
about = "Least gain under mismatch"
