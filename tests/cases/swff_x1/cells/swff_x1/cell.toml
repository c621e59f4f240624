footprint = "dff"

[ff]
clocked_on = "CK"
next_state = "D"
nets = { m = "!CK & D | CK & IQ", s = "IQ" }

[outputs.Q]
function = "IQ"
