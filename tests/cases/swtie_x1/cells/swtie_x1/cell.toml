footprint = "tie"

[outputs.HI]
function = "1"

[outputs.LO]
function = "0"
