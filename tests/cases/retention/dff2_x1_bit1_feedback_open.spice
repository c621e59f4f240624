* dff2_x1 with bit 1's master latch feedback opened: MP_MF2_1 and MN_MF2_1 drive master_fb1 in place of master1
.subckt dff2_x1 D0 D1 CK Q0 Q1 VDD VDDH VSS
*.PININFO D0:I D1:I CK:I Q0:O Q1:O VDD:B VDDH:B VSS:B
XMP_CKB ck_b CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_CKB ck_b CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_CKD ck_d ck_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_CKD ck_d ck_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_TGM_0 master0 ck_b D0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_TGM_0 master0 ck_d D0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_M_0 master_b0 master0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_M_0 master_b0 master0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_MF1_0 mf_p0 master_b0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_MF2_0 master0 ck_b mf_p0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_MF2_0 master0 ck_d mf_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_MF1_0 mf_n0 master_b0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_TGS_0 slave0 ck_d master_b0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_TGS_0 slave0 ck_b master_b0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_S_0 slave_b0 slave0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_S_0 slave_b0 slave0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_SF1_0 sf_p0 slave_b0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_SF2_0 slave0 ck_d sf_p0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_SF2_0 slave0 ck_b sf_n0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_SF1_0 sf_n0 slave_b0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_Q_0 Q0 slave0 VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
XMN_Q_0 Q0 slave0 VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1 m=1
XMN_TGM_1 master1 ck_b D1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_TGM_1 master1 ck_d D1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_M_1 master_b1 master1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_M_1 master_b1 master1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_MF1_1 mf_p1 master_b1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_MF2_1 master_fb1 ck_b mf_p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_MF2_1 master_fb1 ck_d mf_n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_MF1_1 mf_n1 master_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_TGS_1 slave1 ck_d master_b1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_TGS_1 slave1 ck_b master_b1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_S_1 slave_b1 slave1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_S_1 slave_b1 slave1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_SF1_1 sf_p1 slave_b1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_SF2_1 slave1 ck_d sf_p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_SF2_1 slave1 ck_b sf_n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_SF1_1 sf_n1 slave_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_Q_1 Q1 slave1 VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
XMN_Q_1 Q1 slave1 VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1 m=1
.ends
