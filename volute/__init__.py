"""Measurement library and loop model of volute-pll."""
