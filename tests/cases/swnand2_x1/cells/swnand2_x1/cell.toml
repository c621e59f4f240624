footprint = "nand2"

[inputs.B]
related_power = "VDDH"

[outputs.Y]
function = "!(A & B)"
