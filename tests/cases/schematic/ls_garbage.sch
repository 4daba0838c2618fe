v {xschem version=3.4.7 file_version=1.2}
this line is not xschem syntax {{ C {broken
N 0 0 {lab=
