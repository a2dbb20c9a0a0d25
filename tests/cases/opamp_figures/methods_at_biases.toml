[[spec]]
name = "dc_gain_methods"
figure = "loop.dc_gain_gap_db"
max = 0.5

[[spec]]
name = "unity_gain_frequency_methods"
figure = "loop.ugf_gap"
max = 0.02
at = { ibias = [1.2e-6, 1.8e-6] }

[[spec]]
name = "phase_margin_methods"
figure = "loop.pm_gap_deg"
max = 1
at = { ibias = 1.8e-6 }
