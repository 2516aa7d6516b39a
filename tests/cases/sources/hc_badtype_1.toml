# cell source with a device type that is neither nmos nor pmos
name = "hc_badtype_1"
kit = "ihp-sg13g2"
kind = "logic"
sites = 4
ports = ["A", "Y", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[[device]]
name = "MN1"
type = "nfet"
gate = "A"
source = "VSS"
drain = "Y"
width = 0.74
