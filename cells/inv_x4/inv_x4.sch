v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -100 40 -80 {lab=VDD}
N 40 -50 60 -50 {lab=VDD}
N 60 -100 60 -50 {lab=VDD}
N 40 -100 60 -100 {lab=VDD}
N -80 -100 40 -100 {lab=VDD}
N 40 80 40 100 {lab=VSS}
N 40 50 60 50 {lab=VSS}
N 60 50 60 100 {lab=VSS}
N 40 100 60 100 {lab=VSS}
N -80 100 40 100 {lab=VSS}
N 40 -20 40 20 {lab=Y}
N 40 0 120 0 {lab=Y}
N 0 -50 0 50 {lab=A}
N -80 0 0 0 {lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -50 0 0 {name=MP0
l=0.13u
w=4.56u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 50 0 0 {name=MN0
l=0.13u
w=3.28u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {opin.sym} 120 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -80 -100 0 1 {name=p3 lab=VDD}
C {iopin.sym} -80 -160 0 1 {name=p4 lab=VDDH}
C {iopin.sym} -80 100 0 1 {name=p5 lab=VSS}
