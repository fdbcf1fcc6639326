"""Place and route of a block of otadi cells with OpenROAD-flow-scripts."""
