* inverter whose pull-up sits on VDDH, so that only wiring reaches VDD
.subckt nodev_x1 A Y VDD VDDH VSS
X0 Y A VDDH VDDH sg13_lv_pmos w=1.14u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.82u l=0.13u
Cw0 A VDD 0.1f
Cw1 VDD Y 0.1f
.ends nodev_x1
