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
GATE_LENGTH = 0.13
GATE_EXTENSION = 0.18
SD_EDGE_CLEARANCE = 0.45

# GATE PADS (poly pad and its contact, in y)
NMOS_PAD_Y = (1.40, 1.70)
PMOS_PAD_Y = (2.92, 3.22)
PAD_WIDTH = 0.30
PAD_ACTIV_CLEARANCE = 0.18

# CONTACT AND METAL1 RULES USED BY THE GENERATOR
CONT = 0.16
CONT_SPACE = 0.18
CONT_ACTIV_ENCLOSURE = 0.07
M1_ENDCAP = 0.05
PIN_WIDTH = 0.21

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
    return snap(CONTACT_OFFSET + index * SITE_WIDTH)


def nmos_finger_limit():
    hole = PTAP_HOLE[1] - PTAP_HOLE[0]
    return snap(hole - FAR_SIDE_CLEARANCE - PAD_ACTIV_CLEARANCE - PAD_WIDTH - PAD_TO_RING)


def pmos_finger_limit():
    hole = NTAP_HOLE[1] - NTAP_HOLE[0]
    return snap(hole - FAR_SIDE_CLEARANCE - PAD_ACTIV_CLEARANCE - PAD_WIDTH - PAD_TO_RING)
