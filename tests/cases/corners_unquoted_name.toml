# The tt corner's name has no quotes.
[[corner]]
name = tt
process = "tt"
vdd = 1.8
temp = 25
