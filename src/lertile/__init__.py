"""SKY130 layout primitives and memory blocks, each with its SPICE twin."""
