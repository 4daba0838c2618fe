* study deck: static current of the kit's sg13g2_inv_1 on VDDH, with A low and with A high
* benches/run.sh runs it with corner.spice and the kit's sg13g2_stdcell.spice as dut.spice.
.include corner.spice
.include dut.spice

VH0 vdd0 0 {vddh}
X0 y0 0 vdd0 0 sg13g2_inv_1
VH1 vdd1 0 {vddh}
VA1 a1 0 {vddh}
X1 y1 a1 vdd1 0 sg13g2_inv_1

.control
set num_threads=1
op

* currents in nA, Y in V
let vdd_a_low = -1e9 * i(vh0)
let vdd_a_high = -1e9 * i(vh1)
let nmos_a_low = 1e9 * abs(@n.x0.xn0.nsg13_lv_nmos[ids])
let pmos_a_high = 1e9 * abs(@n.x1.xp0.nsg13_lv_pmos[ids])
let y_a_low = v(y0)
let y_a_high = v(y1)
print vdd_a_low vdd_a_high nmos_a_low pmos_a_high y_a_low y_a_high
quit
.endc

.end
