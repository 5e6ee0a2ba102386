"""SKY130 layers and drawing units for the core"""

# Drawing layers (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# Port labels, one text layer per metal
LABEL = {
    LI: (67, 5),
    MET1: (68, 5),
    MET2: (69, 5),
    MET3: (70, 5),
    MET4: (71, 5),
}

# Database unit and drawing grid (um)
DBU = 0.001
GRID = 0.005


def to_dbu(value):
    return int(round(value / DBU))


def grow(box, margin):
    """A box grown on every side by margin, or shrunk where margin is negative"""
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
