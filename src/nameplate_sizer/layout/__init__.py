"""Layout: device primitives, placement and routing, one generator for each cell."""
