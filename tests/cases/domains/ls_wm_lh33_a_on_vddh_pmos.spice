* ls_wm_lh33 with A also on the gate of MP2, a PMOS on VDDH
.subckt ls_wm_lh33 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:B VDDH:B VSS:B
XMP3 AB A VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN3 AB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP2 N1 A VDDH VDDH sg13_hv_pmos w=0.3u l=0.4u ng=1 m=1
XMN1 N1 AB VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMP1 N3 N3 VDDH VDDH sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMP4 N2 N1 N3 VDDH sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMN2 N2 A VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMP5 Y N2 VDDH VDDH sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMN5 Y N2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends
