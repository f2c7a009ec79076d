kind = "models"
kit = "ihp-sg13g2"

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
unit = "dB"
about = "Imbalance under mismatch"

[[spec]]
name = "model_gain_error_db"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"
about = "Model against the transistors"

[[spec]]
name = "ctrl_failures"
figure = "ctrl_sim.failures"
max = 0
corners = ["tt"]
about = "Failed checks of the logic bench"

[[spec]]
name = "ctrl_route_violations"
figure = "ctrl_flow.route_violations"
max = 0
corners = ["tt"]
about = "Violations left by the router"
