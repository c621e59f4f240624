* inv_x1 as extracted, with one element continued over two lines
.subckt inv_x1 A Y VDD VDDH VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.4788p pd=3.12u as=0.3876p ps=2.96u
+ w=1.14u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.3444p pd=2.48u as=0.2788p ps=2.32u w=0.82u l=0.13u pre_layout=0
Cw0 A VDD 1.606e-17
Cw1 A VDD 5.601e-17
Cw3 A VSS 1.4547e-16
Cw4 A Y 1.6602e-16
Cw5 VDD VDDH 1.46e-18
Cw9 VDD VSS 1.1909e-16
Cw11 VDD Y 7.925e-17
Rfloat0 well_0_5_97 0 1e15
.ends inv_x1
