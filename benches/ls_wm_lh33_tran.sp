* ls_wm_lh33 transient testbench, 10 fF on Y, 50 ps input edges
* Run as `ngspice DECK` in a folder of its own that holds the kit's .spiceinit and
* build/schematic/ls_wm_lh33.spice, with PDK=ihp-sg13g2 because .spiceinit reads it.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include build/schematic/ls_wm_lh33.spice

* corner and stimulus, tt as written (ss: mos_ss on both .lib lines, vddl=1.08 vddh=3.0, .temp 125)
.param vddl=1.2 vddh=3.3
.param period=100n edge=50p
.temp 25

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

.tran 10p {3*period}

.control
set num_threads=1
run
quit
.endc

.end
