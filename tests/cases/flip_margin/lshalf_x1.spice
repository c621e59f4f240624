* stand-in level converter: X rises once A/2 passes 0.15 * VDDH, so it flips from VDD = 0.3 * VDDH, and falls
* once A/2 drops below 0.02 * VDDH, which is always after A's middle crossing in the searched range
.subckt lshalf_x1 A X VDD VDDH VSS
ra1 A half 1e6
ra2 half VSS 1e6
rh1 VDDH rise 1.7e6
rh2 rise fall 0.26e6
rh3 fall VSS 0.04e6
sup VDDH X half rise ideal
sdown X VSS fall half ideal
.model ideal sw vt=0 vh=0 ron=100 roff=1e12
.ends lshalf_x1
