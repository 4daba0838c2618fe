v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_dcvs_lh33: VDDL to VDDH conventional DCVS level shifter, cross-coupled PMOS over two pull-downs.
w is the width of all ng fingers together, as the kit models take it.} -560 340 0 0 0.3 0.3 {}
N -320 -40 -360 -40 {lab=A}
N -280 -40 -200 -40 {lab=VDDL}
N -280 -70 -280 -110 {lab=VDDL}
N -280 -10 -280 30 {lab=AB}
N -320 200 -360 200 {lab=A}
N -280 200 -200 200 {lab=VSS}
N -280 170 -280 130 {lab=AB}
N -280 230 -280 270 {lab=VSS}
N 40 -280 0 -280 {lab=N2}
N 80 -280 160 -280 {lab=VDDH}
N 80 -310 80 -350 {lab=VDDH}
N 80 -250 80 -210 {lab=N1}
N 40 200 0 200 {lab=A}
N 80 200 160 200 {lab=VSS}
N 80 170 80 130 {lab=N1}
N 80 230 80 270 {lab=VSS}
N 400 -280 360 -280 {lab=N1}
N 440 -280 520 -280 {lab=VDDH}
N 440 -310 440 -350 {lab=VDDH}
N 440 -250 440 -210 {lab=N2}
N 400 200 360 200 {lab=AB}
N 440 200 520 200 {lab=VSS}
N 440 170 440 130 {lab=N2}
N 440 230 440 270 {lab=VSS}
N 760 -40 720 -40 {lab=N1}
N 800 -40 880 -40 {lab=VDDH}
N 800 -70 800 -110 {lab=VDDH}
N 800 -10 800 30 {lab=Y}
N 760 200 720 200 {lab=N1}
N 800 200 880 200 {lab=VSS}
N 800 170 800 130 {lab=Y}
N 800 230 800 270 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -40 0 0 {name=MP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -280 0 0 {name=MP1
l=1.3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 200 0 0 {name=MN1
l=0.45u
w=1.12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -280 0 0 {name=MP2
l=1.3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MN2
l=0.45u
w=1.12u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -40 0 0 {name=MP5
l=0.4u
w=0.75u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 200 0 0 {name=MN5
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -360 -40 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} -200 -40 0 1 {name=l2 lab=VDDL}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l3 lab=VDDL}
C {devices/lab_pin.sym} -280 30 0 1 {name=l4 lab=AB}
C {devices/lab_pin.sym} -360 200 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} -200 200 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} -280 130 0 1 {name=l7 lab=AB}
C {devices/lab_pin.sym} -280 270 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l9 lab=N2}
C {devices/lab_pin.sym} 160 -280 0 1 {name=l10 lab=VDDH}
C {devices/lab_pin.sym} 80 -350 0 1 {name=l11 lab=VDDH}
C {devices/lab_pin.sym} 80 -210 0 1 {name=l12 lab=N1}
C {devices/lab_pin.sym} 0 200 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 160 200 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 80 130 0 1 {name=l15 lab=N1}
C {devices/lab_pin.sym} 80 270 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 360 -280 0 0 {name=l17 lab=N1}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l18 lab=VDDH}
C {devices/lab_pin.sym} 440 -350 0 1 {name=l19 lab=VDDH}
C {devices/lab_pin.sym} 440 -210 0 1 {name=l20 lab=N2}
C {devices/lab_pin.sym} 360 200 0 0 {name=l21 lab=AB}
C {devices/lab_pin.sym} 520 200 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 440 130 0 1 {name=l23 lab=N2}
C {devices/lab_pin.sym} 440 270 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 720 -40 0 0 {name=l25 lab=N1}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l26 lab=VDDH}
C {devices/lab_pin.sym} 800 -110 0 1 {name=l27 lab=VDDH}
C {devices/lab_pin.sym} 800 30 0 1 {name=l28 lab=Y}
C {devices/lab_pin.sym} 720 200 0 0 {name=l29 lab=N1}
C {devices/lab_pin.sym} 880 200 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 800 130 0 1 {name=l31 lab=Y}
C {devices/lab_pin.sym} 800 270 0 1 {name=l32 lab=VSS}
C {devices/ipin.sym} -560 -260 0 0 {name=p1 lab=A}
C {devices/opin.sym} -540 -220 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -540 -180 0 0 {name=p3 lab=VDDL}
C {devices/iopin.sym} -540 -140 0 0 {name=p4 lab=VDDH}
C {devices/iopin.sym} -540 -100 0 0 {name=p5 lab=VSS}
