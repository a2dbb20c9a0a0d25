[[spec]]
name = "dc_gain_methods"
figure = "loop.dc_gain_gap_db"
max = 0.5
at = { ibias = "low" }

[[spec]]
name = "unity_gain_frequency_methods"
figure = "loop.ugf_gap"
max = 0.02

[[spec]]
name = "phase_margin_methods"
figure = "loop.pm_gap_deg"
max = 1
