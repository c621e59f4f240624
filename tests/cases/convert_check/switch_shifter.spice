* a converter of ideal switches that draws charge from both supplies on both edges, for the convert bench against its
* own Liberty: a node of 4 fF charged from VDD while A is low, X and a node of 3 fF charged from VDDH while A is high,
* 5 fF from A to VSS and 1 fF from A to each supply, and resistors that draw 1 nA from VDD and 10 nA from VDDH
.subckt lsup_x1 A X VDD VDDH VSS
sbup VDD ab VSS A swdown
sbdown ab VSS A VSS swup
cab ab VSS 4f
sup VDDH X A VSS swup
sdown X VSS VSS A swdown
shup VDDH h A VSS swup
shdown h VSS VSS A swdown
ch h VSS 3f
cin A VSS 5f
cvdd A VDD 1f
cvddh A VDDH 1f
rvddh VDDH VSS 330meg
rvdd VDD VSS 1.2g
.model swup sw vt=0.6 vh=0 ron=10k roff=1e15
.model swdown sw vt=-0.6 vh=0 ron=10k roff=1e15
.ends
