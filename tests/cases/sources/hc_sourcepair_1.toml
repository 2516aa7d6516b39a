# hc_sourcepair_1 source: a sensitive pair that only a source-side placement separates
name = "hc_sourcepair_1"
kit = "ihp-sg13g2"
kind = "logic"
sites = 6
ports = ["G1", "G2", "VDD", "VSS"]
inputs = ["G1", "G2"]

[[device]]
name = "MP1"
type = "pmos"
gate = "G1"
source = "x"
drain = "VDD"
width = 1.12

[[device]]
name = "MP2"
type = "pmos"
gate = "G2"
source = "y"
drain = "VDD"
width = 1.12

[[sensitive]]
name = "pair"
nets = ["x", "y"]
