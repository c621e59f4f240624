footprint = "dff2"

[ff]
clocked_on = "CK"
next_state = { IQ0 = "D0", IQ1 = "D1" }
nets = { m0 = "!CK & D0 | CK & IQ0", s0 = "IQ0", m1 = "!CK & D1 | CK & IQ1", s1 = "IQ1" }

[outputs.Q0]
function = "IQ0"

[outputs.Q1]
function = "IQ1"
