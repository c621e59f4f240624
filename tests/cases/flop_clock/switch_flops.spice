* flip-flops made of ideal switches, with known clock energy at 1.2 V: the clock pin carries a capacitor to VSS, a
* capacitor is charged from VDD on each rising clock edge and emptied to VSS on the falling one, and a resistor
* draws a steady 100 nA from VDD
* dff_x1: 2 fF on CK, 3 fF charged every cycle and 1 fF more with D high: 7.20 fJ with D low, 8.64 fJ with D high
.subckt dff_x1 D CK Q VDD VDDH VSS
cck CK VSS 2f
scharge VDD n CK VSS swhigh
sempty n VSS VSS CK swlow
cn n VSS 3f
sdcharge VDD a CK VSS swhigh
sdata a m D VSS swhigh
sdempty m VSS VSS CK swlow
cm m VSS 1f
rleak VDD VSS 12meg
rq Q VSS 1meg
.model swhigh sw vt=0.6 vh=0 ron=1k roff=1e15
.model swlow sw vt=-0.6 vh=0 ron=1k roff=1e15
.ends
* dff2_x1: two bits behind one clock, 3 fF on CK, 6 fF charged every cycle and 0.5 fF more for each bit whose D is
* high: 12.96 fJ (6.48 fJ a bit) with D low, 14.40 fJ (7.20 fJ a bit) with D high
.subckt dff2_x1 D0 D1 CK Q0 Q1 VDD VDDH VSS
cck CK VSS 3f
scharge VDD n CK VSS swhigh
sempty n VSS VSS CK swlow
cn n VSS 6f
sdcharge0 VDD a0 CK VSS swhigh
sdata0 a0 m0 D0 VSS swhigh
sdempty0 m0 VSS VSS CK swlow
cm0 m0 VSS 0.5f
sdcharge1 VDD a1 CK VSS swhigh
sdata1 a1 m1 D1 VSS swhigh
sdempty1 m1 VSS VSS CK swlow
cm1 m1 VSS 0.5f
rleak VDD VSS 12meg
rq0 Q0 VSS 1meg
rq1 Q1 VSS 1meg
.model swhigh sw vt=0.6 vh=0 ron=1k roff=1e15
.model swlow sw vt=-0.6 vh=0 ron=1k roff=1e15
.ends
* sg13g2_dfrbp_1: 4 fF on CLK, 6 fF charged every cycle while RESET_B is high and 2 fF more with D low: 17.28 fJ
* with D low, 14.40 fJ with D high
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
cck CLK VSS 4f
scharge VDD b CLK VSS swhigh
sreset b n RESET_B VSS swhigh
sempty n VSS VSS CLK swlow
cn n VSS 6f
sdcharge VDD a CLK VSS swhigh
sdata a m VSS D swlow
sdempty m VSS VSS CLK swlow
cm m VSS 2f
rleak VDD VSS 12meg
rq Q VSS 1meg
rqn Q_N VSS 1meg
.model swhigh sw vt=0.6 vh=0 ron=1k roff=1e15
.model swlow sw vt=-0.6 vh=0 ron=1k roff=1e15
.ends
