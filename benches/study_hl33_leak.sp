* ls_hl33 off currents of MN1 and MP2 biased alone as the cell holds them with A low
* benches/run.sh runs it with corner.spice (models, supplies, temperature); it includes no cell.
.include corner.spice

* MN1 off: gate A at 0 V, drain AN at VDDL
VD1 d1 0 {vddl}
XMN1 d1 0 0 0 sg13_hv_nmos w=0.56u l=0.45u

* MP2 off: gate AN and source at VDDL, drain Y at 0 V
VL vddl 0 {vddl}
VD2 d2 0 0
XMP2 d2 vddl vddl vddl sg13_lv_pmos w=0.48u l=0.13u

* currents in nA, each positive as it flows through its device
.control
op
let mn1_off = -1e9 * i(vd1)
let mp2_off = 1e9 * i(vd2)
print mn1_off mp2_off
.endc

.end
