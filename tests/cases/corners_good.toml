# Two corners with figures unlike the locked file's, between other tables.
kind = "cells"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.75   # a comment after a value
temp = -40

[[spec]]
name = "not_a_corner"
max = 0

[[corner]]
name = "slow"
process = "ss"
vdd = 1.5
temp = 1.25e2
