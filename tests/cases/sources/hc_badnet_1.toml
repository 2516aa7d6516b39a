# cell source whose NMOS drain is on a net that the schematic does not hold
name = "hc_badnet_1"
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
drain = "Z"
width = 0.74
