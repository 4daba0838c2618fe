* stand-in for ls_hl33 in the bench tests: a thick-oxide inverter on VDDL driving an lv inverter
.subckt ls_hl33 A Y VDDL VDDH VSS
XMP1 AB A VDDL VDDL sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XMN1 AB A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
XMP2 Y AB VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN2 Y AB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends
