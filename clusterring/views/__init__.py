"""Views a block needs, made from our own layouts: LEF (and Liberty, later)."""
