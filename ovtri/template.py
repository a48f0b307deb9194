"""Row template of the ovtri library, in micrometres."""

GRID = 0.005

# ROW AND SITE
SITE_NAME = "ovtri_site"
SITE_WIDTH = 0.48
ROW_HEIGHT = 5.04
TRACK_Y = 0.42

# RAILS
RAIL_WIDTH = 0.44
VSS_Y = 0.0
VDD_Y = ROW_HEIGHT

# RINGS (outer and hole edges in y, overhang past the side edges in x)
RING_WIDTH = 0.30
RING_OVERHANG = 0.15
PTAP_OUTER = (-0.15, 2.07)
PTAP_HOLE = (0.15, 1.77)
NTAP_OUTER = (2.55, 5.19)
NTAP_HOLE = (2.85, 4.89)

# WELL
NWELL_Y = (2.31, 5.43)
NWELL_OVERHANG = 0.39

# RING CONTACTS
CONTACT_PITCH = SITE_WIDTH
CONTACT_OFFSET = 0.24

# DEVICES
NMOS_ACTIV_Y = (0.48, 1.22)
PMOS_ACTIV_Y = (3.40, 4.56)
NMOS_FINGER_MAX = 0.74
PMOS_FINGER_MAX = 1.16
FINGERS_MAX = 8             # fingers of one device
GATE_LENGTH = 0.13
GATE_EXTENSION = 0.18
SD_EDGE_CLEARANCE = 0.45

# GATE PADS (poly pad and its contact, in y)
NMOS_PAD_Y = (1.40, 1.70)
PMOS_PAD_Y = (2.92, 3.22)
PAD_WIDTH = 0.30
PAD_ACTIV_CLEARANCE = 0.18

# CHANNEL BETWEEN THE RINGS (poly jumpers and Metal1 bridges)
JUMPER_Y = (2.16, 2.46)
BRIDGE_Y = (2.18, 2.44)

# ROUTING GRID (pins sit on the x tracks, vias land on the y tracks)
TRACK_X_PITCH = 0.48
TRACK_X_OFFSET = 0.24
PIN_LANDINGS = 2

# KIT RULES USED BY THE GENERATOR
CONT = 0.16                 # Cnt.a
CONT_SPACE = 0.18           # Cnt.b
CONT_ACTIV_ENCLOSURE = 0.07 # Cnt.c
CONT_GATE_SPACE = 0.11      # Cnt.f
GATE_SPACE = 0.18           # Gat.b
POLY_ACTIV_SPACE = 0.07     # Gat.d
M1_SPACE = 0.18             # M1.b
M1_ENDCAP = 0.05            # M1.c1
PIN_WIDTH = 0.21            # Via1 0.19 with M1 enclosure 0.01 on both sides
VIA1 = 0.19                 # V1.a
VIA1_ENDCAP = 0.05          # V1.c1

# GUARD RULES (OVT rules of the architecture, section Guard rules)
OVT_NP_SPACE = 1.80         # OVT.np, NMOS to PMOS source/drain Activ
OVT_DD_SPACE = 0.90         # OVT.dd, source/drain Activ of different signal nets in different islands
OVT_RING_WIDTH = 0.30       # OVT.ring.w

# pSD AS THE TEMPLATE PUTS IT (OVT.edge): over the ptap1 ring and over each PMOS island
PSD_TAP_ENCLOSURE = 0.03    # past the ptap1 ring Activ (pSD.c1)
PSD_ACTIV_ENCLOSURE = 0.18  # past PMOS source/drain Activ in x (pSD.c)
PSD_GATE_ENCLOSURE = 0.30   # past the PFET gate (pSD.i)
PSD_CLOSE = 0.37            # pSD gaps narrower than this are filled (Magic's pSD output: grow and shrink 0.185)

# GDS LAYERS (kit layer name and purpose: layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary.boundary": (189, 4),
}

# FINGER LIMIT ARITHMETIC
FAR_SIDE_CLEARANCE = 0.33   # pSD.j with pSD.c1 below NMOS, pSD gate enclosure with pSD.d1 above PMOS
PAD_TO_RING = 0.07


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def cell_width(sites):
    return snap(sites * SITE_WIDTH)


def ring_contact_xs(width):
    count = int(round(width / CONTACT_PITCH))
    return [snap(CONTACT_OFFSET + n * CONTACT_PITCH) for n in range(count)]


def channel_y():
    return snap((PTAP_HOLE[1] + NTAP_HOLE[0]) / 2)


def grid_x(index):
    return snap(TRACK_X_OFFSET + index * TRACK_X_PITCH)


def contacted_pitch():
    """Gate to gate with a contact between them."""
    return snap(2 * (CONT / 2 + CONT_GATE_SPACE + GATE_LENGTH / 2))


def uncontacted_pitch():
    return snap(GATE_LENGTH + GATE_SPACE)


def nmos_finger_limit():
    hole = PTAP_HOLE[1] - PTAP_HOLE[0]
    return snap(hole - FAR_SIDE_CLEARANCE - PAD_ACTIV_CLEARANCE - PAD_WIDTH - PAD_TO_RING)


def pmos_finger_limit():
    hole = NTAP_HOLE[1] - NTAP_HOLE[0]
    return snap(hole - FAR_SIDE_CLEARANCE - PAD_ACTIV_CLEARANCE - PAD_WIDTH - PAD_TO_RING)
