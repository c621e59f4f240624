footprint = "switch"

[inputs.A]
related_power = "VDDH"

[outputs.X]
function = "A"
related_power = "VDDH"
