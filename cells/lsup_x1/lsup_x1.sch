v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=1.14u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=A}
C {lab_pin.sym} -60 0 0 1 {name=l_MP1_A_-60_0 sig_type=std_logic lab=A}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 3 0 {name=l_MP1_VDD_20_-50 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=a_b}
C {lab_pin.sym} 20 50 1 0 {name=l_MP1_a_b_20_50 sig_type=std_logic lab=a_b}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 0 {name=l_MP1_VDD_60_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN1
l=0.13u
w=0.82u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -20 160 -60 160 {lab=A}
C {lab_pin.sym} -60 160 0 1 {name=l_MN1_A_-60_160 sig_type=std_logic lab=A}
N 20 190 20 210 {lab=VSS}
C {lab_pin.sym} 20 210 1 0 {name=l_MN1_VSS_20_210 sig_type=std_logic lab=VSS}
N 20 130 20 110 {lab=a_b}
C {lab_pin.sym} 20 110 3 0 {name=l_MN1_a_b_20_110 sig_type=std_logic lab=a_b}
N 20 160 60 160 {lab=VSS}
C {lab_pin.sym} 60 160 0 0 {name=l_MN1_VSS_60_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP2
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 0 180 0 {lab=nb}
C {lab_pin.sym} 180 0 0 1 {name=l_MP2_nb_180_0 sig_type=std_logic lab=nb}
N 260 -30 260 -50 {lab=VDDH}
C {lab_pin.sym} 260 -50 3 0 {name=l_MP2_VDDH_260_-50 sig_type=std_logic lab=VDDH}
N 260 30 260 50 {lab=na}
C {lab_pin.sym} 260 50 1 0 {name=l_MP2_na_260_50 sig_type=std_logic lab=na}
N 260 0 300 0 {lab=VDDH}
C {lab_pin.sym} 300 0 0 0 {name=l_MP2_VDDH_300_0 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 0 0 0 {name=MP3
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 460 0 420 0 {lab=na}
C {lab_pin.sym} 420 0 0 1 {name=l_MP3_na_420_0 sig_type=std_logic lab=na}
N 500 -30 500 -50 {lab=VDDH}
C {lab_pin.sym} 500 -50 3 0 {name=l_MP3_VDDH_500_-50 sig_type=std_logic lab=VDDH}
N 500 30 500 50 {lab=nb}
C {lab_pin.sym} 500 50 1 0 {name=l_MP3_nb_500_50 sig_type=std_logic lab=nb}
N 500 0 540 0 {lab=VDDH}
C {lab_pin.sym} 540 0 0 0 {name=l_MP3_VDDH_540_0 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 160 0 0 {name=MN5
l=0.45u
w=2.88u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 160 180 160 {lab=a_b}
C {lab_pin.sym} 180 160 0 1 {name=l_MN5_a_b_180_160 sig_type=std_logic lab=a_b}
N 260 190 260 210 {lab=VSS}
C {lab_pin.sym} 260 210 1 0 {name=l_MN5_VSS_260_210 sig_type=std_logic lab=VSS}
N 260 130 260 110 {lab=na}
C {lab_pin.sym} 260 110 3 0 {name=l_MN5_na_260_110 sig_type=std_logic lab=na}
N 260 160 300 160 {lab=VSS}
C {lab_pin.sym} 300 160 0 0 {name=l_MN5_VSS_300_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 160 0 0 {name=MN6
l=0.45u
w=2.88u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 160 420 160 {lab=A}
C {lab_pin.sym} 420 160 0 1 {name=l_MN6_A_420_160 sig_type=std_logic lab=A}
N 500 190 500 210 {lab=VSS}
C {lab_pin.sym} 500 210 1 0 {name=l_MN6_VSS_500_210 sig_type=std_logic lab=VSS}
N 500 130 500 110 {lab=nb}
C {lab_pin.sym} 500 110 3 0 {name=l_MN6_nb_500_110 sig_type=std_logic lab=nb}
N 500 160 540 160 {lab=VSS}
C {lab_pin.sym} 540 160 0 0 {name=l_MN6_VSS_540_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MP5
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 700 0 660 0 {lab=a_b}
C {lab_pin.sym} 660 0 0 1 {name=l_MP5_a_b_660_0 sig_type=std_logic lab=a_b}
N 740 -30 740 -50 {lab=na}
C {lab_pin.sym} 740 -50 3 0 {name=l_MP5_na_740_-50 sig_type=std_logic lab=na}
N 740 30 740 50 {lab=na2}
C {lab_pin.sym} 740 50 1 0 {name=l_MP5_na2_740_50 sig_type=std_logic lab=na2}
N 740 0 780 0 {lab=VDDH}
C {lab_pin.sym} 780 0 0 0 {name=l_MP5_VDDH_780_0 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 160 0 0 {name=MN2
l=0.45u
w=0.66u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 700 160 660 160 {lab=a_b}
C {lab_pin.sym} 660 160 0 1 {name=l_MN2_a_b_660_160 sig_type=std_logic lab=a_b}
N 740 190 740 210 {lab=VSS}
C {lab_pin.sym} 740 210 1 0 {name=l_MN2_VSS_740_210 sig_type=std_logic lab=VSS}
N 740 130 740 110 {lab=na2}
C {lab_pin.sym} 740 110 3 0 {name=l_MN2_na2_740_110 sig_type=std_logic lab=na2}
N 740 160 780 160 {lab=VSS}
C {lab_pin.sym} 780 160 0 0 {name=l_MN2_VSS_780_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 0 0 0 {name=MP6
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 940 0 900 0 {lab=A}
C {lab_pin.sym} 900 0 0 1 {name=l_MP6_A_900_0 sig_type=std_logic lab=A}
N 980 -30 980 -50 {lab=nb}
C {lab_pin.sym} 980 -50 3 0 {name=l_MP6_nb_980_-50 sig_type=std_logic lab=nb}
N 980 30 980 50 {lab=nb2}
C {lab_pin.sym} 980 50 1 0 {name=l_MP6_nb2_980_50 sig_type=std_logic lab=nb2}
N 980 0 1020 0 {lab=VDDH}
C {lab_pin.sym} 1020 0 0 0 {name=l_MP6_VDDH_1020_0 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 160 0 0 {name=MN3
l=0.45u
w=0.66u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 940 160 900 160 {lab=A}
C {lab_pin.sym} 900 160 0 1 {name=l_MN3_A_900_160 sig_type=std_logic lab=A}
N 980 190 980 210 {lab=VSS}
C {lab_pin.sym} 980 210 1 0 {name=l_MN3_VSS_980_210 sig_type=std_logic lab=VSS}
N 980 130 980 110 {lab=nb2}
C {lab_pin.sym} 980 110 3 0 {name=l_MN3_nb2_980_110 sig_type=std_logic lab=nb2}
N 980 160 1020 160 {lab=VSS}
C {lab_pin.sym} 1020 160 0 0 {name=l_MN3_VSS_1020_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP4
l=0.45u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1180 0 1140 0 {lab=nb}
C {lab_pin.sym} 1140 0 0 1 {name=l_MP4_nb_1140_0 sig_type=std_logic lab=nb}
N 1220 -30 1220 -50 {lab=VDDH}
C {lab_pin.sym} 1220 -50 3 0 {name=l_MP4_VDDH_1220_-50 sig_type=std_logic lab=VDDH}
N 1220 30 1220 50 {lab=X}
C {lab_pin.sym} 1220 50 1 0 {name=l_MP4_X_1220_50 sig_type=std_logic lab=X}
N 1220 0 1260 0 {lab=VDDH}
C {lab_pin.sym} 1260 0 0 0 {name=l_MP4_VDDH_1260_0 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 160 0 0 {name=MN4
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1180 160 1140 160 {lab=nb}
C {lab_pin.sym} 1140 160 0 1 {name=l_MN4_nb_1140_160 sig_type=std_logic lab=nb}
N 1220 190 1220 210 {lab=VSS}
C {lab_pin.sym} 1220 210 1 0 {name=l_MN4_VSS_1220_210 sig_type=std_logic lab=VSS}
N 1220 130 1220 110 {lab=X}
C {lab_pin.sym} 1220 110 3 0 {name=l_MN4_X_1220_110 sig_type=std_logic lab=X}
N 1220 160 1260 160 {lab=VSS}
C {lab_pin.sym} 1260 160 0 0 {name=l_MN4_VSS_1260_160 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=A}
C {opin.sym} -100 -400 0 0 {name=p2 lab=X}
C {iopin.sym} -200 -460 0 1 {name=p3 lab=VDD}
C {iopin.sym} -200 -520 0 1 {name=p4 lab=VDDH}
C {iopin.sym} -200 -340 0 1 {name=p5 lab=VSS}
