v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -30 -40 30 -40 30 40 -30 40 -30 -40 {}
L 4 -50 -20 -30 -20 {}
L 4 -50 0 -30 0 {}
L 4 -50 20 -30 20 {}
L 4 30 -20 50 -20 {}
L 4 30 0 50 0 {}
L 4 -30 14 -22 20 {}
L 4 -30 26 -22 20 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=D0 dir=in}
B 5 -52.5 -2.5 -47.5 2.5 {name=D1 dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=CK dir=in}
B 5 47.5 -22.5 52.5 -17.5 {name=Q0 dir=out}
B 5 47.5 -2.5 52.5 2.5 {name=Q1 dir=out}
B 5 -12.5 -62.5 -7.5 -57.5 {name=VDD dir=inout}
B 5 7.5 -62.5 12.5 -57.5 {name=VDDH dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -10 -60 -10 -40 {}
L 4 10 -60 10 -40 {}
L 4 0 40 0 60 {}
T {D0} -26 -26 0 0 0.15 0.15 {}
T {D1} -26 -6 0 0 0.15 0.15 {}
T {Q0} 10 -26 0 0 0.15 0.15 {}
T {Q1} 10 -6 0 0 0.15 0.15 {}
T {@name} 32 -55 0 0 0.2 0.2 {}
T {@symname} -30 42 0 0 0.2 0.2 {}
