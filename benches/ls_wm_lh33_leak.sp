* off currents of the devices that leak from VDDH with A low, second source for the static current
* benches/run.sh runs it with corner.spice (models, supplies, temperature) and dut.spice.
* With A low, N2 and N3 sit near VDDH, so MN2 holds VDDH off across its channel, and MP2 and
* MP5 see almost no gate drive. Each device is biased alone as in the cell.
.include corner.spice

.param vn=3.2675
VH vddh 0 {vddh}
VN n 0 {vn}
XMN2 n 0 0 0 sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMP2 0 n vddh vddh sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XMP5 0 n vddh vddh sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1

.control
set num_threads=1
op
let mn2_off = -i(vn)
let pmos_off = -i(vh)
print mn2_off pmos_off
quit
.endc

.end
