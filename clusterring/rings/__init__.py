"""Ring oscillators: one per logic cell, input position and fan-out, built from our cells."""
