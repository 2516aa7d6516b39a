"""Layout generation for hullcheck cells."""
