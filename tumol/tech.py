# ==========================================================================
# tech.py    SG13G2 layers, layout rules and cell template
# ==========================================================================

KIT = "ihp-sg13g2"

# --------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# --------------------------------------------------------------------------

# Keys are the kit's layer names, without the purpose where it is drawing.
LAYERS = {
    "Activ":               (1, 0),
    "GatPoly":             (5, 0),
    "Cont":                (6, 0),
    "Metal1":              (8, 0),
    "Metal1.pin":          (8, 2),
    "Metal1.text":         (8, 25),
    "pSD":                 (14, 0),
    "NWell":               (31, 0),
    "prBoundary.boundary": (189, 4),
}

# --------------------------------------------------------------------------
# Rules of "SG13G2 Process Layout Rules", in nm
# --------------------------------------------------------------------------

RULES = {
    "Act.a":  150,      # Activ width
    "Act.b":  210,      # Activ space
    "Act.c":  230,      # Activ drain/source extension
    "Gat.a":  130,      # GatPoly width
    "Gat.b":  180,      # GatPoly space
    "Gat.c":  180,      # GatPoly end cap over Activ
    "Gat.d":  70,       # GatPoly space to Activ
    "Cnt.a":  160,      # Cont size
    "Cnt.b":  180,      # Cont space
    "Cnt.c":  70,       # Activ enclosure of Cont
    "Cnt.d":  70,       # GatPoly enclosure of Cont
    "Cnt.e":  140,      # Cont on GatPoly space to Activ
    "Cnt.f":  110,      # Cont on Activ space to GatPoly
    "M1.a":   160,      # Metal1 width
    "M1.b":   180,      # Metal1 space
    "M1.c1":  50,       # Metal1 end cap over Cont
    "M1.d":   90000,    # Metal1 area, nm2
    "M1.e":   220,      # Metal1 space next to a line wider than 0.3 um
    "NW.c":   310,      # NWell enclosure of P+Activ
    "NW.d":   310,      # NWell space to N+Activ
    "pSD.c":  180,      # pSD enclosure of P+Activ in NWell
    "pSD.c1": 30,       # pSD enclosure of P+Activ in PWell
    "pSD.d1": 30,       # pSD space to N+Activ in NWell
    "pSD.i":  300,      # pSD enclosure of PFET gate
    "pSD.j":  300,      # pSD space to NFET gate
    "V1.a":   190,      # Via1 size
    "V1.c":   10,       # Metal1 enclosure of Via1
    "V1.c1":  50,       # Metal1 end cap over Via1
}

# --------------------------------------------------------------------------
# Cell template, in nm
# --------------------------------------------------------------------------

SITE_WIDTH = 480
ROW_HEIGHT = 3780
RAIL_HALF = 220
TIE_HALF = 150

# The wells and implants repeat the kit's rows, so that cells abut kit cells.
NWELL_BOTTOM = 1750
NWELL_TOP = 4170
NWELL_OVERHANG = 240
PSD_BOTTOM = 1760
PSD_TOP = 3600
PSD_OVERHANG = 70
PSD_TIE_HALF = TIE_HALF + RULES["pSD.c1"]

# N devices grow up from N_BASE, P devices grow down from P_BASE.
N_BASE = PSD_TIE_HALF + RULES["pSD.j"]
P_BASE = PSD_TOP - RULES["pSD.i"]

# Distances from the cell's side that keep every pair of abutting cells,
# ours and the kit's, clean.
EDGE_ACTIV = 105

# P devices may start 105 nm from the side, so their implant reaches 5 nm
# further out than the kit's to keep pSD.c.
PSD_DEVICE_OVERHANG = RULES["pSD.c"] - EDGE_ACTIV
EDGE_POLY = 90
EDGE_METAL1 = 90

# Metal1 straps over diffusion contacts, which M1.c lets end flush at the sides.
STRAP_WIDTH = RULES["Cnt.a"]

# Via1 landings for the router on vertical Metal2 tracks at the site centres
TRACK_OFFSET = SITE_WIDTH // 2
LANDING_SIDE = RULES["V1.a"] // 2 + RULES["V1.c"]
LANDING_END = RULES["V1.a"] // 2 + RULES["V1.c1"]

# Contacted and uncontacted gate pitches.
GATE_HALF = RULES["Gat.a"] // 2
NECK = RULES["Gat.d"]
PITCH_SHARED = 480

NARROW_LIMIT = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]


def um(value_nm):
    return value_nm / 1000.0
