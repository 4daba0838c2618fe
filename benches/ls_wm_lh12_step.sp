* ls_wm_lh12 single-step bench for the delays, output levels and static currents
* benches/run.sh runs it with corner.spice (models, supplies, temperature) and dut.spice.
* Each input level is held 10 us, so the edges start from settled states.
.include corner.spice
.include dut.spice

VH vddh 0 {vddh}
VL vddl 0 {vddl}
VA a 0 pwl(0 0 10u 0 10.00005u {vddl} 20u {vddl} 20.00005u 0 30u 0)
X1 a y vddl vddh 0 ls_wm_lh12
CL y 0 10f

* crossing times of each edge, then their differences
.meas tran a_up when v(a)={vddl/2} rise=1
.meas tran y_up when v(y)={vddh/2} rise=1
.meas tran a_down when v(a)={vddl/2} fall=1
.meas tran y_down when v(y)={vddh/2} fall=1
.meas tran step_rise_delay param='y_up-a_up'
.meas tran step_fall_delay param='y_down-a_down'

* Y at the end of each hold
.meas tran y_low_level max v(y) from=9u to=10u
.meas tran y_high_level min v(y) from=19u to=20u
.meas tran y_low_again_level max v(y) from=29u to=30u

* supply currents over the last microsecond of each state
.meas tran vddh_low avg i(VH) from=9u to=10u
.meas tran vddh_high avg i(VH) from=19u to=20u
.meas tran vddh_low_again avg i(VH) from=29u to=30u

.tran 1n 30u 0 0.2n

.control
set num_threads=1
run
quit
.endc

.end
