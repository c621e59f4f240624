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
C {sg13g2_pr/sg13_lv_nmos.sym} 960 160 0 0 {name=MN_TGM_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 160 900 160 {lab=ck_b}
C {lab_pin.sym} 900 160 0 1 {name=l_MN_TGM_0_ck_b_900_160 sig_type=std_logic lab=ck_b}
N 980 130 980 110 {lab=master0}
C {lab_pin.sym} 980 110 3 0 {name=l_MN_TGM_0_master0_980_110 sig_type=std_logic lab=master0}
N 980 190 980 210 {lab=D0}
C {lab_pin.sym} 980 210 1 0 {name=l_MN_TGM_0_D0_980_210 sig_type=std_logic lab=D0}
N 980 160 1020 160 {lab=VSS}
C {lab_pin.sym} 1020 160 0 0 {name=l_MN_TGM_0_VSS_1020_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP_TGM_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 0 1140 0 {lab=ck_d}
C {lab_pin.sym} 1140 0 0 1 {name=l_MP_TGM_0_ck_d_1140_0 sig_type=std_logic lab=ck_d}
N 1220 -30 1220 -50 {lab=D0}
C {lab_pin.sym} 1220 -50 3 0 {name=l_MP_TGM_0_D0_1220_-50 sig_type=std_logic lab=D0}
N 1220 30 1220 50 {lab=master0}
C {lab_pin.sym} 1220 50 1 0 {name=l_MP_TGM_0_master0_1220_50 sig_type=std_logic lab=master0}
N 1220 0 1260 0 {lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l_MP_TGM_0_VDD_1260_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MP_M_0
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 0 1380 0 {lab=master0}
C {lab_pin.sym} 1380 0 0 1 {name=l_MP_M_0_master0_1380_0 sig_type=std_logic lab=master0}
N 1460 -30 1460 -50 {lab=VDD}
C {lab_pin.sym} 1460 -50 3 0 {name=l_MP_M_0_VDD_1460_-50 sig_type=std_logic lab=VDD}
N 1460 30 1460 50 {lab=master_b0}
C {lab_pin.sym} 1460 50 1 0 {name=l_MP_M_0_master_b0_1460_50 sig_type=std_logic lab=master_b0}
N 1460 0 1500 0 {lab=VDD}
C {lab_pin.sym} 1500 0 0 0 {name=l_MP_M_0_VDD_1500_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 160 0 0 {name=MN_M_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1660 160 1620 160 {lab=master0}
C {lab_pin.sym} 1620 160 0 1 {name=l_MN_M_0_master0_1620_160 sig_type=std_logic lab=master0}
N 1700 130 1700 110 {lab=master_b0}
C {lab_pin.sym} 1700 110 3 0 {name=l_MN_M_0_master_b0_1700_110 sig_type=std_logic lab=master_b0}
N 1700 190 1700 210 {lab=VSS}
C {lab_pin.sym} 1700 210 1 0 {name=l_MN_M_0_VSS_1700_210 sig_type=std_logic lab=VSS}
N 1700 160 1740 160 {lab=VSS}
C {lab_pin.sym} 1740 160 0 0 {name=l_MN_M_0_VSS_1740_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MP_MF1_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1900 0 1860 0 {lab=master_b0}
C {lab_pin.sym} 1860 0 0 1 {name=l_MP_MF1_0_master_b0_1860_0 sig_type=std_logic lab=master_b0}
N 1940 -30 1940 -50 {lab=VDD}
C {lab_pin.sym} 1940 -50 3 0 {name=l_MP_MF1_0_VDD_1940_-50 sig_type=std_logic lab=VDD}
N 1940 30 1940 50 {lab=mf_p0}
C {lab_pin.sym} 1940 50 1 0 {name=l_MP_MF1_0_mf_p0_1940_50 sig_type=std_logic lab=mf_p0}
N 1940 0 1980 0 {lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l_MP_MF1_0_VDD_1980_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MP_MF2_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2140 0 2100 0 {lab=ck_b}
C {lab_pin.sym} 2100 0 0 1 {name=l_MP_MF2_0_ck_b_2100_0 sig_type=std_logic lab=ck_b}
N 2180 -30 2180 -50 {lab=mf_p0}
C {lab_pin.sym} 2180 -50 3 0 {name=l_MP_MF2_0_mf_p0_2180_-50 sig_type=std_logic lab=mf_p0}
N 2180 30 2180 50 {lab=master0}
C {lab_pin.sym} 2180 50 1 0 {name=l_MP_MF2_0_master0_2180_50 sig_type=std_logic lab=master0}
N 2180 0 2220 0 {lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l_MP_MF2_0_VDD_2220_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 160 0 0 {name=MN_MF2_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 160 2340 160 {lab=ck_d}
C {lab_pin.sym} 2340 160 0 1 {name=l_MN_MF2_0_ck_d_2340_160 sig_type=std_logic lab=ck_d}
N 2420 130 2420 110 {lab=master0}
C {lab_pin.sym} 2420 110 3 0 {name=l_MN_MF2_0_master0_2420_110 sig_type=std_logic lab=master0}
N 2420 190 2420 210 {lab=mf_n0}
C {lab_pin.sym} 2420 210 1 0 {name=l_MN_MF2_0_mf_n0_2420_210 sig_type=std_logic lab=mf_n0}
N 2420 160 2460 160 {lab=VSS}
C {lab_pin.sym} 2460 160 0 0 {name=l_MN_MF2_0_VSS_2460_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 160 0 0 {name=MN_MF1_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2620 160 2580 160 {lab=master_b0}
C {lab_pin.sym} 2580 160 0 1 {name=l_MN_MF1_0_master_b0_2580_160 sig_type=std_logic lab=master_b0}
N 2660 130 2660 110 {lab=mf_n0}
C {lab_pin.sym} 2660 110 3 0 {name=l_MN_MF1_0_mf_n0_2660_110 sig_type=std_logic lab=mf_n0}
N 2660 190 2660 210 {lab=VSS}
C {lab_pin.sym} 2660 210 1 0 {name=l_MN_MF1_0_VSS_2660_210 sig_type=std_logic lab=VSS}
N 2660 160 2700 160 {lab=VSS}
C {lab_pin.sym} 2700 160 0 0 {name=l_MN_MF1_0_VSS_2700_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 160 0 0 {name=MN_TGS_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2860 160 2820 160 {lab=ck_d}
C {lab_pin.sym} 2820 160 0 1 {name=l_MN_TGS_0_ck_d_2820_160 sig_type=std_logic lab=ck_d}
N 2900 130 2900 110 {lab=slave0}
C {lab_pin.sym} 2900 110 3 0 {name=l_MN_TGS_0_slave0_2900_110 sig_type=std_logic lab=slave0}
N 2900 190 2900 210 {lab=master_b0}
C {lab_pin.sym} 2900 210 1 0 {name=l_MN_TGS_0_master_b0_2900_210 sig_type=std_logic lab=master_b0}
N 2900 160 2940 160 {lab=VSS}
C {lab_pin.sym} 2940 160 0 0 {name=l_MN_TGS_0_VSS_2940_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 0 0 0 {name=MP_TGS_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3100 0 3060 0 {lab=ck_b}
C {lab_pin.sym} 3060 0 0 1 {name=l_MP_TGS_0_ck_b_3060_0 sig_type=std_logic lab=ck_b}
N 3140 -30 3140 -50 {lab=master_b0}
C {lab_pin.sym} 3140 -50 3 0 {name=l_MP_TGS_0_master_b0_3140_-50 sig_type=std_logic lab=master_b0}
N 3140 30 3140 50 {lab=slave0}
C {lab_pin.sym} 3140 50 1 0 {name=l_MP_TGS_0_slave0_3140_50 sig_type=std_logic lab=slave0}
N 3140 0 3180 0 {lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l_MP_TGS_0_VDD_3180_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 0 0 0 {name=MP_S_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3340 0 3300 0 {lab=slave0}
C {lab_pin.sym} 3300 0 0 1 {name=l_MP_S_0_slave0_3300_0 sig_type=std_logic lab=slave0}
N 3380 -30 3380 -50 {lab=VDD}
C {lab_pin.sym} 3380 -50 3 0 {name=l_MP_S_0_VDD_3380_-50 sig_type=std_logic lab=VDD}
N 3380 30 3380 50 {lab=slave_b0}
C {lab_pin.sym} 3380 50 1 0 {name=l_MP_S_0_slave_b0_3380_50 sig_type=std_logic lab=slave_b0}
N 3380 0 3420 0 {lab=VDD}
C {lab_pin.sym} 3420 0 0 0 {name=l_MP_S_0_VDD_3420_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 160 0 0 {name=MN_S_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3580 160 3540 160 {lab=slave0}
C {lab_pin.sym} 3540 160 0 1 {name=l_MN_S_0_slave0_3540_160 sig_type=std_logic lab=slave0}
N 3620 130 3620 110 {lab=slave_b0}
C {lab_pin.sym} 3620 110 3 0 {name=l_MN_S_0_slave_b0_3620_110 sig_type=std_logic lab=slave_b0}
N 3620 190 3620 210 {lab=VSS}
C {lab_pin.sym} 3620 210 1 0 {name=l_MN_S_0_VSS_3620_210 sig_type=std_logic lab=VSS}
N 3620 160 3660 160 {lab=VSS}
C {lab_pin.sym} 3660 160 0 0 {name=l_MN_S_0_VSS_3660_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 0 0 0 {name=MP_SF1_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3820 0 3780 0 {lab=slave_b0}
C {lab_pin.sym} 3780 0 0 1 {name=l_MP_SF1_0_slave_b0_3780_0 sig_type=std_logic lab=slave_b0}
N 3860 -30 3860 -50 {lab=VDD}
C {lab_pin.sym} 3860 -50 3 0 {name=l_MP_SF1_0_VDD_3860_-50 sig_type=std_logic lab=VDD}
N 3860 30 3860 50 {lab=sf_p0}
C {lab_pin.sym} 3860 50 1 0 {name=l_MP_SF1_0_sf_p0_3860_50 sig_type=std_logic lab=sf_p0}
N 3860 0 3900 0 {lab=VDD}
C {lab_pin.sym} 3900 0 0 0 {name=l_MP_SF1_0_VDD_3900_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 0 0 0 {name=MP_SF2_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4060 0 4020 0 {lab=ck_d}
C {lab_pin.sym} 4020 0 0 1 {name=l_MP_SF2_0_ck_d_4020_0 sig_type=std_logic lab=ck_d}
N 4100 -30 4100 -50 {lab=sf_p0}
C {lab_pin.sym} 4100 -50 3 0 {name=l_MP_SF2_0_sf_p0_4100_-50 sig_type=std_logic lab=sf_p0}
N 4100 30 4100 50 {lab=slave0}
C {lab_pin.sym} 4100 50 1 0 {name=l_MP_SF2_0_slave0_4100_50 sig_type=std_logic lab=slave0}
N 4100 0 4140 0 {lab=VDD}
C {lab_pin.sym} 4140 0 0 0 {name=l_MP_SF2_0_VDD_4140_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 160 0 0 {name=MN_SF2_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4300 160 4260 160 {lab=ck_b}
C {lab_pin.sym} 4260 160 0 1 {name=l_MN_SF2_0_ck_b_4260_160 sig_type=std_logic lab=ck_b}
N 4340 130 4340 110 {lab=slave0}
C {lab_pin.sym} 4340 110 3 0 {name=l_MN_SF2_0_slave0_4340_110 sig_type=std_logic lab=slave0}
N 4340 190 4340 210 {lab=sf_n0}
C {lab_pin.sym} 4340 210 1 0 {name=l_MN_SF2_0_sf_n0_4340_210 sig_type=std_logic lab=sf_n0}
N 4340 160 4380 160 {lab=VSS}
C {lab_pin.sym} 4380 160 0 0 {name=l_MN_SF2_0_VSS_4380_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 160 0 0 {name=MN_SF1_0
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4540 160 4500 160 {lab=slave_b0}
C {lab_pin.sym} 4500 160 0 1 {name=l_MN_SF1_0_slave_b0_4500_160 sig_type=std_logic lab=slave_b0}
N 4580 130 4580 110 {lab=sf_n0}
C {lab_pin.sym} 4580 110 3 0 {name=l_MN_SF1_0_sf_n0_4580_110 sig_type=std_logic lab=sf_n0}
N 4580 190 4580 210 {lab=VSS}
C {lab_pin.sym} 4580 210 1 0 {name=l_MN_SF1_0_VSS_4580_210 sig_type=std_logic lab=VSS}
N 4580 160 4620 160 {lab=VSS}
C {lab_pin.sym} 4620 160 0 0 {name=l_MN_SF1_0_VSS_4620_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MP_Q_0
l=0.13u
w=1.14u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4780 0 4740 0 {lab=slave0}
C {lab_pin.sym} 4740 0 0 1 {name=l_MP_Q_0_slave0_4740_0 sig_type=std_logic lab=slave0}
N 4820 -30 4820 -50 {lab=VDD}
C {lab_pin.sym} 4820 -50 3 0 {name=l_MP_Q_0_VDD_4820_-50 sig_type=std_logic lab=VDD}
N 4820 30 4820 50 {lab=Q0}
C {lab_pin.sym} 4820 50 1 0 {name=l_MP_Q_0_Q0_4820_50 sig_type=std_logic lab=Q0}
N 4820 0 4860 0 {lab=VDD}
C {lab_pin.sym} 4860 0 0 0 {name=l_MP_Q_0_VDD_4860_0 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 160 0 0 {name=MN_Q_0
l=0.13u
w=0.82u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5020 160 4980 160 {lab=slave0}
C {lab_pin.sym} 4980 160 0 1 {name=l_MN_Q_0_slave0_4980_160 sig_type=std_logic lab=slave0}
N 5060 130 5060 110 {lab=Q0}
C {lab_pin.sym} 5060 110 3 0 {name=l_MN_Q_0_Q0_5060_110 sig_type=std_logic lab=Q0}
N 5060 190 5060 210 {lab=VSS}
C {lab_pin.sym} 5060 210 1 0 {name=l_MN_Q_0_VSS_5060_210 sig_type=std_logic lab=VSS}
N 5060 160 5100 160 {lab=VSS}
C {lab_pin.sym} 5100 160 0 0 {name=l_MN_Q_0_VSS_5100_160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 660 0 0 {name=MN_TGM_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 940 660 900 660 {lab=ck_b}
C {lab_pin.sym} 900 660 0 1 {name=l_MN_TGM_1_ck_b_900_660 sig_type=std_logic lab=ck_b}
N 980 630 980 610 {lab=master1}
C {lab_pin.sym} 980 610 3 0 {name=l_MN_TGM_1_master1_980_610 sig_type=std_logic lab=master1}
N 980 690 980 710 {lab=D1}
C {lab_pin.sym} 980 710 1 0 {name=l_MN_TGM_1_D1_980_710 sig_type=std_logic lab=D1}
N 980 660 1020 660 {lab=VSS}
C {lab_pin.sym} 1020 660 0 0 {name=l_MN_TGM_1_VSS_1020_660 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MP_TGM_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1180 500 1140 500 {lab=ck_d}
C {lab_pin.sym} 1140 500 0 1 {name=l_MP_TGM_1_ck_d_1140_500 sig_type=std_logic lab=ck_d}
N 1220 470 1220 450 {lab=D1}
C {lab_pin.sym} 1220 450 3 0 {name=l_MP_TGM_1_D1_1220_450 sig_type=std_logic lab=D1}
N 1220 530 1220 550 {lab=master1}
C {lab_pin.sym} 1220 550 1 0 {name=l_MP_TGM_1_master1_1220_550 sig_type=std_logic lab=master1}
N 1220 500 1260 500 {lab=VDD}
C {lab_pin.sym} 1260 500 0 0 {name=l_MP_TGM_1_VDD_1260_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 500 0 0 {name=MP_M_1
l=0.13u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1420 500 1380 500 {lab=master1}
C {lab_pin.sym} 1380 500 0 1 {name=l_MP_M_1_master1_1380_500 sig_type=std_logic lab=master1}
N 1460 470 1460 450 {lab=VDD}
C {lab_pin.sym} 1460 450 3 0 {name=l_MP_M_1_VDD_1460_450 sig_type=std_logic lab=VDD}
N 1460 530 1460 550 {lab=master_b1}
C {lab_pin.sym} 1460 550 1 0 {name=l_MP_M_1_master_b1_1460_550 sig_type=std_logic lab=master_b1}
N 1460 500 1500 500 {lab=VDD}
C {lab_pin.sym} 1500 500 0 0 {name=l_MP_M_1_VDD_1500_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=MN_M_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1660 660 1620 660 {lab=master1}
C {lab_pin.sym} 1620 660 0 1 {name=l_MN_M_1_master1_1620_660 sig_type=std_logic lab=master1}
N 1700 630 1700 610 {lab=master_b1}
C {lab_pin.sym} 1700 610 3 0 {name=l_MN_M_1_master_b1_1700_610 sig_type=std_logic lab=master_b1}
N 1700 690 1700 710 {lab=VSS}
C {lab_pin.sym} 1700 710 1 0 {name=l_MN_M_1_VSS_1700_710 sig_type=std_logic lab=VSS}
N 1700 660 1740 660 {lab=VSS}
C {lab_pin.sym} 1740 660 0 0 {name=l_MN_M_1_VSS_1740_660 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 500 0 0 {name=MP_MF1_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1900 500 1860 500 {lab=master_b1}
C {lab_pin.sym} 1860 500 0 1 {name=l_MP_MF1_1_master_b1_1860_500 sig_type=std_logic lab=master_b1}
N 1940 470 1940 450 {lab=VDD}
C {lab_pin.sym} 1940 450 3 0 {name=l_MP_MF1_1_VDD_1940_450 sig_type=std_logic lab=VDD}
N 1940 530 1940 550 {lab=mf_p1}
C {lab_pin.sym} 1940 550 1 0 {name=l_MP_MF1_1_mf_p1_1940_550 sig_type=std_logic lab=mf_p1}
N 1940 500 1980 500 {lab=VDD}
C {lab_pin.sym} 1980 500 0 0 {name=l_MP_MF1_1_VDD_1980_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 500 0 0 {name=MP_MF2_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 2140 500 2100 500 {lab=ck_b}
C {lab_pin.sym} 2100 500 0 1 {name=l_MP_MF2_1_ck_b_2100_500 sig_type=std_logic lab=ck_b}
N 2180 470 2180 450 {lab=mf_p1}
C {lab_pin.sym} 2180 450 3 0 {name=l_MP_MF2_1_mf_p1_2180_450 sig_type=std_logic lab=mf_p1}
N 2180 530 2180 550 {lab=master1}
C {lab_pin.sym} 2180 550 1 0 {name=l_MP_MF2_1_master1_2180_550 sig_type=std_logic lab=master1}
N 2180 500 2220 500 {lab=VDD}
C {lab_pin.sym} 2220 500 0 0 {name=l_MP_MF2_1_VDD_2220_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 660 0 0 {name=MN_MF2_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2380 660 2340 660 {lab=ck_d}
C {lab_pin.sym} 2340 660 0 1 {name=l_MN_MF2_1_ck_d_2340_660 sig_type=std_logic lab=ck_d}
N 2420 630 2420 610 {lab=master1}
C {lab_pin.sym} 2420 610 3 0 {name=l_MN_MF2_1_master1_2420_610 sig_type=std_logic lab=master1}
N 2420 690 2420 710 {lab=mf_n1}
C {lab_pin.sym} 2420 710 1 0 {name=l_MN_MF2_1_mf_n1_2420_710 sig_type=std_logic lab=mf_n1}
N 2420 660 2460 660 {lab=VSS}
C {lab_pin.sym} 2460 660 0 0 {name=l_MN_MF2_1_VSS_2460_660 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 660 0 0 {name=MN_MF1_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2620 660 2580 660 {lab=master_b1}
C {lab_pin.sym} 2580 660 0 1 {name=l_MN_MF1_1_master_b1_2580_660 sig_type=std_logic lab=master_b1}
N 2660 630 2660 610 {lab=mf_n1}
C {lab_pin.sym} 2660 610 3 0 {name=l_MN_MF1_1_mf_n1_2660_610 sig_type=std_logic lab=mf_n1}
N 2660 690 2660 710 {lab=VSS}
C {lab_pin.sym} 2660 710 1 0 {name=l_MN_MF1_1_VSS_2660_710 sig_type=std_logic lab=VSS}
N 2660 660 2700 660 {lab=VSS}
C {lab_pin.sym} 2700 660 0 0 {name=l_MN_MF1_1_VSS_2700_660 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 660 0 0 {name=MN_TGS_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2860 660 2820 660 {lab=ck_d}
C {lab_pin.sym} 2820 660 0 1 {name=l_MN_TGS_1_ck_d_2820_660 sig_type=std_logic lab=ck_d}
N 2900 630 2900 610 {lab=slave1}
C {lab_pin.sym} 2900 610 3 0 {name=l_MN_TGS_1_slave1_2900_610 sig_type=std_logic lab=slave1}
N 2900 690 2900 710 {lab=master_b1}
C {lab_pin.sym} 2900 710 1 0 {name=l_MN_TGS_1_master_b1_2900_710 sig_type=std_logic lab=master_b1}
N 2900 660 2940 660 {lab=VSS}
C {lab_pin.sym} 2940 660 0 0 {name=l_MN_TGS_1_VSS_2940_660 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 500 0 0 {name=MP_TGS_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3100 500 3060 500 {lab=ck_b}
C {lab_pin.sym} 3060 500 0 1 {name=l_MP_TGS_1_ck_b_3060_500 sig_type=std_logic lab=ck_b}
N 3140 470 3140 450 {lab=master_b1}
C {lab_pin.sym} 3140 450 3 0 {name=l_MP_TGS_1_master_b1_3140_450 sig_type=std_logic lab=master_b1}
N 3140 530 3140 550 {lab=slave1}
C {lab_pin.sym} 3140 550 1 0 {name=l_MP_TGS_1_slave1_3140_550 sig_type=std_logic lab=slave1}
N 3140 500 3180 500 {lab=VDD}
C {lab_pin.sym} 3180 500 0 0 {name=l_MP_TGS_1_VDD_3180_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 500 0 0 {name=MP_S_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3340 500 3300 500 {lab=slave1}
C {lab_pin.sym} 3300 500 0 1 {name=l_MP_S_1_slave1_3300_500 sig_type=std_logic lab=slave1}
N 3380 470 3380 450 {lab=VDD}
C {lab_pin.sym} 3380 450 3 0 {name=l_MP_S_1_VDD_3380_450 sig_type=std_logic lab=VDD}
N 3380 530 3380 550 {lab=slave_b1}
C {lab_pin.sym} 3380 550 1 0 {name=l_MP_S_1_slave_b1_3380_550 sig_type=std_logic lab=slave_b1}
N 3380 500 3420 500 {lab=VDD}
C {lab_pin.sym} 3420 500 0 0 {name=l_MP_S_1_VDD_3420_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 660 0 0 {name=MN_S_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 3580 660 3540 660 {lab=slave1}
C {lab_pin.sym} 3540 660 0 1 {name=l_MN_S_1_slave1_3540_660 sig_type=std_logic lab=slave1}
N 3620 630 3620 610 {lab=slave_b1}
C {lab_pin.sym} 3620 610 3 0 {name=l_MN_S_1_slave_b1_3620_610 sig_type=std_logic lab=slave_b1}
N 3620 690 3620 710 {lab=VSS}
C {lab_pin.sym} 3620 710 1 0 {name=l_MN_S_1_VSS_3620_710 sig_type=std_logic lab=VSS}
N 3620 660 3660 660 {lab=VSS}
C {lab_pin.sym} 3660 660 0 0 {name=l_MN_S_1_VSS_3660_660 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 500 0 0 {name=MP_SF1_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 3820 500 3780 500 {lab=slave_b1}
C {lab_pin.sym} 3780 500 0 1 {name=l_MP_SF1_1_slave_b1_3780_500 sig_type=std_logic lab=slave_b1}
N 3860 470 3860 450 {lab=VDD}
C {lab_pin.sym} 3860 450 3 0 {name=l_MP_SF1_1_VDD_3860_450 sig_type=std_logic lab=VDD}
N 3860 530 3860 550 {lab=sf_p1}
C {lab_pin.sym} 3860 550 1 0 {name=l_MP_SF1_1_sf_p1_3860_550 sig_type=std_logic lab=sf_p1}
N 3860 500 3900 500 {lab=VDD}
C {lab_pin.sym} 3900 500 0 0 {name=l_MP_SF1_1_VDD_3900_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 500 0 0 {name=MP_SF2_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4060 500 4020 500 {lab=ck_d}
C {lab_pin.sym} 4020 500 0 1 {name=l_MP_SF2_1_ck_d_4020_500 sig_type=std_logic lab=ck_d}
N 4100 470 4100 450 {lab=sf_p1}
C {lab_pin.sym} 4100 450 3 0 {name=l_MP_SF2_1_sf_p1_4100_450 sig_type=std_logic lab=sf_p1}
N 4100 530 4100 550 {lab=slave1}
C {lab_pin.sym} 4100 550 1 0 {name=l_MP_SF2_1_slave1_4100_550 sig_type=std_logic lab=slave1}
N 4100 500 4140 500 {lab=VDD}
C {lab_pin.sym} 4140 500 0 0 {name=l_MP_SF2_1_VDD_4140_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 660 0 0 {name=MN_SF2_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4300 660 4260 660 {lab=ck_b}
C {lab_pin.sym} 4260 660 0 1 {name=l_MN_SF2_1_ck_b_4260_660 sig_type=std_logic lab=ck_b}
N 4340 630 4340 610 {lab=slave1}
C {lab_pin.sym} 4340 610 3 0 {name=l_MN_SF2_1_slave1_4340_610 sig_type=std_logic lab=slave1}
N 4340 690 4340 710 {lab=sf_n1}
C {lab_pin.sym} 4340 710 1 0 {name=l_MN_SF2_1_sf_n1_4340_710 sig_type=std_logic lab=sf_n1}
N 4340 660 4380 660 {lab=VSS}
C {lab_pin.sym} 4380 660 0 0 {name=l_MN_SF2_1_VSS_4380_660 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 660 0 0 {name=MN_SF1_1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 4540 660 4500 660 {lab=slave_b1}
C {lab_pin.sym} 4500 660 0 1 {name=l_MN_SF1_1_slave_b1_4500_660 sig_type=std_logic lab=slave_b1}
N 4580 630 4580 610 {lab=sf_n1}
C {lab_pin.sym} 4580 610 3 0 {name=l_MN_SF1_1_sf_n1_4580_610 sig_type=std_logic lab=sf_n1}
N 4580 690 4580 710 {lab=VSS}
C {lab_pin.sym} 4580 710 1 0 {name=l_MN_SF1_1_VSS_4580_710 sig_type=std_logic lab=VSS}
N 4580 660 4620 660 {lab=VSS}
C {lab_pin.sym} 4620 660 0 0 {name=l_MN_SF1_1_VSS_4620_660 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 500 0 0 {name=MP_Q_1
l=0.13u
w=1.14u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 4780 500 4740 500 {lab=slave1}
C {lab_pin.sym} 4740 500 0 1 {name=l_MP_Q_1_slave1_4740_500 sig_type=std_logic lab=slave1}
N 4820 470 4820 450 {lab=VDD}
C {lab_pin.sym} 4820 450 3 0 {name=l_MP_Q_1_VDD_4820_450 sig_type=std_logic lab=VDD}
N 4820 530 4820 550 {lab=Q1}
C {lab_pin.sym} 4820 550 1 0 {name=l_MP_Q_1_Q1_4820_550 sig_type=std_logic lab=Q1}
N 4820 500 4860 500 {lab=VDD}
C {lab_pin.sym} 4860 500 0 0 {name=l_MP_Q_1_VDD_4860_500 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 660 0 0 {name=MN_Q_1
l=0.13u
w=0.82u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 5020 660 4980 660 {lab=slave1}
C {lab_pin.sym} 4980 660 0 1 {name=l_MN_Q_1_slave1_4980_660 sig_type=std_logic lab=slave1}
N 5060 630 5060 610 {lab=Q1}
C {lab_pin.sym} 5060 610 3 0 {name=l_MN_Q_1_Q1_5060_610 sig_type=std_logic lab=Q1}
N 5060 690 5060 710 {lab=VSS}
C {lab_pin.sym} 5060 710 1 0 {name=l_MN_Q_1_VSS_5060_710 sig_type=std_logic lab=VSS}
N 5060 660 5100 660 {lab=VSS}
C {lab_pin.sym} 5100 660 0 0 {name=l_MN_Q_1_VSS_5100_660 sig_type=std_logic lab=VSS}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=D0}
C {ipin.sym} -200 -370 0 0 {name=p2 lab=D1}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=CK}
C {opin.sym} -100 -400 0 0 {name=p4 lab=Q0}
C {opin.sym} -100 -370 0 0 {name=p5 lab=Q1}
C {iopin.sym} -200 -460 0 1 {name=p6 lab=VDD}
C {iopin.sym} -200 -520 0 1 {name=p7 lab=VDDH}
C {iopin.sym} -200 -280 0 1 {name=p8 lab=VSS}
