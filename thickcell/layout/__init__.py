"""Source to .mag, GDS and LEF."""
