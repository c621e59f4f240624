* swff_x1, an ideal flip-flop of switches and capacitors whose setup time follows from the master's RC
.subckt swff_x1 D CK Q VDD VDDH VSS
* master: m follows D through 1 kohm onto 20 fF while CK is below 0.6 V, and holds while CK is above
s_master D m VSS CK below_half
c_master m VSS 20f
e_master mb VSS m VSS 1
* while the master is shut, a keeper through 10 Mohm, too weak to matter within a probe, gives m two DC states
s_master_keep km m CK VSS above_half_weak
b_master_keep km VSS v = v(VDD) / 2 * (1 + tanh(40 * (v(m) - 0.5 * v(VDD))))
* slave: s follows m through 10 kohm onto 10 fF while CK is above 0.6 V
s_slave mb s CK VSS above_half
c_slave s VSS 10f
* while the slave is shut, a keeper through 100 kohm holds s at the rail it is nearer, so that it has two DC states
s_keep k s VSS CK keep_below_half
b_keep k VSS v = v(VDD) / 2 * (1 + tanh(40 * (v(s) - 0.5 * v(VDD))))
* Q turns over where s passes 0.36 V, a share of 0.3 of VDD at 1.2 V, so that rising and falling setup times differ
b_out Q VSS v = v(VDD) / 2 * (1 + tanh(40 * (v(s) - 0.3 * v(VDD))))
* input loads, so that a held run reads a capacitance: 1 fF on CK, 2 fF on D and, while CK is low, the master's 20 fF
c_ck CK VSS 1f
c_d D VSS 2f
r_vdd VDD VSS 1meg
.model below_half sw vt=-0.6 vh=0.001 ron=1k roff=1e15
.model above_half sw vt=0.6 vh=0.001 ron=10k roff=1e15
.model keep_below_half sw vt=-0.6 vh=0.001 ron=100k roff=1e15
.model above_half_weak sw vt=0.6 vh=0.001 ron=10meg roff=1e15
.ends swff_x1
