# hullcheck layout generation
