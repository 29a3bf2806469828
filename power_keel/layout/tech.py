"""SG13G2 layers and the few rule values the generators draw to."""

KIT = "ihp-sg13g2"

# name: (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "Activ.mask": (1, 20),
    "GatPoly": (5, 0),
    "GatPoly.pin": (5, 2),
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
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "nBuLay": (32, 0),
    "EmWind": (33, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "MIM": (36, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "Vmim": (129, 0),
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

# front-end rules of the hv MOS templates and the well tie
ACTIV_SPACE = 210               # Act.b
ACTIV_OVER_CONT = 70            # Cnt.c
POLY_OVER_CONT = 70             # Cnt.d
GATE_CONT_TO_ACTIV = 140        # Cnt.e
CONT_TO_GATE = 110              # Cnt.f
POLY_ENDCAP = 180               # Gat.c
HV_NMOS_MIN_L = 450             # Gat.a3
HV_PMOS_MIN_L = 400             # Gat.a4
METAL1_SPACE = 180              # M1.b
METAL1_ENDCAP = 50              # M1.c1
METAL1_MIN_AREA = 90000         # M1.d, in nm2
PSD_OVER_PACTIV = 180           # pSD.c
PSD_OVER_HV_GATE = 400          # pSD.i1
NWELL_OVER_HV_PACTIV = 620      # NW.c1
NWELL_OVER_TIE = 240            # NW.e
TGO_OVER_ACTIV = 270            # TGO.a
TGO_TO_ACTIV = 270              # TGO.b
TGO_OVER_GATE = 340             # TGO.c

# layout grid of the kit
MANUFACTURING_GRID = 5


class KitError(ValueError):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported, only {KIT}")
    return name
