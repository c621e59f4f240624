* probe_x1, ideal switches and known wiring for a hand-checked split of the charge that VDD delivers
.subckt probe_x1 A Y VDD VSS
* Y follows !A, charged from VDD through s_up
s_up VDD Y VSS A open_high
s_down Y VSS A VSS close_high
c_int Y VSS 10f
* A rising returns 3 fF times its swing into VDD, and Y falling draws 2 fF times its swing
c_av A VDD 3f
c_vy VDD Y 2f
c_in A VSS 2f
r_vdd VDD VSS 1meg
.model open_high sw vt=-0.5 vh=0.01 ron=10k roff=1e15
.model close_high sw vt=0.5 vh=0.01 ron=10k roff=1e15
.ends probe_x1
