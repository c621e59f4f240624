* switch_x1, ideal switches and known capacitors and resistors for hand-checked energy and standby figures
.subckt switch_x1 A Y VDD VDDH VSS
* Y and H follow !A, Y charged from VDD and H from VDDH
s_up VDD Y VSS A open_high
s_down Y VSS A VSS close_high
s_hup VDDH H VSS A open_high
s_hdown H VSS A VSS close_high
c_int Y VSS 10f
c_h H VSS 5f
c_in A VSS 2f
r_vdd VDD VSS 1meg
r_vddh VDDH VSS 3.3meg
.model open_high sw vt=-0.5 vh=0.01 ron=10k roff=1e15
.model close_high sw vt=0.5 vh=0.01 ron=10k roff=1e15
.ends switch_x1
