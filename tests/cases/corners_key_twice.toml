# The tt corner gives vdd twice.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
vdd = 1.6
temp = 25
