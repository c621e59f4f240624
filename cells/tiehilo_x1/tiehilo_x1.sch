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
N 40 -20 120 -20 {lab=HI}
N 40 20 120 20 {lab=LO}
N 0 -50 -20 -50 {lab=LO}
N 0 50 -20 50 {lab=HI}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -50 0 0 {name=MP0
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 50 0 0 {name=MN0
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -50 0 0 {name=l1 sig_type=std_logic lab=LO}
C {lab_pin.sym} -20 50 0 0 {name=l2 sig_type=std_logic lab=HI}
C {opin.sym} 120 -20 0 0 {name=p1 lab=HI}
C {opin.sym} 120 20 0 0 {name=p2 lab=LO}
C {iopin.sym} -80 -100 0 1 {name=p3 lab=VDD}
C {iopin.sym} -80 -160 0 1 {name=p4 lab=VDDH}
C {iopin.sym} -80 100 0 1 {name=p5 lab=VSS}
