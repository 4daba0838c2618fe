* ls_dcvs_lh33 sizing study: settled-state switching at 1 MHz, 5 fF on Y, 50 ps input edges
* benches/run.sh runs it with corner.spice (models, supplies, temperature, period) and dut.spice, which
* holds one candidate's ls_dcvs_lh33. The deck's name tells run.sh no family, so BENCH_LIMITS must name
* signoff/lh33.limits.toml.
.param period=1u
.include corner.spice
.include dut.spice

VH vddh 0 {vddh}
VL vddl 0 {vddl}
VS vss 0 0

* A holds low from the operating point for ten periods and then high for ten, because a lowest
* VDDL is judged on the first edge after a settled state. Three full periods follow.
VA a 0 pwl(0 0
+ {10*period} 0 {10*period+edge} {vddl}
+ {20*period} {vddl} {20*period+edge} 0
+ {20.5*period} 0 {20.5*period+edge} {vddl}
+ {21*period} {vddl} {21*period+edge} 0
+ {21.5*period} 0 {21.5*period+edge} {vddl}
+ {22*period} {vddl} {22*period+edge} 0
+ {22.5*period} 0 {22.5*period+edge} {vddl}
+ {23*period} {vddl} {23*period+edge} 0)
X1 a y vddl vddh vss ls_dcvs_lh33
CL y vss 5f

* first edges after the holds
.meas tran first_rise_delay trig v(a) val={vddl/2} rise=1 targ v(y) val={vddh/2} rise=1
.meas tran first_fall_delay trig v(a) val={vddl/2} fall=1 targ v(y) val={vddh/2} fall=1
.meas tran first_rise_level max v(y) from={10*period} to={10.5*period}
.meas tran first_fall_level min v(y) from={20*period} to={20.5*period}

* Y must enter its band (0.9 VDDH high, 0.1 VDDH low) in every half period. A measure that finds
* no crossing in its window fails, and run.sh then exits 1.
.meas tran band_rise_1 when v(y)={0.9*vddh} rise=1 from={10*period} to={10.5*period}
.meas tran band_fall_1 when v(y)={0.1*vddh} fall=1 from={20*period} to={20.5*period}
.meas tran band_rise_2 when v(y)={0.9*vddh} rise=1 from={20.5*period} to={21*period}
.meas tran band_fall_2 when v(y)={0.1*vddh} fall=1 from={21*period} to={21.5*period}
.meas tran band_rise_3 when v(y)={0.9*vddh} rise=1 from={21.5*period} to={22*period}
.meas tran band_fall_3 when v(y)={0.1*vddh} fall=1 from={22*period} to={22.5*period}
.meas tran band_rise_4 when v(y)={0.9*vddh} rise=1 from={22.5*period} to={23*period}
.meas tran band_fall_4 when v(y)={0.1*vddh} fall=1 from={23*period} to={23.5*period}

.save v(a) v(y)
.tran {period/4000} {23.5*period} 0 {period/1000}

.control
set num_threads=1
run
quit
.endc

.end
