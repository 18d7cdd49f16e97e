"""Extracted netlists to Liberty, Verilog and datasheets."""
