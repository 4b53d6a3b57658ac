# SKY130 GDS layers as (layer, datatype), checked against the cifoutput of sky130A.tech

# wells and implants
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)

# thick oxide and native markers
HVI = (75, 20)
HVNTM = (125, 20)
LVID = (81, 60)

# front end
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)

# precision poly resistor
URPM = (79, 20)
POLYRES = (66, 13)

# interconnect
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)

# labels and pins
LI1_LABEL = (67, 5)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)
MET1_PIN = (68, 16)
MET2_PIN = (69, 16)

PR_BOUNDARY = (235, 4)

LABEL = {MET1: MET1_LABEL, MET2: MET2_LABEL}
PIN = {MET1: MET1_PIN, MET2: MET2_PIN}
