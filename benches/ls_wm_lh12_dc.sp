* ls_wm_lh12 static supply currents with A low (X0) and A high (X1)
* benches/run.sh runs it with corner.spice (models, supplies, temperature) and dut.spice.
.include corner.spice
.include dut.spice

* one cell and its own supplies per input state
VH0 vddh0 0 {vddh}
VL0 vddl0 0 {vddl}
X0 0 y0 vddl0 vddh0 0 ls_wm_lh12
VH1 vddh1 0 {vddh}
VL1 vddl1 0 {vddl}
VA1 a1 0 {vddl}
X1 a1 y1 vddl1 vddh1 0 ls_wm_lh12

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
