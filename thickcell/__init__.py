"""thickcell: SKY130 thick-oxide standard cells from 1.8 V sources."""
