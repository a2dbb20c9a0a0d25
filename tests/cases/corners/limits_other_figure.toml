[[spec]]
name = "dc_gain"
figure = "supply.idd_a"
min = 60

[[spec]]
name = "unity_gain_frequency"
figure = "loop.ugf_hz"
min = 3.2e6

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
