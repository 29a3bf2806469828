"""SG13G2 layers and the few rule values the generators draw to."""

KIT = "ihp-sg13g2"

# name: (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "Activ.mask": (1, 20),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "TRANS": (26, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "EmWind": (33, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "HeatTrans": (51, 0),
    "HeatRes": (52, 0),
    "TEXT": (63, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}

# database unit is 1 nm
DBU_UM = 0.001

# cut sizes and spacings (Cnt.a/b, V1.a/b, Vn.a/b)
CONT_SIZE = 160
CONT_SPACE = 180
VIA_SIZE = 190
VIA_SPACE = 220
VIA_ENCLOSURE = 100

METAL_WIDTH = 500
METAL_SPACE = 500

# layout grid of the kit
MANUFACTURING_GRID = 5


class KitError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported, only {KIT}")
    return name
