# cell source without its ports
name = "hc_noports_1"
kit = "ihp-sg13g2"
kind = "fill"
sites = 1
