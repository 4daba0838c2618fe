* ls_hl33 delays and Y transitions, 10 fF on Y, input ramps of 0.02 ns from 20% to 80%
* benches/run.sh runs it with corner.spice (models, supplies, temperature) and dut.spice.
.include corner.spice
.include dut.spice

* edge timing
.param ramp={0.02n/0.6} start=0.2n span=10n

* A swings to VDDH and rises with rising=1, falls with rising=0
.param rising=1
.param a_before={(1-rising)*vddh} a_after={rising*vddh}

* thresholds, as vectors for the measures of the control section; each pin at its own supply
.csparam a_mid={vddh/2}
.csparam y_mid={vddl/2}
.csparam y_low={0.2*vddl}
.csparam y_high={0.8*vddl}

VH vddh 0 {vddh}
VL vddl 0 {vddl}
VA a 0 pwl(0 {a_before} {start} {a_before} {start+ramp} {a_after})
X1 a y vddl vddh 0 ls_hl33
CL y 0 10f

.save v(a) v(y)
.tran {span/5000} {span} 0 {span/5000}

.control
set num_threads=1

* rising edge from the operating point with A low
run
meas tran delay_rise trig v(a) val=$&a_mid rise=1 targ v(y) val=$&y_mid rise=1
meas tran transition_rise trig v(y) val=$&y_low rise=1 targ v(y) val=$&y_high rise=1

* falling edge from the operating point with A high
alterparam rising=0
reset
run
meas tran delay_fall trig v(a) val=$&a_mid fall=1 targ v(y) val=$&y_mid fall=1
meas tran transition_fall trig v(y) val=$&y_high fall=1 targ v(y) val=$&y_low fall=1
quit
.endc

.end
