* swbufh_x1, a buffer on VDDH alone, from ideal switches and known capacitors for hand-checked energy, capacitance
* and standby figures referred to VDDH
.subckt swbufh_x1 A X VDD VDDH VSS
* X follows A, charged from VDDH; the switches turn at 1.5 V, within every corner's VDDH
s_up VDDH X A VSS close_high
s_down X VSS VSS A open_high
c_x X VSS 10f
c_in A VSS 2f
r_vddh VDDH VSS 3.3meg
.model close_high sw vt=1.5 vh=0.01 ron=10k roff=1e15
.model open_high sw vt=-1.5 vh=0.01 ron=10k roff=1e15
.ends swbufh_x1
