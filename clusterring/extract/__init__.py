"""Magic extraction of our layouts (devices, parasitic C, and R where it works)."""
