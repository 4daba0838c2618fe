* study deck: off current of 1 um wide lv devices against length, with the gate at the source and vddh across
* benches/run.sh runs it with corner.spice (models, supplies, temperature); it does not use the cell.
.include corner.spice

VD vd 0 {vddh}
VN13 dn13 vd 0
XN13 dn13 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VN20 dn20 vd 0
XN20 dn20 0 0 0 sg13_lv_nmos w=1u l=0.20u ng=1 m=1
VN25 dn25 vd 0
XN25 dn25 0 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
VN40 dn40 vd 0
XN40 dn40 0 0 0 sg13_lv_nmos w=1u l=0.40u ng=1 m=1
VN70 dn70 vd 0
XN70 dn70 0 0 0 sg13_lv_nmos w=1u l=0.70u ng=1 m=1

* PMOS with source, gate and bulk at vddh and the drain at VSS
VP13 sp13 vd 0
XP13 0 sp13 sp13 sp13 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
VP20 sp20 vd 0
XP20 0 sp20 sp20 sp20 sg13_lv_pmos w=1u l=0.20u ng=1 m=1
VP25 sp25 vd 0
XP25 0 sp25 sp25 sp25 sg13_lv_pmos w=1u l=0.25u ng=1 m=1
VP40 sp40 vd 0
XP40 0 sp40 sp40 sp40 sg13_lv_pmos w=1u l=0.40u ng=1 m=1
VP70 sp70 vd 0
XP70 0 sp70 sp70 sp70 sg13_lv_pmos w=1u l=0.70u ng=1 m=1

* two NMOS in series, both gates at VSS
VS13 ds13 vd 0
XS13A ds13 0 mid13 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XS13B mid13 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VS40 ds40 vd 0
XS40A ds40 0 mid40 0 sg13_lv_nmos w=1u l=0.40u ng=1 m=1
XS40B mid40 0 0 0 sg13_lv_nmos w=1u l=0.40u ng=1 m=1

.control
set num_threads=1
op

* off currents in nA, drawn from vddh
let nmos_l013 = -1e9 * i(vn13)
let nmos_l020 = -1e9 * i(vn20)
let nmos_l025 = -1e9 * i(vn25)
let nmos_l040 = -1e9 * i(vn40)
let nmos_l070 = -1e9 * i(vn70)
let nmos_l013_stack = -1e9 * i(vs13)
let nmos_l040_stack = -1e9 * i(vs40)
let pmos_l013 = -1e9 * i(vp13)
let pmos_l020 = -1e9 * i(vp20)
let pmos_l025 = -1e9 * i(vp25)
let pmos_l040 = -1e9 * i(vp40)
let pmos_l070 = -1e9 * i(vp70)
print nmos_l013 nmos_l020 nmos_l025 nmos_l040 nmos_l070
print nmos_l013_stack nmos_l040_stack
print pmos_l013 pmos_l020 pmos_l025 pmos_l040 pmos_l070
quit
.endc

.end
