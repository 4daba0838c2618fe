* stand-in for ls_dcvs_lh33 in the bench tests: an lv inverter on VDDL, a thick-oxide DCVS latch and an output inverter on VDDH
.subckt ls_dcvs_lh33 A Y VDDL VDDH VSS
XMP0 AB A VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN0 AB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN1 N1 A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN2 N2 AB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XMP3 Y N1 VDDH VDDH sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMN3 Y N1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends
