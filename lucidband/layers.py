"""SG13G2 GDS layer numbers used by the layout code and the project's own rules."""

from .geometry import GRID

DBU_UM = 0.001
GRID_UM = GRID * DBU_UM

# FRONT END
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
SUBSTRATE = (40, 0)
SUBSTRATE_TEXT = (40, 25)

# BACK END
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# INDUCTOR RECOGNITION
IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TEXT = (63, 0)

# PINS AND LABELS
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

BY_NAME = {"TopMetal1": TOPMETAL1, "TopMetal2": TOPMETAL2}
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]


def pin(layer):
    return (layer[0], PIN_DATATYPE)


def text(layer):
    return (layer[0], TEXT_DATATYPE)
