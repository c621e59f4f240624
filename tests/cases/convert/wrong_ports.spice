.subckt lsup_x1 A Y VDD VDDH VSS
r1 A Y 1k
.ends
