footprint = "probe"

[outputs.Y]
function = "!A"
