v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
L 4 20 -10 50 -10 {}
L 4 20 10 50 10 {}
B 5 47.5 -12.5 52.5 -7.5 {name=HI dir=out}
B 5 47.5 7.5 52.5 12.5 {name=LO dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=VDDH dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
L 4 0 -40 0 -20 {}
L 4 20 -40 20 -20 {}
L 4 0 20 0 40 {}
T {@name} -20 -35 0 1 0.2 0.2 {}
T {@symname} -20 25 0 0 0.2 0.2 {}
T {HI} 25 -22 0 0 0.15 0.15 {}
T {LO} 25 -2 0 0 0.15 0.15 {}
