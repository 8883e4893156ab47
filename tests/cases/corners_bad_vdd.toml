# vdd is a string, not a number.
[[corner]]
name = "tt"
process = "tt"
vdd = "abc"
temp = 25
