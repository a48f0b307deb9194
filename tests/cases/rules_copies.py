"""Copies of a built cell's GDS with one guard rule broken, or kept just inside its limit."""
import sys

import klayout.db as db

from ovtri import rules
from ovtri import template as t

NMOS_TOP = t.NMOS_ACTIV_Y[1]


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


class Copy:
    def __init__(self, source):
        self.layout = db.Layout()
        self.layout.read(str(source))
        if abs(self.layout.dbu - 0.001) > 1e-9:
            raise ValueError(f"{source}: database unit {self.layout.dbu}, the copies assume 0.001 um")
        self.cell = self.layout.top_cell()
        self.width = self.cell.bbox_per_layer(self.index("prBoundary.boundary")).width() / 1000

    def index(self, name):
        return self.layout.layer(*t.LAYERS[name])

    def region(self, name):
        return db.Region(self.cell.shapes(self.index(name))).merged()

    def add(self, name, shape):
        self.cell.shapes(self.index(name)).insert(shape)

    def cut(self, name, shape):
        kept = self.region(name) - (shape if isinstance(shape, db.Region) else db.Region(shape))
        self.cell.shapes(self.index(name)).clear()
        self.cell.shapes(self.index(name)).insert(kept)

    def islands(self, kind):
        layers = {name: self.region(name) for name in ("Activ", "pSD", "NWell")}
        return [polygon.bbox() for polygon in rules.device_islands(layers)[kind].each()]

    def write(self, path):
        self.layout.write(str(path))


# RINGS

def ring_gap(copy, kind, side, keep=0.0):
    """A gap across a ring side; keep leaves that much of the side standing."""
    o, w = t.RING_OVERHANG, t.RING_WIDTH
    hole = t.PTAP_HOLE if kind == "n" else t.NTAP_HOLE
    outer = t.PTAP_OUTER if kind == "n" else t.NTAP_OUTER
    middle = (hole[0] + hole[1]) / 2
    if side == "edge":
        copy.cut("Activ", box(-o, middle - 0.1, -o + w - keep, middle + 0.1))
    else:
        # between the first two ring contacts, on the rail side
        x = t.CONTACT_OFFSET + t.CONTACT_PITCH / 2
        low, high = (outer[0], hole[0]) if kind == "n" else (hole[1], outer[1])
        copy.cut("Activ", box(x - 0.08, low + keep, x + 0.08, high))


def ring_narrow(copy, width):
    """The ptap1 ring's channel-side bar narrowed to width over 0.5 um."""
    top = t.PTAP_OUTER[1]
    copy.cut("Activ", box(1.0, t.PTAP_HOLE[1], 1.5, top - width))


def ring_untied(copy, kind="n"):
    """Every ring contact of the ptap1 ring (kind n) or of the ntap1 ring (kind p) removed."""
    low, high = (t.PTAP_OUTER[0], t.PTAP_HOLE[0]) if kind == "n" else (t.NTAP_HOLE[1], t.NTAP_OUTER[1])
    contacts = copy.region("Cont") & db.Region(box(-1, low, copy.width + 1, high))
    copy.cut("Cont", contacts)


def ring_split(copy):
    """Both side bars of the ptap1 ring cut through, so the channel-side bar is a piece of its own with no
    contact while the rail-side piece keeps the ring contacts."""
    o, w = t.RING_OVERHANG, t.RING_WIDTH
    middle = (t.PTAP_HOLE[0] + t.PTAP_HOLE[1]) / 2
    for left in (-o, copy.width + o - w):
        copy.cut("Activ", box(left, middle - 0.1, left + w, middle + 0.1))


# SPACINGS

def free_xs(copy, width):
    """Left ends of x ranges straight above NMOS source/drain Activ, under the PMOS island, with no GatPoly
    between the two."""
    n, p = copy.islands("n")[0], copy.islands("p")[0]
    poly = copy.region("GatPoly")
    sd = db.Region(n) - poly
    found = []
    for step in range(0, 2000):
        x = n.left / 1000 + step * 0.005
        if um(x + width) > min(n.right, p.right):
            break
        below = db.Region(box(x, NMOS_TOP - 0.005, x + width, NMOS_TOP))
        column = db.Region(box(x, NMOS_TOP, x + width, t.PMOS_ACTIV_Y[0]))
        if um(x) >= p.left and (below - sd).is_empty() and (column & poly).is_empty():
            found.append(round(x, 3))
    if not found:
        raise ValueError("no x free of GatPoly over both islands")
    return found


def free_x(copy, width):
    return free_xs(copy, width)[0]


