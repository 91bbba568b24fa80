"""Blocks drawn from the primitive generators, each written to its own GDS."""
