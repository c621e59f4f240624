* swnand2_x1, a two-input NAND of ideal switches whose delays follow from one RC
.subckt swnand2_x1 A B Y VDD VDDH VSS
* A swings to VDD and B to VDDH, and each switch turns at the middle of its own input's swing, so a side input
* held at the wrong rail leaves B's switches open
s_up_a VDD Y VSS A a_open_high
s_up_b VDD Y VSS B b_open_high
s_down_a Y mid A VSS a_close_high
s_down_b mid VSS B VSS b_close_high
c_y Y VSS 10f
c_a A VSS 2f
c_b B VSS 3f
r_vdd VDD VSS 1meg
.model a_open_high sw vt=-0.6 vh=0.001 ron=10k roff=1e15
.model a_close_high sw vt=0.6 vh=0.001 ron=10k roff=1e15
.model b_open_high sw vt=-1.65 vh=0.001 ron=10k roff=1e15
.model b_close_high sw vt=1.65 vh=0.001 ron=10k roff=1e15
.ends swnand2_x1
