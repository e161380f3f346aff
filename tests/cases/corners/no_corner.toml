kind = "analog"
kit = "sky130"


[[spec]]
name = "gain"
figure = "ota_loop.gain_db"
min = 60
