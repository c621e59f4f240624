* A stand-in for a routed block, of ideal elements whose figures are known by hand. X0 holds the inverse of D, moved
* on by a matched line of 8.5 ns, so that it changes 0.5 ns after the middle of each CK edge when D changes 2 ns
* after it at 100 MHz. c1 is charged from VDD once per clock cycle and c2 from VDDH once per rise of D. r1 and r2
* draw a steady current from each supply. The switches of 1 kohm charge c1 and c2 with a time constant of 0.1 ns.
.subckt standin CK D X0 VDD VDDH VSS
.model closes sw vt=0.6 vh=0.05 ron=1k roff=1e15
.model opens sw vt=-0.6 vh=0.05 ron=1k roff=1e15
s1 VDD n1 CK VSS closes
s2 n1 VSS VSS CK opens
c1 n1 VSS 100f
s3 VDDH n2 D VSS closes
s4 n2 VSS VSS D opens
c2 n2 VSS 100f
r1 VDD VSS 1.2meg
r2 VDDH VSS 3.3meg
bx xin VSS v = v(VDDH) * (1 - v(D) / v(VDD))
rs xin line 50
t1 line VSS far VSS z0=50 td=8.5n
rt far VSS 50
bo X0 VSS v = 2 * v(far)
.ends
