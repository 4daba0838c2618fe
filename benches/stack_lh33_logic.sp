* stack_lh33 logic: four shifters through a 4-bit count, every output judged at the end of every vector
.param hold=6n edge=0.1n

* supplies
VH vddh 0 {vdd}
VL vddl 0 {vddl}
VS vss 0 0

* A_i toggles every 2^i vectors, so any two inputs differ in some vector and an output that
* follows the wrong input is caught. A 17th vector (0000) gives A_3 its falling edge.
VA0 a0 0 pulse(0 {vddl} {hold} {edge} {edge} {hold-edge} {2*hold})
VA1 a1 0 pulse(0 {vddl} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
VA2 a2 0 pulse(0 {vddl} {4*hold} {edge} {edge} {4*hold-edge} {8*hold})
VA3 a3 0 pulse(0 {vddl} {8*hold} {edge} {edge} {8*hold-edge} {16*hold})

X1 a0 y0 a1 y1 a2 y2 a3 y3 vddl vddh vss stack_lh33
C0 y0 vss 10f
C1 y1 vss 10f
C2 y2 vss 10f
C3 y3 vss 10f

* The strobe is open from 0.8 to 0.95 of each vector. The slowest output enters its 10% band
* 1.7 ns after its input edge (the first rise at sf_hot),
* so it has settled well before the strobe opens.
VW strobe 0 pulse(0 1 {0.8*hold} 1p 1p {0.15*hold} {hold})

* Y_i as a share of VDDH inside the strobe, split by the level of A_i. Outside the strobe the
* low side reads 0 and the high side 1, so they never set the extremes.
BL0 low0 0 v = (v(strobe) > 0.5 && v(a0) < {vddl/2}) ? v(y0)/{vdd} : 0
BL1 low1 0 v = (v(strobe) > 0.5 && v(a1) < {vddl/2}) ? v(y1)/{vdd} : 0
BL2 low2 0 v = (v(strobe) > 0.5 && v(a2) < {vddl/2}) ? v(y2)/{vdd} : 0
BL3 low3 0 v = (v(strobe) > 0.5 && v(a3) < {vddl/2}) ? v(y3)/{vdd} : 0
BH0 high0 0 v = (v(strobe) > 0.5 && v(a0) > {vddl/2}) ? v(y0)/{vdd} : 1
BH1 high1 0 v = (v(strobe) > 0.5 && v(a1) > {vddl/2}) ? v(y1)/{vdd} : 1
BH2 high2 0 v = (v(strobe) > 0.5 && v(a2) > {vddl/2}) ? v(y2)/{vdd} : 1
BH3 high3 0 v = (v(strobe) > 0.5 && v(a3) > {vddl/2}) ? v(y3)/{vdd} : 1

* per bit
.meas tran y_low_max_0 max v(low0)
.meas tran y_low_max_1 max v(low1)
.meas tran y_low_max_2 max v(low2)
.meas tran y_low_max_3 max v(low3)
.meas tran y_high_min_0 min v(high0)
.meas tran y_high_min_1 min v(high1)
.meas tran y_high_min_2 min v(high2)
.meas tran y_high_min_3 min v(high3)

* share of the run with the strobe open, so that a strobe that never opens cannot pass
.meas tran strobe_share avg v(strobe)

* whole array
.meas tran y_low_max param='max(max(y_low_max_0, y_low_max_1), max(y_low_max_2, y_low_max_3))'
.meas tran y_high_min param='min(min(y_high_min_0, y_high_min_1), min(y_high_min_2, y_high_min_3))'

.tran {hold/600} {17*hold}

.end
