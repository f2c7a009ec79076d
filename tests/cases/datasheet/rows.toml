[[spec]]
name = "gain_min_db"
figure = "ac.gain_min_db"
min = 10
unit = "dB"
about = "Least gain"

[[spec]]
name = "power_mw"
figure = "tran.power_mw"
max = 23
unit = "mW"
corners = ["tt"]
about = "Active power"

[[spec]]
name = "phase_error_6g_deg"
figure = "ac.phase_error_6g_deg"
max = 6
stretch = true
unit = "deg"
about = "Phase error"

[[spec]]
name = "imbalance_6g_mismatch_db"
figure = "ac.imbalance_6g_db"
max = 2
samples = 30
about = "Imbalance under mismatch"
