* a made-up subcircuit with the kit converter's name and pins in another order
.subckt sg13g2_LevelUp i o vss iovdd vdd
r1 i o 1k
.ends
