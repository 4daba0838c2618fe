* study deck: current of a 1 um wide lv diode against its length, with the gate at vddl
* benches/run.sh runs it with corner.spice (models, supplies, temperature); it does not use the cell.
* It belongs to no family, so run.sh takes its corners only from the limits file that BENCH_LIMITS names.
.include corner.spice

VN13 dn13 0 {vddl}
XN13 dn13 dn13 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
VN25 dn25 0 {vddl}
XN25 dn25 dn25 0 0 sg13_lv_nmos w=1u l=0.25u ng=1 m=1
VN40 dn40 0 {vddl}
XN40 dn40 dn40 0 0 sg13_lv_nmos w=1u l=0.40u ng=1 m=1
VN70 dn70 0 {vddl}
XN70 dn70 dn70 0 0 sg13_lv_nmos w=1u l=0.70u ng=1 m=1

* PMOS diodes with their source and bulk at vddl
VP13 sp13 0 {vddl}
XP13 0 0 sp13 sp13 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
VP25 sp25 0 {vddl}
XP25 0 0 sp25 sp25 sg13_lv_pmos w=1u l=0.25u ng=1 m=1
VP40 sp40 0 {vddl}
XP40 0 0 sp40 sp40 sg13_lv_pmos w=1u l=0.40u ng=1 m=1
VP70 sp70 0 {vddl}
XP70 0 0 sp70 sp70 sg13_lv_pmos w=1u l=0.70u ng=1 m=1

.control
set num_threads=1
op
let nmos_l013 = -i(vn13)
let nmos_l025 = -i(vn25)
let nmos_l040 = -i(vn40)
let nmos_l070 = -i(vn70)
let pmos_l013 = -i(vp13)
let pmos_l025 = -i(vp25)
let pmos_l040 = -i(vp40)
let pmos_l070 = -i(vp70)
print nmos_l013 nmos_l025 nmos_l040 nmos_l070
print pmos_l013 pmos_l025 pmos_l040 pmos_l070
quit
.endc

.end
