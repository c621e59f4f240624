v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 -100 40 -80 {lab=VDDH}
N 40 -50 60 -50 {lab=VDDH}
N 60 -100 60 -50 {lab=VDDH}
N 40 -100 60 -100 {lab=VDDH}
N -80 -100 40 -100 {lab=VDDH}
N 40 80 40 100 {lab=VSS}
N 40 50 60 50 {lab=VSS}
N 60 50 60 100 {lab=VSS}
N 40 100 60 100 {lab=VSS}
N -80 100 40 100 {lab=VSS}
N 40 -20 40 20 {lab=a_b}
N 40 0 200 0 {lab=a_b}
N 0 -50 0 50 {lab=A}
N -80 0 0 0 {lab=A}
N 60 -100 240 -100 {lab=VDDH}
N 60 100 240 100 {lab=VSS}
N 240 -100 240 -80 {lab=VDDH}
N 240 -50 260 -50 {lab=VDDH}
N 260 -100 260 -50 {lab=VDDH}
N 240 -100 260 -100 {lab=VDDH}
N 240 80 240 100 {lab=VSS}
N 240 50 260 50 {lab=VSS}
N 260 50 260 100 {lab=VSS}
N 240 100 260 100 {lab=VSS}
N 240 -20 240 20 {lab=X}
N 240 0 320 0 {lab=X}
N 200 -50 200 50 {lab=a_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -50 0 0 {name=MP0
l=0.45u
w=0.60u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 50 0 0 {name=MN0
l=0.45u
w=0.30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 220 -50 0 0 {name=MP1
l=0.45u
w=2.0u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 50 0 0 {name=MN1
l=0.45u
w=1.0u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 0 1 0 {name=l1 sig_type=std_logic lab=a_b}
C {ipin.sym} -80 0 0 0 {name=p1 lab=A}
C {opin.sym} 320 0 0 0 {name=p2 lab=X}
C {iopin.sym} -80 -160 0 1 {name=p3 lab=VDD}
C {iopin.sym} -80 -100 0 1 {name=p4 lab=VDDH}
C {iopin.sym} -80 100 0 1 {name=p5 lab=VSS}
