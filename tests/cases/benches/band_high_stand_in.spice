* stand-in for the end-level tests of the settled benches: Y follows A at full swing and, in the
* fourth high half period, drifts to the share of its supply that the other supply gives in volts
.subckt ls_wm_lh33 A Y VDDL VDDH VSS
VDRIFT drift VSS pwl(0 0 {22.6*period} 0 {22.7*period} {vddl-1} {23*period} {vddl-1} {23*period+edge} 0)
BY out VSS V=v(VDDH)*(v(A)/v(VDDL)+v(drift))
RY out Y 20k
.ends
.subckt ls_dcvs_lh33 A Y VDDL VDDH VSS
VDRIFT drift VSS pwl(0 0 {22.6*period} 0 {22.7*period} {vddl-1} {23*period} {vddl-1} {23*period+edge} 0)
BY out VSS V=v(VDDH)*(v(A)/v(VDDL)+v(drift))
RY out Y 20k
.ends
.subckt ls_wm_lh12 A Y VDDL VDDH VSS
VDRIFT drift VSS pwl(0 0 {22.6*period} 0 {22.7*period} {vddl-1} {23*period} {vddl-1} {23*period+edge} 0)
BY out VSS V=v(VDDH)*(v(A)/v(VDDL)+v(drift))
RY out Y 20k
.ends
.subckt ls_hl33 A Y VDDL VDDH VSS
VDRIFT drift VSS pwl(0 0 {22.6*period} 0 {22.7*period} {vddh-1} {23*period} {vddh-1} {23*period+edge} 0)
BY out VSS V=v(VDDL)*(v(A)/v(VDDH)+v(drift))
RY out Y 20k
.ends
