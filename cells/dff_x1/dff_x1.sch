v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP_CKB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N -20 0 -60 0 {lab=CK}
C {lab_pin.sym} -60 0 0 1 {name=l_MP_CKB_CK_-60_0 sig_type=std_logic lab=CK}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 3 0 {name=l_MP_CKB_VDD_20_-50 sig_type=std_logic lab=VDD}
N 20 30 20 50 {lab=ck_b}
C {lab_pin.sym} 20 50 1 0 {name=l_MP_CKB_ck_b_20_50 sig_type=std_logic lab=ck_b}
N 20 0 60 0 {lab=VDD}
C {lab_pin.sym} 60 0 0 0 {name=l_MP_CKB_VDD_60_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 160 0 0 {name=MN_CKB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 220 160 180 160 {lab=CK}
C {lab_pin.sym} 180 160 0 1 {name=l_MN_CKB_CK_180_160 sig_type=std_logic lab=CK}
N 260 130 260 110 {lab=ck_b}
C {lab_pin.sym} 260 110 3 0 {name=l_MN_CKB_ck_b_260_110 sig_type=std_logic lab=ck_b}
N 260 190 260 210 {lab=VSS}
C {lab_pin.sym} 260 210 1 0 {name=l_MN_CKB_VSS_260_210 sig_type=std_logic lab=VSS}
N 260 160 300 160 {lab=VSS}
C {lab_pin.sym} 300 160 0 0 {name=l_MN_CKB_VSS_300_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP_CKD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 460 0 420 0 {lab=ck_b}
C {lab_pin.sym} 420 0 0 1 {name=l_MP_CKD_ck_b_420_0 sig_type=std_logic lab=ck_b}
N 500 -30 500 -50 {lab=VDD}
C {lab_pin.sym} 500 -50 3 0 {name=l_MP_CKD_VDD_500_-50 sig_type=std_logic lab=VDD}
N 500 30 500 50 {lab=ck_d}
C {lab_pin.sym} 500 50 1 0 {name=l_MP_CKD_ck_d_500_50 sig_type=std_logic lab=ck_d}
N 500 0 540 0 {lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l_MP_CKD_VDD_540_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=MN_CKD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 700 160 660 160 {lab=ck_b}
C {lab_pin.sym} 660 160 0 1 {name=l_MN_CKD_ck_b_660_160 sig_type=std_logic lab=ck_b}
N 740 130 740 110 {lab=ck_d}
C {lab_pin.sym} 740 110 3 0 {name=l_MN_CKD_ck_d_740_110 sig_type=std_logic lab=ck_d}
N 740 190 740 210 {lab=VSS}
C {lab_pin.sym} 740 210 1 0 {name=l_MN_CKD_VSS_740_210 sig_type=std_logic lab=VSS}
N 740 160 780 160 {lab=VSS}
C {lab_pin.sym} 780 160 0 0 {name=l_MN_CKD_VSS_780_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 160 0 0 {name=MN_TGM
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 160 900 160 {lab=ck_b}
C {lab_pin.sym} 900 160 0 1 {name=l_MN_TGM_ck_b_900_160 sig_type=std_logic lab=ck_b}
N 980 130 980 110 {lab=master}
C {lab_pin.sym} 980 110 3 0 {name=l_MN_TGM_master_980_110 sig_type=std_logic lab=master}
N 980 190 980 210 {lab=D}
C {lab_pin.sym} 980 210 1 0 {name=l_MN_TGM_D_980_210 sig_type=std_logic lab=D}
N 980 160 1020 160 {lab=VSS}
C {lab_pin.sym} 1020 160 0 0 {name=l_MN_TGM_VSS_1020_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP_TGM
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 0 1140 0 {lab=ck_d}
C {lab_pin.sym} 1140 0 0 1 {name=l_MP_TGM_ck_d_1140_0 sig_type=std_logic lab=ck_d}
N 1220 -30 1220 -50 {lab=D}
C {lab_pin.sym} 1220 -50 3 0 {name=l_MP_TGM_D_1220_-50 sig_type=std_logic lab=D}
N 1220 30 1220 50 {lab=master}
C {lab_pin.sym} 1220 50 1 0 {name=l_MP_TGM_master_1220_50 sig_type=std_logic lab=master}
N 1220 0 1260 0 {lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l_MP_TGM_VDD_1260_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP_M
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 0 1380 0 {lab=master}
C {lab_pin.sym} 1380 0 0 1 {name=l_MP_M_master_1380_0 sig_type=std_logic lab=master}
N 1460 -30 1460 -50 {lab=VDD}
C {lab_pin.sym} 1460 -50 3 0 {name=l_MP_M_VDD_1460_-50 sig_type=std_logic lab=VDD}
N 1460 30 1460 50 {lab=master_b}
C {lab_pin.sym} 1460 50 1 0 {name=l_MP_M_master_b_1460_50 sig_type=std_logic lab=master_b}
N 1460 0 1500 0 {lab=VDD}
C {lab_pin.sym} 1500 0 0 0 {name=l_MP_M_VDD_1500_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 160 0 0 {name=MN_M
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1660 160 1620 160 {lab=master}
C {lab_pin.sym} 1620 160 0 1 {name=l_MN_M_master_1620_160 sig_type=std_logic lab=master}
N 1700 130 1700 110 {lab=master_b}
C {lab_pin.sym} 1700 110 3 0 {name=l_MN_M_master_b_1700_110 sig_type=std_logic lab=master_b}
N 1700 190 1700 210 {lab=VSS}
C {lab_pin.sym} 1700 210 1 0 {name=l_MN_M_VSS_1700_210 sig_type=std_logic lab=VSS}
N 1700 160 1740 160 {lab=VSS}
C {lab_pin.sym} 1740 160 0 0 {name=l_MN_M_VSS_1740_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MP_MF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1900 0 1860 0 {lab=master_b}
C {lab_pin.sym} 1860 0 0 1 {name=l_MP_MF1_master_b_1860_0 sig_type=std_logic lab=master_b}
N 1940 -30 1940 -50 {lab=VDD}
C {lab_pin.sym} 1940 -50 3 0 {name=l_MP_MF1_VDD_1940_-50 sig_type=std_logic lab=VDD}
N 1940 30 1940 50 {lab=mf_p}
C {lab_pin.sym} 1940 50 1 0 {name=l_MP_MF1_mf_p_1940_50 sig_type=std_logic lab=mf_p}
N 1940 0 1980 0 {lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l_MP_MF1_VDD_1980_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MP_MF2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2140 0 2100 0 {lab=ck_b}
C {lab_pin.sym} 2100 0 0 1 {name=l_MP_MF2_ck_b_2100_0 sig_type=std_logic lab=ck_b}
N 2180 -30 2180 -50 {lab=mf_p}
C {lab_pin.sym} 2180 -50 3 0 {name=l_MP_MF2_mf_p_2180_-50 sig_type=std_logic lab=mf_p}
N 2180 30 2180 50 {lab=master}
C {lab_pin.sym} 2180 50 1 0 {name=l_MP_MF2_master_2180_50 sig_type=std_logic lab=master}
N 2180 0 2220 0 {lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l_MP_MF2_VDD_2220_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=MN_MF2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 160 2340 160 {lab=ck_d}
C {lab_pin.sym} 2340 160 0 1 {name=l_MN_MF2_ck_d_2340_160 sig_type=std_logic lab=ck_d}
N 2420 130 2420 110 {lab=master}
C {lab_pin.sym} 2420 110 3 0 {name=l_MN_MF2_master_2420_110 sig_type=std_logic lab=master}
N 2420 190 2420 210 {lab=mf_n}
C {lab_pin.sym} 2420 210 1 0 {name=l_MN_MF2_mf_n_2420_210 sig_type=std_logic lab=mf_n}
N 2420 160 2460 160 {lab=VSS}
C {lab_pin.sym} 2460 160 0 0 {name=l_MN_MF2_VSS_2460_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 160 0 0 {name=MN_MF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2620 160 2580 160 {lab=master_b}
C {lab_pin.sym} 2580 160 0 1 {name=l_MN_MF1_master_b_2580_160 sig_type=std_logic lab=master_b}
N 2660 130 2660 110 {lab=mf_n}
C {lab_pin.sym} 2660 110 3 0 {name=l_MN_MF1_mf_n_2660_110 sig_type=std_logic lab=mf_n}
N 2660 190 2660 210 {lab=VSS}
C {lab_pin.sym} 2660 210 1 0 {name=l_MN_MF1_VSS_2660_210 sig_type=std_logic lab=VSS}
N 2660 160 2700 160 {lab=VSS}
C {lab_pin.sym} 2700 160 0 0 {name=l_MN_MF1_VSS_2700_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 160 0 0 {name=MN_TGS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2860 160 2820 160 {lab=ck_d}
C {lab_pin.sym} 2820 160 0 1 {name=l_MN_TGS_ck_d_2820_160 sig_type=std_logic lab=ck_d}
N 2900 130 2900 110 {lab=slave}
C {lab_pin.sym} 2900 110 3 0 {name=l_MN_TGS_slave_2900_110 sig_type=std_logic lab=slave}
N 2900 190 2900 210 {lab=master_b}
C {lab_pin.sym} 2900 210 1 0 {name=l_MN_TGS_master_b_2900_210 sig_type=std_logic lab=master_b}
N 2900 160 2940 160 {lab=VSS}
C {lab_pin.sym} 2940 160 0 0 {name=l_MN_TGS_VSS_2940_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MP_TGS
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3100 0 3060 0 {lab=ck_b}
C {lab_pin.sym} 3060 0 0 1 {name=l_MP_TGS_ck_b_3060_0 sig_type=std_logic lab=ck_b}
N 3140 -30 3140 -50 {lab=master_b}
C {lab_pin.sym} 3140 -50 3 0 {name=l_MP_TGS_master_b_3140_-50 sig_type=std_logic lab=master_b}
N 3140 30 3140 50 {lab=slave}
C {lab_pin.sym} 3140 50 1 0 {name=l_MP_TGS_slave_3140_50 sig_type=std_logic lab=slave}
N 3140 0 3180 0 {lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l_MP_TGS_VDD_3180_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 0 0 0 {name=MP_S
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3340 0 3300 0 {lab=slave}
C {lab_pin.sym} 3300 0 0 1 {name=l_MP_S_slave_3300_0 sig_type=std_logic lab=slave}
N 3380 -30 3380 -50 {lab=VDD}
C {lab_pin.sym} 3380 -50 3 0 {name=l_MP_S_VDD_3380_-50 sig_type=std_logic lab=VDD}
N 3380 30 3380 50 {lab=slave_b}
C {lab_pin.sym} 3380 50 1 0 {name=l_MP_S_slave_b_3380_50 sig_type=std_logic lab=slave_b}
N 3380 0 3420 0 {lab=VDD}
C {lab_pin.sym} 3420 0 0 0 {name=l_MP_S_VDD_3420_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 160 0 0 {name=MN_S
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3580 160 3540 160 {lab=slave}
C {lab_pin.sym} 3540 160 0 1 {name=l_MN_S_slave_3540_160 sig_type=std_logic lab=slave}
N 3620 130 3620 110 {lab=slave_b}
C {lab_pin.sym} 3620 110 3 0 {name=l_MN_S_slave_b_3620_110 sig_type=std_logic lab=slave_b}
N 3620 190 3620 210 {lab=VSS}
C {lab_pin.sym} 3620 210 1 0 {name=l_MN_S_VSS_3620_210 sig_type=std_logic lab=VSS}
N 3620 160 3660 160 {lab=VSS}
C {lab_pin.sym} 3660 160 0 0 {name=l_MN_S_VSS_3660_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 0 0 0 {name=MP_SF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3820 0 3780 0 {lab=slave_b}
C {lab_pin.sym} 3780 0 0 1 {name=l_MP_SF1_slave_b_3780_0 sig_type=std_logic lab=slave_b}
N 3860 -30 3860 -50 {lab=VDD}
C {lab_pin.sym} 3860 -50 3 0 {name=l_MP_SF1_VDD_3860_-50 sig_type=std_logic lab=VDD}
N 3860 30 3860 50 {lab=sf_p}
C {lab_pin.sym} 3860 50 1 0 {name=l_MP_SF1_sf_p_3860_50 sig_type=std_logic lab=sf_p}
N 3860 0 3900 0 {lab=VDD}
C {lab_pin.sym} 3900 0 0 0 {name=l_MP_SF1_VDD_3900_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 0 0 0 {name=MP_SF2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4060 0 4020 0 {lab=ck_d}
C {lab_pin.sym} 4020 0 0 1 {name=l_MP_SF2_ck_d_4020_0 sig_type=std_logic lab=ck_d}
N 4100 -30 4100 -50 {lab=sf_p}
C {lab_pin.sym} 4100 -50 3 0 {name=l_MP_SF2_sf_p_4100_-50 sig_type=std_logic lab=sf_p}
N 4100 30 4100 50 {lab=slave}
C {lab_pin.sym} 4100 50 1 0 {name=l_MP_SF2_slave_4100_50 sig_type=std_logic lab=slave}
N 4100 0 4140 0 {lab=VDD}
C {lab_pin.sym} 4140 0 0 0 {name=l_MP_SF2_VDD_4140_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 160 0 0 {name=MN_SF2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4300 160 4260 160 {lab=ck_b}
C {lab_pin.sym} 4260 160 0 1 {name=l_MN_SF2_ck_b_4260_160 sig_type=std_logic lab=ck_b}
N 4340 130 4340 110 {lab=slave}
C {lab_pin.sym} 4340 110 3 0 {name=l_MN_SF2_slave_4340_110 sig_type=std_logic lab=slave}
N 4340 190 4340 210 {lab=sf_n}
C {lab_pin.sym} 4340 210 1 0 {name=l_MN_SF2_sf_n_4340_210 sig_type=std_logic lab=sf_n}
N 4340 160 4380 160 {lab=VSS}
C {lab_pin.sym} 4380 160 0 0 {name=l_MN_SF2_VSS_4380_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 160 0 0 {name=MN_SF1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4540 160 4500 160 {lab=slave_b}
C {lab_pin.sym} 4500 160 0 1 {name=l_MN_SF1_slave_b_4500_160 sig_type=std_logic lab=slave_b}
N 4580 130 4580 110 {lab=sf_n}
C {lab_pin.sym} 4580 110 3 0 {name=l_MN_SF1_sf_n_4580_110 sig_type=std_logic lab=sf_n}
N 4580 190 4580 210 {lab=VSS}
C {lab_pin.sym} 4580 210 1 0 {name=l_MN_SF1_VSS_4580_210 sig_type=std_logic lab=VSS}
N 4580 160 4620 160 {lab=VSS}
C {lab_pin.sym} 4620 160 0 0 {name=l_MN_SF1_VSS_4620_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MP_Q
l=0.13u
w=1.14u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4780 0 4740 0 {lab=slave}
C {lab_pin.sym} 4740 0 0 1 {name=l_MP_Q_slave_4740_0 sig_type=std_logic lab=slave}
N 4820 -30 4820 -50 {lab=VDD}
C {lab_pin.sym} 4820 -50 3 0 {name=l_MP_Q_VDD_4820_-50 sig_type=std_logic lab=VDD}
N 4820 30 4820 50 {lab=Q}
C {lab_pin.sym} 4820 50 1 0 {name=l_MP_Q_Q_4820_50 sig_type=std_logic lab=Q}
N 4820 0 4860 0 {lab=VDD}
C {lab_pin.sym} 4860 0 0 0 {name=l_MP_Q_VDD_4860_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 160 0 0 {name=MN_Q
l=0.13u
w=0.82u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5020 160 4980 160 {lab=slave}
C {lab_pin.sym} 4980 160 0 1 {name=l_MN_Q_slave_4980_160 sig_type=std_logic lab=slave}
N 5060 130 5060 110 {lab=Q}
C {lab_pin.sym} 5060 110 3 0 {name=l_MN_Q_Q_5060_110 sig_type=std_logic lab=Q}
N 5060 190 5060 210 {lab=VSS}
C {lab_pin.sym} 5060 210 1 0 {name=l_MN_Q_VSS_5060_210 sig_type=std_logic lab=VSS}
N 5060 160 5100 160 {lab=VSS}
C {lab_pin.sym} 5100 160 0 0 {name=l_MN_Q_VSS_5100_160 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -200 -340 0 0 {name=p2 lab=CK}
C {opin.sym} -100 -400 0 0 {name=p3 lab=Q}
C {iopin.sym} -200 -460 0 1 {name=p4 lab=VDD}
C {iopin.sym} -200 -520 0 1 {name=p5 lab=VDDH}
C {iopin.sym} -200 -280 0 1 {name=p6 lab=VSS}
