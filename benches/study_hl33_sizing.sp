* study deck: ls_hl33 sizing candidates against the schematic netlist of the cell, 5 fF on Y, 50 ps input edges
* benches/run.sh runs it with corner.spice and dut.spice (the xschem netlist of ls_hl33), for example
* BENCH_LIMITS=signoff/lh33.limits.toml benches/run.sh study_hl33_sizing.sp fs_cold build/schematic/ls_hl33.spice
* Every candidate sees the same A, which holds low for ten periods and high for ten before three full
* periods, as in ls_wm_lh33_settled.sp. A swings to VDDH. The level measures never fail, and a candidate
* switches when its lowest high level is at least 0.9 and its highest low level at most 0.1 of VDDL.
* A candidate that never crosses VDDL/2 fails its delay measures, so run.sh exits 1, and the levels
* of the other candidates are still in the run folder's run.log.
.param period=1u
.include corner.spice
.include dut.spice

* one finger of MP1, lv inverter of the rows' full height
.subckt hl33_narrow A Y VDDL VDDH VSS
XMP1 AN A VDDL VDDL sg13_hv_pmos w=0.42u l=0.40u ng=1 m=1
XMN1 AN A VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMP2 Y AN VDDL VDDL sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XMN2 Y AN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends

* two fingers of MP1
.subckt hl33_double A Y VDDL VDDH VSS
XMP1 AN A VDDL VDDL sg13_hv_pmos w=0.84u l=0.40u ng=2 m=1
XMN1 AN A VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMP2 Y AN VDDL VDDL sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XMN2 Y AN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends

* one finger of MP1, small lv inverter
.subckt hl33_small A Y VDDL VDDH VSS
XMP1 AN A VDDL VDDL sg13_hv_pmos w=0.42u l=0.40u ng=1 m=1
XMN1 AN A VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMP2 Y AN VDDL VDDL sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMN2 Y AN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends

* narrow MN1
.subckt hl33_weak A Y VDDL VDDH VSS
XMP1 AN A VDDL VDDL sg13_hv_pmos w=0.42u l=0.40u ng=1 m=1
XMN1 AN A VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
XMP2 Y AN VDDL VDDL sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XMN2 Y AN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends

VH vddh 0 {vddh}
VL vddl 0 {vddl}
VS vss 0 0

VA a 0 pwl(0 0
+ {10*period} 0 {10*period+edge} {vddh}
+ {20*period} {vddh} {20*period+edge} 0
+ {20.5*period} 0 {20.5*period+edge} {vddh}
+ {21*period} {vddh} {21*period+edge} 0
+ {21.5*period} 0 {21.5*period+edge} {vddh}
+ {22*period} {vddh} {22*period+edge} 0
+ {22.5*period} 0 {22.5*period+edge} {vddh}
+ {23*period} {vddh} {23*period+edge} 0)

X0 a y0 vddl vddh vss ls_hl33
X1 a y1 vddl vddh vss hl33_narrow
X2 a y2 vddl vddh vss hl33_double
X3 a y3 vddl vddh vss hl33_small
X4 a y4 vddl vddh vss hl33_weak
C0 y0 vss 5f
C1 y1 vss 5f
C2 y2 vss 5f
C3 y3 vss 5f
C4 y4 vss 5f

* first edges after the holds, from A at VDDH/2 to Y at VDDL/2
.meas tran cell_rise_delay trig v(a) val={vddh/2} rise=1 targ v(y0) val={vddl/2} rise=1
.meas tran cell_fall_delay trig v(a) val={vddh/2} fall=1 targ v(y0) val={vddl/2} fall=1
.meas tran narrow_rise_delay trig v(a) val={vddh/2} rise=1 targ v(y1) val={vddl/2} rise=1
.meas tran narrow_fall_delay trig v(a) val={vddh/2} fall=1 targ v(y1) val={vddl/2} fall=1
.meas tran double_rise_delay trig v(a) val={vddh/2} rise=1 targ v(y2) val={vddl/2} rise=1
.meas tran double_fall_delay trig v(a) val={vddh/2} fall=1 targ v(y2) val={vddl/2} fall=1
.meas tran small_rise_delay trig v(a) val={vddh/2} rise=1 targ v(y3) val={vddl/2} rise=1
.meas tran small_fall_delay trig v(a) val={vddh/2} fall=1 targ v(y3) val={vddl/2} fall=1
.meas tran weak_rise_delay trig v(a) val={vddh/2} rise=1 targ v(y4) val={vddl/2} rise=1
.meas tran weak_fall_delay trig v(a) val={vddh/2} fall=1 targ v(y4) val={vddl/2} fall=1

