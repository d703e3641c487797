"""Measurement and loop-bench code of the dalrail PLL."""
