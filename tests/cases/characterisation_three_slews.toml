[tables]
slews_ns = [0.02, 0.05, 0.1]
loads_pf = [0.001, 0.01, 0.03]

[thresholds]
input = 50
output = 50
slew_lower = 20
slew_upper = 80

[transient]
max_step_ns = 0.01
lead_ns = 0.2
settle_ns = 2.0
settle_ns_per_pf = 100.0
settled = 0.01
options = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

[capacitance]
slew_ns = 0.05

[leakage]
options = "abstol=1e-15 vntol=1e-9 gmin=1e-15"

[verilog]
slew_ns = 0.05
load_pf = 0.01

[constraints]
slews_ns = [0.01, 0.02]
pushout = 10
glitch = 10
steps = 6
margin_ns = 0.15
pulse_ns = 1.0
settle_ns = 1.5
data_slew_ns = 0.05
