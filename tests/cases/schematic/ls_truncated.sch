v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ls_wm_lh33: VDDL to VDDH level shifter on a modified Wilson current mirror.
w is the width of all ng fingers together, as the kit models take it.} -560 340 0 0 0.3 0.3 {}
N -320 -40 -360 -40 {lab=A}
N -280 -40 -200 -40 {lab=VDDL}
N -280 -70 -280 -110 {lab=VDDL}
N -280 -10 -280 30 {lab=AB}
N -320 200 -360 200 {lab=A}
N -280 200 -200 200 {lab=VSS}
N -280 170 -280 130 {lab=AB}
N -280 230 -280 270 {lab=VSS}
N 40 -280 0 -280 {lab=N3}
N 80 -280 160 -280 {lab=VDDH}
N 80 -310 80 -350 {lab=VDDH}
N 80 -250 80 -210 {lab=N1}
N 40 200 0 200 {lab=AB}
N 80 200 160 200 {lab=VSS}
N 80 170 80 130 {lab=N1}
N 80 230 80 270 {lab=VSS}
N 400 -280 360 -280 {lab=N3}
N 440 -280 520 -280 {lab=VDDH}
N 440 -310 440 -350 {lab=VDDH}
N 440 -250 440 -210 {lab=N3}
N 400 -40 360 -40 {lab=N1}
N 440 -40 520 -40 {lab=VDDH}
N 440 -70 440 -110 {lab=N3}
N 440 -10 440 30 {lab=N2}
N 400 200 360 200 {lab=A}
N 440 200 520 200 {lab=VSS}
N 440 170 440 130 {lab=N2}
N 440 230 440 270 {lab=VSS}
N 760 -40 720 -40 {lab=N2}
N 800 -40 880 -40 {lab=VDDH}
N 800 -70 800 -110 {lab=VDDH}
N 800 -10 800 30 {lab=Y}
N 760 200 720 200 {lab=N2}
N 800 200 880 200 {lab=VSS}
N 800 170 800 130 {lab=Y}
N 800 230 800 270 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -40 0 0 {name=MP3
l=0.13u
w=0.3u
