# cell source for a kit that is not on this machine
name = "hc_nokit_1"
kit = "nokit"
kind = "fill"
sites = 1
ports = ["VDD", "VSS"]
