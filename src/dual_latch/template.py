"""Cell template numbers"""

# All lengths in um.  The edges follow sg13g2_stdcell, measured from its layout.
SITE_NAME = "DLSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
HEIGHT = 2 * ROW_HEIGHT

RAIL_WIDTH = 0.44
VSS_RAILS_Y = (0.0, HEIGHT)
VDD_RAIL_Y = ROW_HEIGHT

TIE_HEIGHT = 0.30
PTIE_PSD_HALF = 0.18

NWELL_Y = (1.75, HEIGHT - 1.75)
NWELL_OVERHANG = 0.24

PSD_LOWER_Y = (1.76, 3.60)
PSD_UPPER_Y = (HEIGHT - 3.60, HEIGHT - 1.76)
PSD_OVERHANG = 0.07

PIN_GRID_X = 0.48
PIN_GRID_Y = 0.42

# GDS layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "prBoundary": (189, 4),
}


def width_for_sites(sites):
    return round(sites * SITE_WIDTH, 3)
