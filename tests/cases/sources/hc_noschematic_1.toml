# cell source with no schematic beside it
name = "hc_noschematic_1"
kit = "ihp-sg13g2"
kind = "logic"
sites = 4
ports = ["A", "Y", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[[device]]
name = "MN1"
type = "nmos"
gate = "A"
source = "VSS"
drain = "Y"
width = 0.74
