# hullcheck package

KIT = "ihp-sg13g2"
