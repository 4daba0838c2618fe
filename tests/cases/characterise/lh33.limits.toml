# lh33 corners for the harness and Liberty tests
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
params = {vddl = 1.08}

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 3.6
temp = -40
params = {vddl = 1.08}
