* ls_hl33 with the input inverter's gates on AX, so A gates nothing
.subckt ls_hl33 A Y VDDL VDDH VSS
*.PININFO A:I Y:O VDDL:B VDDH:B VSS:B
XMP1 AN AX VDDL VDDL sg13_hv_pmos w=0.42u l=0.4u ng=1 m=1
XMN1 AN AX VSS VSS sg13_hv_nmos w=0.56u l=0.45u ng=1 m=1
XMP2 Y AN VDDL VDDL sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XMN2 Y AN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
.ends
