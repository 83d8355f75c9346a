"""Layout from netlists: placement, routing, shapes, GDS (gdstk)."""
