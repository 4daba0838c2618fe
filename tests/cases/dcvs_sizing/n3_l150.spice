* ls_dcvs_lh33 sizing candidate: MN1 and MN2 3 x 0.56/0.45 um, MP1 and MP2 0.30/1.50 um
.subckt ls_dcvs_lh33 A Y VDDL VDDH VSS
XMP3 AB A VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN3 AB A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN1 N1 A VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMN2 N2 AB VSS VSS sg13_hv_nmos w=1.68u l=0.45u ng=3 m=1
XMP1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1 m=1
XMP2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.3u l=1.5u ng=1 m=1
XMP5 Y N1 VDDH VDDH sg13_hv_pmos w=0.75u l=0.4u ng=1 m=1
XMN5 Y N1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
.ends