* Y levels in every half period from the first edge on
.meas tran cell_h1 max v(y0) from={10*period} to={10.5*period}
.meas tran cell_h2 max v(y0) from={20.5*period} to={21*period}
.meas tran cell_h3 max v(y0) from={21.5*period} to={22*period}
.meas tran cell_h4 max v(y0) from={22.5*period} to={23*period}
.meas tran cell_l1 min v(y0) from={20*period} to={20.5*period}
.meas tran cell_l2 min v(y0) from={21*period} to={21.5*period}
.meas tran cell_l3 min v(y0) from={22*period} to={22.5*period}
.meas tran cell_l4 min v(y0) from={23*period} to={23.5*period}
.meas tran cell_high param='min(min(cell_h1, cell_h2), min(cell_h3, cell_h4))/vddl'
.meas tran cell_low param='max(max(cell_l1, cell_l2), max(cell_l3, cell_l4))/vddl'

.meas tran narrow_h1 max v(y1) from={10*period} to={10.5*period}
.meas tran narrow_h2 max v(y1) from={20.5*period} to={21*period}
.meas tran narrow_h3 max v(y1) from={21.5*period} to={22*period}
.meas tran narrow_h4 max v(y1) from={22.5*period} to={23*period}
.meas tran narrow_l1 min v(y1) from={20*period} to={20.5*period}
.meas tran narrow_l2 min v(y1) from={21*period} to={21.5*period}
.meas tran narrow_l3 min v(y1) from={22*period} to={22.5*period}
.meas tran narrow_l4 min v(y1) from={23*period} to={23.5*period}
.meas tran narrow_high param='min(min(narrow_h1, narrow_h2), min(narrow_h3, narrow_h4))/vddl'
.meas tran narrow_low param='max(max(narrow_l1, narrow_l2), max(narrow_l3, narrow_l4))/vddl'

.meas tran double_h1 max v(y2) from={10*period} to={10.5*period}
.meas tran double_h2 max v(y2) from={20.5*period} to={21*period}
.meas tran double_h3 max v(y2) from={21.5*period} to={22*period}
.meas tran double_h4 max v(y2) from={22.5*period} to={23*period}
.meas tran double_l1 min v(y2) from={20*period} to={20.5*period}
.meas tran double_l2 min v(y2) from={21*period} to={21.5*period}
.meas tran double_l3 min v(y2) from={22*period} to={22.5*period}
.meas tran double_l4 min v(y2) from={23*period} to={23.5*period}
.meas tran double_high param='min(min(double_h1, double_h2), min(double_h3, double_h4))/vddl'
.meas tran double_low param='max(max(double_l1, double_l2), max(double_l3, double_l4))/vddl'

.meas tran small_h1 max v(y3) from={10*period} to={10.5*period}
.meas tran small_h2 max v(y3) from={20.5*period} to={21*period}
.meas tran small_h3 max v(y3) from={21.5*period} to={22*period}
.meas tran small_h4 max v(y3) from={22.5*period} to={23*period}
.meas tran small_l1 min v(y3) from={20*period} to={20.5*period}
.meas tran small_l2 min v(y3) from={21*period} to={21.5*period}
.meas tran small_l3 min v(y3) from={22*period} to={22.5*period}
.meas tran small_l4 min v(y3) from={23*period} to={23.5*period}
.meas tran small_high param='min(min(small_h1, small_h2), min(small_h3, small_h4))/vddl'
.meas tran small_low param='max(max(small_l1, small_l2), max(small_l3, small_l4))/vddl'

.meas tran weak_h1 max v(y4) from={10*period} to={10.5*period}
.meas tran weak_h2 max v(y4) from={20.5*period} to={21*period}
.meas tran weak_h3 max v(y4) from={21.5*period} to={22*period}
.meas tran weak_h4 max v(y4) from={22.5*period} to={23*period}
.meas tran weak_l1 min v(y4) from={20*period} to={20.5*period}
.meas tran weak_l2 min v(y4) from={21*period} to={21.5*period}
.meas tran weak_l3 min v(y4) from={22*period} to={22.5*period}
.meas tran weak_l4 min v(y4) from={23*period} to={23.5*period}
.meas tran weak_high param='min(min(weak_h1, weak_h2), min(weak_h3, weak_h4))/vddl'
.meas tran weak_low param='max(max(weak_l1, weak_l2), max(weak_l3, weak_l4))/vddl'

.save v(a) v(y0) v(y1) v(y2) v(y3) v(y4)
.tran {period/4000} {23.5*period} 0 {period/1000}

.control
set num_threads=1
run
quit
.endc

.end
