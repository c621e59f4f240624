* Stand-in cells of ideal elements for the composed block bench. late_x1 copies A to Y 8.5 ns later on a matched
* line, drive_x1 inverts A onto X through 1 kohm switches from VDDH, and clock_x1 charges 100 fF from VDD through
* 1 kohm while CK is high. With D changing 2 ns after each clock edge, X0 changes 0.5 ns after the next edge.
.model closes sw vt=0.6 vh=0.05 ron=1k roff=1e15
.model opens sw vt=-0.6 vh=0.05 ron=1k roff=1e15

.subckt clock_x1 CK VDD VDDH VSS
s1 VDD n1 CK VSS closes
s2 n1 VSS VSS CK opens
c1 n1 VSS 100f
.ends clock_x1

.subckt late_x1 A Y VDD VDDH VSS
bx xin VSS v = v(A)
rs xin line 50
t1 line VSS far VSS z0=50 td=8.5n
rt far VSS 50
by Y VSS v = 2 * v(far)
.ends late_x1

.subckt drive_x1 A X VDD VDDH VSS
s1 VDDH X VSS A opens
s2 X VSS A VSS closes
.ends drive_x1

.subckt fill_2 VDD VDDH VSS
cw VDD VSS 1f
.ends fill_2
