"""hullcheck: ring, tap and sensitive-spacing checks for guard-ringed SG13G2 cells."""

KIT = "ihp-sg13g2"
