footprint = "switch"

[outputs.Y]
function = "!A"
