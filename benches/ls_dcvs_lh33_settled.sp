* ls_dcvs_lh33 settled-state bench for the lowest VDDL, 5 fF on Y, 50 ps input edges
* benches/run.sh runs it with corner.spice (models, supplies, temperature, period) and dut.spice.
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

* ends of the half periods, just before the next input edge
.param rise_end_1={10.5*period-edge} rise_end_2={21*period-edge}
+ rise_end_3={22*period-edge} rise_end_4={23*period-edge}
+ fall_end_1={20.5*period-edge} fall_end_2={21.5*period-edge}
+ fall_end_3={22.5*period-edge} fall_end_4={23.5*period-edge} snap=1p

* Y as a share of its supply, and the band edges at the end of each half period
* Each band edge leaves its rail (2 high, -1 low) for only 2 ps around the end of a half period.
* Y cannot move that far so fast, so it meets the edge there only when it is inside its band.
BSHARE y_share 0 V=v(y)/vddh
VHIGH band_high 0 pwl(0 2
+ {rise_end_1-snap} 2 {rise_end_1} 0.9 {rise_end_1+snap} 2
+ {rise_end_2-snap} 2 {rise_end_2} 0.9 {rise_end_2+snap} 2
+ {rise_end_3-snap} 2 {rise_end_3} 0.9 {rise_end_3+snap} 2
+ {rise_end_4-snap} 2 {rise_end_4} 0.9 {rise_end_4+snap} 2)
VLOW band_low 0 pwl(0 -1
+ {fall_end_1-snap} -1 {fall_end_1} 0.1 {fall_end_1+snap} -1
+ {fall_end_2-snap} -1 {fall_end_2} 0.1 {fall_end_2+snap} -1
+ {fall_end_3-snap} -1 {fall_end_3} 0.1 {fall_end_3+snap} -1
+ {fall_end_4-snap} -1 {fall_end_4} 0.1 {fall_end_4+snap} -1)

* Y must enter its band (0.9 VDDH high, 0.1 VDDH low) in every half period and still be inside
* it at the end. A measure that finds no crossing in its window fails, and run.sh then exits 1.
.meas tran band_rise_1 when v(y)={0.9*vddh} rise=1 from={10*period} to={10.5*period}
.meas tran end_rise_1 find v(y_share) at={rise_end_1}
.meas tran end_band_rise_1 when v(y_share)=v(band_high) cross=1 from={rise_end_1-snap} to={rise_end_1+snap}

.meas tran band_fall_1 when v(y)={0.1*vddh} fall=1 from={20*period} to={20.5*period}
.meas tran end_fall_1 find v(y_share) at={fall_end_1}
.meas tran end_band_fall_1 when v(y_share)=v(band_low) cross=1 from={fall_end_1-snap} to={fall_end_1+snap}

.meas tran band_rise_2 when v(y)={0.9*vddh} rise=1 from={20.5*period} to={21*period}
.meas tran end_rise_2 find v(y_share) at={rise_end_2}
.meas tran end_band_rise_2 when v(y_share)=v(band_high) cross=1 from={rise_end_2-snap} to={rise_end_2+snap}

.meas tran band_fall_2 when v(y)={0.1*vddh} fall=1 from={21*period} to={21.5*period}
.meas tran end_fall_2 find v(y_share) at={fall_end_2}
.meas tran end_band_fall_2 when v(y_share)=v(band_low) cross=1 from={fall_end_2-snap} to={fall_end_2+snap}

.meas tran band_rise_3 when v(y)={0.9*vddh} rise=1 from={21.5*period} to={22*period}
.meas tran end_rise_3 find v(y_share) at={rise_end_3}
.meas tran end_band_rise_3 when v(y_share)=v(band_high) cross=1 from={rise_end_3-snap} to={rise_end_3+snap}

.meas tran band_fall_3 when v(y)={0.1*vddh} fall=1 from={22*period} to={22.5*period}
.meas tran end_fall_3 find v(y_share) at={fall_end_3}
.meas tran end_band_fall_3 when v(y_share)=v(band_low) cross=1 from={fall_end_3-snap} to={fall_end_3+snap}

.meas tran band_rise_4 when v(y)={0.9*vddh} rise=1 from={22.5*period} to={23*period}
.meas tran end_rise_4 find v(y_share) at={rise_end_4}
.meas tran end_band_rise_4 when v(y_share)=v(band_high) cross=1 from={rise_end_4-snap} to={rise_end_4+snap}

.meas tran band_fall_4 when v(y)={0.1*vddh} fall=1 from={23*period} to={23.5*period}
.meas tran end_fall_4 find v(y_share) at={fall_end_4}
.meas tran end_band_fall_4 when v(y_share)=v(band_low) cross=1 from={fall_end_4-snap} to={fall_end_4+snap}

.save v(a) v(y) v(y_share) v(band_high) v(band_low)
.tran {period/4000} {23.5*period} 0 {period/1000}

.control
set num_threads=1
run
quit
.endc

.end
