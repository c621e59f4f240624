* a converter made of ideal switches: X goes to VDDH when A is above 0.6 V and to VSS below it, A carries 5 fF,
* and resistors draw 10 nA from VDDH and 1 nA from VDD at 3.3 V and 1.2 V
.subckt lsup_x1 A X VDD VDDH VSS
sup VDDH X A VSS swup
sdown X VSS VSS A swdown
cin A VSS 5f
rvddh VDDH VSS 330meg
rvdd VDD VSS 1.2g
.model swup sw vt=0.6 vh=0 ron=10k roff=1e15
.model swdown sw vt=-0.6 vh=0 ron=10k roff=1e15
.ends
