* ls_wm_lh33 static supply currents with A low (X0) and A high (X1)
* Run as `ngspice DECK` in a folder of its own that holds the kit's .spiceinit and
* build/schematic/ls_wm_lh33.spice, with PDK=ihp-sg13g2 because .spiceinit reads it.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include build/schematic/ls_wm_lh33.spice

* corner, tt as written (ss: mos_ss on both .lib lines, vddl=1.08 vddh=3.0, .temp 125)
.param vddl=1.2 vddh=3.3
.temp 25

* one cell and its own supplies per input state
VH0 vddh0 0 {vddh}
VL0 vddl0 0 {vddl}
X0 0 y0 vddl0 vddh0 0 ls_wm_lh33
VH1 vddh1 0 {vddh}
VL1 vddl1 0 {vddl}
VA1 a1 0 {vddl}
X1 a1 y1 vddl1 vddh1 0 ls_wm_lh33

.control
set num_threads=1
op
let vddh_a0 = -i(vh0)
let vddl_a0 = -i(vl0)
let vddh_a1 = -i(vh1)
let vddl_a1 = -i(vl1)
echo "A low"
print v(y0) v(x0.ab) v(x0.n1) v(x0.n2) v(x0.n3)
print vddh_a0 vddl_a0
echo "A high"
print v(y1) v(x1.ab) v(x1.n1) v(x1.n2) v(x1.n3)
print vddh_a1 vddl_a1
quit
.endc

.end