def pmos_tab(copy, spacing, x=None):
    """PMOS source/drain Activ reaching down to spacing above the NMOS Activ."""
    x = free_x(copy, 0.1) if x is None else x
    y = NMOS_TOP + spacing
    copy.add("Activ", box(x, y, x + 0.1, t.PMOS_ACTIV_Y[0]))
    copy.add("pSD", box(x - 0.05, y - 0.05, x + 0.15, t.PMOS_ACTIV_Y[0]))
    return x


def stepped_tab(copy, left, right):
    """Two PMOS tabs on adjacent 0.1 um columns, reaching down to left and right above the NMOS Activ."""
    x = free_x(copy, 0.2)
    pmos_tab(copy, left, x)
    pmos_tab(copy, right, round(x + 0.1, 3))


def edge_sd(copy, kind, clearance, side="left"):
    """The island's end Activ moved out to clearance from a side edge, with its pSD on a PMOS island."""
    island = copy.islands(kind)[0]
    y1, y2 = island.bottom / 1000, island.top / 1000
    if side == "left":
        added = box(clearance, y1, island.left / 1000, y2)
    else:
        added = box(island.right / 1000, y1, copy.width - clearance, y2)
    copy.add("Activ", added)
    if kind == "p":
        copy.add("pSD", added.enlarged(um(t.PSD_ACTIV_ENCLOSURE), um(t.PSD_ACTIV_ENCLOSURE)))


# GATES AND EDGES

def gate_jog(copy, straight):
    """A GatPoly bump beside the first NMOS gate, straight past the Activ for only that much."""
    chan = (copy.region("GatPoly") & db.Region(copy.islands("n")[0])).merged()
    gate = min((polygon.bbox() for polygon in chan.each()), key=lambda b: b.left)
    y = gate.top / 1000 + straight
    copy.add("GatPoly", box(gate.right / 1000, y, gate.right / 1000 + 0.05, y + 0.05))


def nwell_moved(copy, shift):
    copy.add("NWell", box(-t.NWELL_OVERHANG, t.NWELL_Y[0] - shift, copy.width + t.NWELL_OVERHANG, t.NWELL_Y[0]))


def psd_moved(copy, shift):
    grow = t.RING_OVERHANG + t.PSD_TAP_ENCLOSURE
    bottom = t.PTAP_OUTER[0] - t.PSD_TAP_ENCLOSURE
    copy.add("pSD", box(-grow, bottom - shift, copy.width + grow, bottom))


# DATABASE UNIT

def rescaled(source, destination, dbu):
    """The source GDS written again in another database unit, every shape scaled to keep its size."""
    layout = db.Layout()
    layout.read(str(source))
    options = db.SaveLayoutOptions()
    options.dbu = dbu
    layout.write(str(destination), options)
    return destination


CASES = {
    "ptap_gap_edge": lambda c: ring_gap(c, "n", "edge"),
    "ptap_notch_edge": lambda c: ring_gap(c, "n", "edge", keep=0.005),
    "ptap_gap_rail": lambda c: ring_gap(c, "n", "rail"),
    "ntap_gap_edge": lambda c: ring_gap(c, "p", "edge"),
    "ntap_notch_edge": lambda c: ring_gap(c, "p", "edge", keep=0.005),
    "ntap_gap_rail": lambda c: ring_gap(c, "p", "rail"),
    "ring_narrow": lambda c: ring_narrow(c, t.OVT_RING_WIDTH - 0.005),
    "ring_untied": ring_untied,
    "ntap_untied": lambda c: ring_untied(c, "p"),
    "ptap_split": ring_split,
    "np_short": lambda c: pmos_tab(c, t.OVT_NP_SPACE - 0.01),
    "np_at_limit": lambda c: pmos_tab(c, t.OVT_NP_SPACE),
    "np_step_deeper_left": lambda c: stepped_tab(c, t.OVT_NP_SPACE - 0.05, t.OVT_NP_SPACE - 0.01),
    "np_step_deeper_right": lambda c: stepped_tab(c, t.OVT_NP_SPACE - 0.01, t.OVT_NP_SPACE - 0.05),
    "dd_n_short": lambda c: edge_sd(c, "n", t.SD_EDGE_CLEARANCE - 0.005),
    "dd_p_short": lambda c: edge_sd(c, "p", t.SD_EDGE_CLEARANCE - 0.005),
    "gate_jog": lambda c: gate_jog(c, t.GATE_EXTENSION - 0.01),
    "gate_jog_at_limit": lambda c: gate_jog(c, t.GATE_EXTENSION),
    "nwell_moved": lambda c: nwell_moved(c, 0.005),
    "psd_moved": lambda c: psd_moved(c, 0.005),
}


def make(case, source, destination):
    copy = Copy(source)
    CASES[case](copy)
    copy.write(destination)
    return destination


if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in CASES:
        sys.exit(f"usage: rules_copies.py {{{','.join(CASES)}}} SOURCE.gds COPY.gds")
    make(*sys.argv[1:])
