[[spec]
name = "dc_gain"
