v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_hl33: VDDH to VDDL level shifter, a thick-oxide inverter on VDDL followed by an lv inverter.
MP1 has its body on VDDL, because it sits in the VDDL NWell.} -560 340 0 0 0.3 0.3 {}
N -40 -40 -80 -40 {lab=A}
N 0 -40 80 -40 {lab=VDDL}
N 0 -70 0 -110 {lab=VDDL}
N 0 -10 0 30 {lab=AN}
N -40 200 -80 200 {lab=A}
N 0 200 80 200 {lab=VSS}
N 0 170 0 130 {lab=AN}
N 0 230 0 270 {lab=VSS}
N 320 -40 280 -40 {lab=AN}
N 360 -40 440 -40 {lab=VDDL}
N 360 -70 360 -110 {lab=VDDL}
N 360 -10 360 30 {lab=Y}
N 320 200 280 200 {lab=AN}
N 360 200 440 200 {lab=VSS}
N 360 170 360 130 {lab=Y}
N 360 230 360 270 {lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -40 0 0 {name=MP1
l=0.4u
w=0.42u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 200 0 0 {name=MN1
l=0.45u
w=0.56u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -40 0 0 {name=MP2
l=0.13u
w=0.48u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=MN2
l=0.13u
w=0.42u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l2 lab=VDDL}
C {devices/lab_pin.sym} 0 -110 0 1 {name=l3 lab=VDDL}
C {devices/lab_pin.sym} 0 30 0 1 {name=l4 lab=AN}
C {devices/lab_pin.sym} -80 200 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 80 200 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 0 130 0 1 {name=l7 lab=AN}
C {devices/lab_pin.sym} 0 270 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l9 lab=AN}
C {devices/lab_pin.sym} 440 -40 0 1 {name=l10 lab=VDDL}
C {devices/lab_pin.sym} 360 -110 0 1 {name=l11 lab=VDDL}
C {devices/lab_pin.sym} 360 30 0 1 {name=l12 lab=Y}
C {devices/lab_pin.sym} 280 200 0 0 {name=l13 lab=AN}
C {devices/lab_pin.sym} 440 200 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 360 130 0 1 {name=l15 lab=Y}
C {devices/lab_pin.sym} 360 270 0 1 {name=l16 lab=VSS}
C {devices/ipin.sym} -560 -260 0 0 {name=p1 lab=A}
C {devices/opin.sym} -540 -220 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -540 -180 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} -540 -140 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} -540 -100 0 0 {name=p5 lab=VSS}
