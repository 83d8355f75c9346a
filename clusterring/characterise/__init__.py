"""ngspice benches with the kit's models."""
