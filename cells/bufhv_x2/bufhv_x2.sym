v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 30 0 50 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=X dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=VDDH dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
L 4 0 -40 0 -10 {}
L 4 20 -40 20 0 {}
L 4 0 10 0 40 {}
A 4 25 0 5 180 360 {}
T {@name} -20 -35 0 1 0.2 0.2 {}
T {@symname} -20 25 0 0 0.2 0.2 {}
