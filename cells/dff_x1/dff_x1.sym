v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -30 30 -30 30 30 -30 30 -30 -30 {}
L 4 -50 -10 -30 -10 {}
L 4 -50 10 -30 10 {}
L 4 30 -10 50 -10 {}
L 4 -30 4 -22 10 {}
L 4 -30 16 -22 10 {}
B 5 -52.5 -12.5 -47.5 -7.5 {name=D dir=in}
B 5 -52.5 7.5 -47.5 12.5 {name=CK dir=in}
B 5 47.5 -12.5 52.5 -7.5 {name=Q dir=out}
B 5 -12.5 -52.5 -7.5 -47.5 {name=VDD dir=inout}
B 5 7.5 -52.5 12.5 -47.5 {name=VDDH dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
L 4 -10 -50 -10 -30 {}
L 4 10 -50 10 -30 {}
L 4 0 30 0 50 {}
T {D} -26 -16 0 0 0.15 0.15 {}
T {Q} 14 -16 0 0 0.15 0.15 {}
T {@name} 32 -45 0 0 0.2 0.2 {}
T {@symname} -30 32 0 0 0.2 0.2 {}
