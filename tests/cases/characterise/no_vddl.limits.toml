# the ss corner lacks its VDDL
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25
params = {vddl = 1.2}

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 125
