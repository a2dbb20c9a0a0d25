[[spec]]
name = "dc_gain"
figure = "loop.dc_gain_db"
min = 60
