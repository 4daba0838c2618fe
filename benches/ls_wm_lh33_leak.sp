* off currents of the devices that leak from VDDH with A low, second source for the static current
* benches/run.sh runs it with corner.spice (models, supplies, temperature) and dut.spice.
* With A low, N2 and N3 sit just below VDDH, so MN2 holds almost VDDH off across its channel, and
* MP2 and MP5 see almost no gate drive. Each device is biased alone at the levels of the cell.
.include corner.spice
.include dut.spice

* whole cell with A low
VH0 vddh0 0 {vddh}
VL0 vddl0 0 {vddl}
X0 0 y0 vddl0 vddh0 0 ls_wm_lh33

* devices alone
VH vddh 0 {vddh}
VN2 n2 0 {vddh}
VN3 n3 0 {vddh}
XMN2 n2 0 0 0 sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMP2 0 n3 vddh vddh sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XMP5 0 n2 vddh vddh sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1

* The drop of N2 and N3 below VDDH ranges from tens to hundreds of millivolts across the corners,
* and the PMOS off currents follow it exponentially, so we copy both levels from the whole cell at
* the same corner before the devices are solved.
.control
set num_threads=1
op
let n2_level = v(x0.n2)
let n3_level = v(x0.n3)
let cell_off = -i(vh0)
print n2_level n3_level cell_off
alter vn2 dc = n2_level
alter vn3 dc = n3_level
op
let mn2_off = -i(vn2)
let pmos_off = -i(vh)
print mn2_off pmos_off
quit
.endc

.end
