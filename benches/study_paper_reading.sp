* study deck, not a signoff bench: ls_wm_lh33 as the prose of the paper reads, a netlist for run.sh
* Source: "An Area Efficient Sub-threshold Voltage Level Shifter using a Modified Wilson Current Mirror
* for Low Power Applications", sections 3 and 3.1 and Table 1. It takes the place of dut.spice, for
* example benches/run.sh ls_wm_lh33_dc.sp tt benches/study_paper_reading.sp vddl=0.5, so that every
* bench runs on it unchanged.
*
* In this reading MN1 draws the reference current from N3, the drain of the narrow diode MP1, and MP2
* drives N1, the source of MP4. MP4 takes A, the gate of MN2. The paper calls MP4 and MN2 a current
* output inverter with their drains shorted at N2, and an inverter shares its gate as well, so MP2's
* mirrored current is switched onto N2 by A. Note that MN1 and the diode MP1 conduct for as long as
* A stays low, which is the static path from VDDH of this reading. A swings only to VDDL, so MP4 never
* turns fully off, and with A high MN2 holds N2 low only because MP2 has no reference current then.
*
* Sizes keep the W/L of Table 1. Each length and width is scaled by our least length over 0.18 um
* (2.5 for thick NMOS, 2.22 for thick PMOS, 0.72 for thin-oxide), which gives MP2 to MP1 a W/L ratio
* of 12. MN3 would come out 0.13 um wide, below Act.a, so it is 0.15/1.35 with the same ratio. The
* table lists no output inverter, so MP5 and MN5 keep the sizes of our cell.
.subckt ls_wm_lh33 A Y VDDL VDDH VSS

* input inverter
XMP3 AB A VDDL VDDL sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XMN3 AB A VSS VSS sg13_lv_nmos w=0.15u l=1.35u ng=1 m=1

* reference and mirror
XMN1 N3 AB VSS VSS sg13_hv_nmos w=0.90u l=1.35u ng=1 m=1
XMP1 N3 N3 VDDH VDDH sg13_hv_pmos w=0.40u l=2.40u ng=1 m=1
XMP2 N1 N3 VDDH VDDH sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1

* current output inverter
XMP4 N2 A N1 VDDH sg13_hv_pmos w=0.40u l=0.40u ng=1 m=1
XMN2 N2 A VSS VSS sg13_hv_nmos w=0.45u l=0.45u ng=1 m=1

* output inverter
XMP5 Y N2 VDDH VDDH sg13_hv_pmos w=0.75u l=0.40u ng=1 m=1
XMN5 Y N2 VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
.ends
