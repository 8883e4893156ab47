# The tt corner has a line that is no key = value.
[[corner]]
name = "tt"
process = "tt"
vdd 1.8
temp = 25
