* swff2_x1, two ideal flip-flops of switches and capacitors on one clock, as swff_x1 per bit; bit 1's master resistor
* is half of bit 0's and its slave resistor twice, so that its setup time is half and its clock-to-output delay twice
* as long
.subckt swff2_x1 D0 D1 CK Q0 Q1 VDD VDDH VSS
* bit 0: master 1 kohm onto 20 fF, slave 10 kohm onto 10 fF
s_master0 D0 m0 VSS CK below_half
c_master0 m0 VSS 20f
e_master0 mb0 VSS m0 VSS 1
s_master_keep0 km0 m0 CK VSS above_half_weak
b_master_keep0 km0 VSS v = v(VDD) / 2 * (1 + tanh(40 * (v(m0) - 0.5 * v(VDD))))
s_slave0 mb0 s0 CK VSS above_half
c_slave0 s0 VSS 10f
s_keep0 k0 s0 VSS CK keep_below_half
b_keep0 k0 VSS v = v(VDD) / 2 * (1 + tanh(40 * (v(s0) - 0.5 * v(VDD))))
b_out0 Q0 VSS v = v(VDD) / 2 * (1 + tanh(40 * (v(s0) - 0.3 * v(VDD))))
* bit 1: master 500 ohm onto 20 fF, slave 20 kohm onto 10 fF
s_master1 D1 m1 VSS CK below_half_fast
c_master1 m1 VSS 20f
e_master1 mb1 VSS m1 VSS 1
s_master_keep1 km1 m1 CK VSS above_half_weak
b_master_keep1 km1 VSS v = v(VDD) / 2 * (1 + tanh(40 * (v(m1) - 0.5 * v(VDD))))
s_slave1 mb1 s1 CK VSS above_half_slow
c_slave1 s1 VSS 10f
s_keep1 k1 s1 VSS CK keep_below_half
b_keep1 k1 VSS v = v(VDD) / 2 * (1 + tanh(40 * (v(s1) - 0.5 * v(VDD))))
b_out1 Q1 VSS v = v(VDD) / 2 * (1 + tanh(40 * (v(s1) - 0.3 * v(VDD))))
* input loads: 1 fF on CK, 2 fF on D0 and 3 fF on D1, each with its master's 20 fF while CK is low
c_ck CK VSS 1f
c_d0 D0 VSS 2f
c_d1 D1 VSS 3f
r_vdd VDD VSS 1meg
.model below_half sw vt=-0.6 vh=0.001 ron=1k roff=1e15
.model below_half_fast sw vt=-0.6 vh=0.001 ron=500 roff=1e15
.model above_half sw vt=0.6 vh=0.001 ron=10k roff=1e15
.model above_half_slow sw vt=0.6 vh=0.001 ron=20k roff=1e15
.model keep_below_half sw vt=-0.6 vh=0.001 ron=100k roff=1e15
.model above_half_weak sw vt=0.6 vh=0.001 ron=10meg roff=1e15
.ends swff2_x1
