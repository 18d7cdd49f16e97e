"""GDS layers of the sky130 layout that Magic writes."""

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
HVI = (75, 20)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVNTM = (125, 20)
BOUNDARY = (235, 4)

# text labels of pins
LI1_LABEL = (67, 5)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
