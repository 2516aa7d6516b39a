# cell source with a broken line
name = "hc_garbled_1"
kit = "ihp-sg13g2
kind = "fill"
