# an unterminated table header
kind = "cells"

[[corner]
name = "tt"
process = "tt"
vdd = 3.3
