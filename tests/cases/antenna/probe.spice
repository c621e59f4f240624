* hand-written case: an inverter on A with a thick-oxide NMOS on B, and a wiring capacitor and resistor
.subckt probe A B Y VDD VDDH VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.4788p pd=3.12u as=0.3876p ps=2.96u w=1.14u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.3444p pd=2.48u as=0.2788p ps=2.32u w=0.82u l=0.13u pre_layout=0
X2 VSS B Y VSS sg13_hv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=0.45u m=2
Cw0 A VSS 1e-16
R0 Y VSS 1e15
.ends probe
