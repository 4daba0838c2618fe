* ls_wm_lh33 transient testbench, 10 fF on Y, 50 ps input edges
* benches/run.sh runs it with corner.spice (models, supplies, temperature, period) and dut.spice.
.param period=100n
.include corner.spice
.include dut.spice

VH vddh 0 {vddh}
VL vddl 0 {vddl}
VS vss 0 0
VA a 0 pulse(0 {vddl} {period/2} {edge} {edge} {period/2-edge} {period})
X1 a y vddl vddh vss ls_wm_lh33
CL y vss 10f

* second rising and falling edges, levels settled just before each edge
.meas tran rise_delay trig v(a) val={vddl/2} rise=2 targ v(y) val={vddh/2} rise=2
.meas tran fall_delay trig v(a) val={vddl/2} fall=2 targ v(y) val={vddh/2} fall=2
.meas tran y_low find v(y) at={1.5*period-1n}
.meas tran y_high find v(y) at={2*period-1n}
.meas tran y_min min v(y) from={period} to={3*period}
.meas tran y_max max v(y) from={period} to={3*period}

* maximum step a fixed share of the period, so that every rate costs the same points
.tran {period/2000} {3*period} 0 {period/500}

.control
set num_threads=1
run
quit
.endc

.end
