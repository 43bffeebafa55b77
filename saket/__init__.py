"""Saket, SG13G2 layout primitives and the analog blocks built from them."""
