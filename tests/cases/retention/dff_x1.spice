* dff_x1 schematic netlist with X device lines, standing in for the extracted netlist
.subckt dff_x1 D CK Q VDD VDDH VSS
*.PININFO D:I CK:I Q:O VDD:B VDDH:B VSS:B
XMP_CKB ck_b CK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_CKB ck_b CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_CKD ck_d ck_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_CKD ck_d ck_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_TGM master ck_b D VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_TGM master ck_d D VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_M master_b master VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
XMN_M master_b master VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_MF1 mf_p master_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_MF2 master ck_b mf_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_MF2 master ck_d mf_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_MF1 mf_n master_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_TGS slave ck_d master_b VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_TGS slave ck_b master_b VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_S slave_b slave VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_S slave_b slave VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_SF1 sf_p slave_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP_SF2 slave ck_d sf_p VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN_SF2 slave ck_b sf_n VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN_SF1 sf_n slave_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP_Q Q slave VDD VDD sg13_lv_pmos w=1.14u l=0.13u ng=1 m=1
XMN_Q Q slave VSS VSS sg13_lv_nmos w=0.82u l=0.13u ng=1 m=1
.ends
