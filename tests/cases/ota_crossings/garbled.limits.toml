# Corners
[[corner]
name = "typical"
process = "tt"
vdd = 1.2
temp = 37

[[spec]]
name = "input_noise"
figure = "noise.vin_nv"
max = 30.0
