* iso_lo33 DC transfer from A to Y, unloaded, with A swept up and down over its whole range

* benches/input_levels.py reads both sweeps from the run folder and judges them against the input
* and output levels that the family's Liberty of the corner declares for the pins of iso_lo33
.csparam a_end={vdd}

VH vddh 0 {vdd}
VL vddl 0 {vddl}
VA a 0 0
X0 a y vddl vddh 0 iso_lo33

.save v(a) v(y)

* each file holds a header of names, the sweep's own scale first, then A and Y in volts
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc va 0 $&a_end 1m
let a = v(a)
let y = v(y)
wrdata levels_up.txt a y
dc va $&a_end 0 -1m
let a = v(a)
let y = v(y)
wrdata levels_down.txt a y
.endc

.end
