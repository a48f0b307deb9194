"""Check the guard rules (OVT) over the GDS that Magic writes, for every cell alone and every abutted pair."""
import argparse
import itertools
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ovtri import template as t

RULES = ("OVT.ring.n", "OVT.ring.p", "OVT.ring.w", "OVT.np", "OVT.dd", "OVT.gate", "OVT.edge")
REQUIRED = ("prBoundary.boundary", "Activ", "pSD", "NWell", "Cont", "Metal1")
RAIL_NETS = ("VDD", "VSS")
REACH = 3.0          # um, how far a least distance is looked for when nothing is closer


class RulesError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    cell: str
    x: float
    y: float
    measured: str
    limit: str

    def line(self):
        return (f"{self.rule} {self.cell} at ({self.x:.3f}, {self.y:.3f}) um: "
                f"measured {self.measured}, rule {self.limit}")


@dataclass
class Piece:
    """One source/drain area of a device island: Activ less GatPoly."""
    polygon: object     # db.Polygon in database units
    kind: str           # "n" or "p"
    island: str
    net: str


@dataclass
class Geometry:
    name: str
    dbu: float
    width: int                          # database units; 0 for a pair
    layers: dict                        # layer name -> merged db.Region
    pieces: list = field(default_factory=list)
    ties: list = field(default_factory=list)       # a Piece for each ring polygon, with its net
    expected: dict = field(default_factory=dict)   # "NWell", "pSD" -> db.Region as the template puts it
    single: bool = True

    def um(self, value):
        return round(value * self.dbu, 4)

    def to_dbu(self, value):
        return int(round(value / self.dbu))


# READING

def read_gds(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such GDS file")
    if path.stat().st_size == 0:
        raise RulesError(f"{path}: the GDS file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from error
    if cell_name is None:
        tops = list(layout.top_cells())
        if not tops:
            raise RulesError(f"{path}: the GDS holds no top cell")
        if len(tops) > 1:
            raise RulesError(f"{path}: the GDS holds {len(tops)} top cells; name one")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell named {cell_name}")
    return geometry(layout, cell, str(path))


def one_unit(geometries, paths):
    """Pairs are combined in database units, so every file must be written in the same unit."""
    first, source = geometries[0], paths[0]
    for g, path in zip(geometries[1:], paths[1:]):
        if not math.isclose(g.dbu, first.dbu, rel_tol=1e-9):
            raise RulesError(f"{path} has a database unit of {g.dbu:g} um and {source} one of {first.dbu:g} um; "
                             "write every GDS in one unit")


def region(layout, cell, name):
    layer, datatype = t.LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, name):
    layer, datatype = t.LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return [(text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each()]


def geometry(layout, cell, where):
    layers = {name: region(layout, cell, name) for name in t.LAYERS if not name.endswith(".text")}
    for name in REQUIRED:
        if layers[name].is_empty():
            layer, datatype = t.LAYERS[name]
            raise RulesError(f"{where}: cell {cell.name} has no {name} ({layer}/{datatype}) shapes")
    boundary = layers["prBoundary.boundary"]
    if boundary.count() != 1 or not next(iter(boundary.each())).is_box():
        raise RulesError(f"{where}: cell {cell.name} has no single box on prBoundary.boundary")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise RulesError(f"{where}: cell {cell.name} boundary does not start at the origin ({box})")
    g = Geometry(cell.name, layout.dbu, box.width(), layers)
    labels = {"Metal1": texts(layout, cell, "Metal1.text"), "Metal2": texts(layout, cell, "Metal2.text")}
    g.pieces, g.ties = pieces_with_nets(g, labels)
    g.expected = template_regions(g)
    return g


def device_islands(layers):
    activ, psd, nwell = layers["Activ"], layers["pSD"], layers["NWell"]
    return {"n": (activ - psd - nwell).merged(), "p": (activ & psd & nwell).merged()}


def rings(layers):
    activ, psd, nwell = layers["Activ"], layers["pSD"], layers["NWell"]
    return {"n": ((activ & psd) - nwell).merged(), "p": ((activ & nwell) - psd).merged()}


def channels(layers):
    islands = device_islands(layers)
    poly = layers["GatPoly"]
    return {kind: (island & poly).merged() for kind, island in islands.items()}


def source_drain(layers):
    islands = device_islands(layers)
    poly = layers["GatPoly"]
    return {kind: (island - poly).merged() for kind, island in islands.items()}


class Nodes:
    """Union-find over conducting polygons."""

    def __init__(self):
        self.parent = []
        self.items = []     # (layer, db.Polygon)

    def add(self, layer, polygon):
        self.parent.append(len(self.parent))
        self.items.append((layer, polygon))
        return len(self.items) - 1

    def find(self, i):
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def on(self, layer):
        return [(i, polygon) for i, (name, polygon) in enumerate(self.items) if name == layer]


def touching(polygon, nodes):
    """Indices of nodes whose polygon shares area with polygon."""
    found = []
    area = db.Region(polygon)
    for i, other in nodes:
        if polygon.bbox().overlaps(other.bbox()) and not (area & db.Region(other)).is_empty():
            found.append(i)
    return found


def pieces_with_nets(g, labels):
    """Source/drain pieces with the net each reaches through Cont, Metal1, Via1 and Metal2."""
    nodes = Nodes()
    islands = device_islands(g.layers)
    piece_nodes = []
    for kind in ("n", "p"):
        for number, island in enumerate(islands[kind].each()):
            for polygon in (db.Region(island) - g.layers["GatPoly"]).merged().each():
                piece_nodes.append((nodes.add("sd", polygon), kind, f"{kind}{number}"))
    ring_nodes = []
    for kind, ring in rings(g.layers).items():
        for number, polygon in enumerate(ring.each()):
            ring_nodes.append((nodes.add("ring", polygon), kind, f"ring{kind}{number}"))
    for polygon in g.layers["Metal1"].each():
        nodes.add("Metal1", polygon)
    for polygon in g.layers["Metal2"].each():
        nodes.add("Metal2", polygon)
    below = nodes.on("sd") + nodes.on("ring")
    metal1, metal2 = nodes.on("Metal1"), nodes.on("Metal2")
    for cut_layer, lower, upper in (("Cont", below, metal1), ("Via1", metal1, metal2)):
        for cut in g.layers[cut_layer].each():
            hit = touching(cut, lower) + touching(cut, upper)
            for i in hit[1:]:
                nodes.join(hit[0], i)
    names = {}
    for layer in ("Metal1", "Metal2"):
        for text, x, y in labels[layer]:
            for i, polygon in nodes.on(layer):
                if polygon.inside(db.Point(x, y)):
                    root = nodes.find(i)
                    if names.setdefault(root, text) != text:
                        raise RulesError(f"{g.name}: labels {names[root]} and {text} on one net")
    unnamed = {}

    def piece(i, kind, island):
        root = nodes.find(i)
        net = names.get(root) or unnamed.setdefault(root, f"internal{len(unnamed) + 1}")
        return Piece(nodes.items[i][1], kind, island, net)

    return [piece(*item) for item in piece_nodes], [piece(*item) for item in ring_nodes]


def template_regions(g):
    """NWell and pSD of one cell as the template puts them: NWell a fixed band, pSD over the ptap1 ring
    (solid bars in a cell with no devices) and over each PMOS island's Activ and gates."""
    d = g.to_dbu
    w = g.width
    o = d(t.RING_OVERHANG)
    nwell = db.Region(db.Box(-d(t.NWELL_OVERHANG), d(t.NWELL_Y[0]), w + d(t.NWELL_OVERHANG), d(t.NWELL_Y[1])))
    ring = db.Region(db.Box(-o, d(t.PTAP_OUTER[0]), w + o, d(t.PTAP_OUTER[1])))
    chans = channels(g.layers)
    if not (chans["n"].is_empty() and chans["p"].is_empty()):
        ring -= db.Region(db.Box(-o + d(t.RING_WIDTH), d(t.PTAP_HOLE[0]), w + o - d(t.RING_WIDTH), d(t.PTAP_HOLE[1])))
    psd = ring.sized(d(t.PSD_TAP_ENCLOSURE))
    psd += device_islands(g.layers)["p"].sized(d(t.PSD_ACTIV_ENCLOSURE))
    psd += chans["p"].sized(d(t.PSD_GATE_ENCLOSURE))
    close = d(t.PSD_CLOSE / 2)
    psd = psd.merged().sized(close).sized(-close)
    return {"NWell": nwell.merged(), "pSD": psd.merged()}


# PAIRS

def transformed(g, trans, tag):
    layers = {name: r.transformed(trans) for name, r in g.layers.items()}
    pieces, ties = ([Piece(p.polygon.transformed(trans), p.kind, f"{tag}.{p.island}",
                           p.net if p.net in RAIL_NETS else f"{tag}.{p.net}") for p in group]
                    for group in (g.pieces, g.ties))
    expected = {name: r.transformed(trans) for name, r in g.expected.items()}
    return layers, pieces, ties, expected


def orientations(g, x, row):
    """Transformations of a cell placed at x: in its own row (N, FN), or in the flipped row above or below."""
    w = g.width
    h = g.to_dbu(t.ROW_HEIGHT)
    if row == 0:
        return {"N": shift(x, 0), "FN": shift(x + w, 0) * db.Trans.M90}
    rail = 2 * h if row > 0 else 0
    return {"FS": shift(x, rail) * db.Trans.M0, "S": shift(x + w, rail) * db.Trans.R180}


def shift(x, y):
    return db.Trans(db.Vector(x, y))


def combine(name, parts):
    first = parts[0][0]
    layers, pieces, ties, expected = {}, [], [], {}
    for g, trans, tag in parts:
        l, p, tie, e = transformed(g, trans, tag)
        ties += tie
        for key, r in l.items():
            layers[key] = (layers.get(key, db.Region()) + r)
        for key, r in e.items():
            expected[key] = (expected.get(key, db.Region()) + r)
        pieces += p
    layers = {key: r.merged() for key, r in layers.items()}
    expected = {key: r.merged() for key, r in expected.items()}
    return Geometry(name, first.dbu, 0, layers, pieces, ties, expected, single=False)


def pairs(geometries, offsets=False):
    """Every abutted pair: side by side in both flips of each cell, and across a shared rail with the left
    edges aligned, or at every whole-site offset where the two overlap."""
    out = []
    for a, b in itertools.product(geometries, repeat=2):
        for oa, ta in orientations(a, 0, 0).items():
            for ob, tb in orientations(b, a.width, 0).items():
                out.append((f"{a.name} {oa} | {b.name} {ob}", [(a, ta, "L"), (b, tb, "R")]))
    for a, b in itertools.product(geometries, repeat=2):
        site = a.to_dbu(t.SITE_WIDTH)
        steps = range(1 - b.width // site, a.width // site) if offsets else [0]
        for row, rail in ((1, "VDD"), (-1, "VSS")):
            for step in steps:
                for ob, tb in orientations(b, step * site, row).items():
                    out.append((f"{a.name} N / {b.name} {ob} {step:+d} sites (shared {rail})",
                                [(a, shift(0, 0), "A"), (b, tb, "B")]))
    return out


# MEASURES

def least_distance(a, b, reach):
    """Least Euclidean distance between two regions (dbu), or None beyond reach; 0 where they touch."""
    if a.is_empty() or b.is_empty():
        return None, None
    if not a.interacting(b).is_empty():
        touch = (a & b)
        where = touch.bbox().center() if not touch.is_empty() else a.interacting(b).bbox().center()
        return 0, where
    best = None
    for pair in a.separation_check(b, reach).each():
        if best is None or pair.distance() < best.distance():
            best = pair
    if best is None:
        return None, None
    return best.distance(), best.bbox().center()


def fmt(g, value):
    return f"{g.um(value):.3f} um"


# RULES

def check_ring(g, kind):
    """OVT.ring.n or OVT.ring.p: each channel in the hole of a closed ring of its own type."""
    rule = f"OVT.ring.{kind}"
    other = "p" if kind == "n" else "n"
    ring = rings(g.layers)[kind]
    chans = channels(g.layers)
    foreign = device_islands(g.layers)[other]
    holes = ring.holes().merged()
    good = db.Region()
    for hole in holes.each():
        h = db.Region(hole)
        if not (h & foreign).is_empty():
            continue
        if kind == "n" and not (h & g.layers["NWell"]).is_empty():
            continue
        good.insert(hole)
    violations = []
    for chan in chans[kind].each():
        if db.Region(chan).inside(good).is_empty():
            c = chan.bbox().center()
            violations.append(Violation(rule, g.name, g.um(c.x), g.um(c.y), "no closed ring of its own",
                                        f"a closed {'ptap1' if kind == 'n' else 'ntap1'} ring around the channel"))
    margin = None
    if not chans[kind].is_empty() and not good.is_empty():
        pairs_ = good.enclosing_check(chans[kind], g.to_dbu(REACH)).each()
        found = [p.distance() for p in pairs_]
        margin = min(found) if found else None
    return violations, margin


def check_ring_width(g):
    """OVT.ring.w: every ring at least RING_WIDTH wide, and tied to its rail through Cont and Metal1."""
    limit = g.to_dbu(t.OVT_RING_WIDTH)
    violations, least = [], None
    for kind, ring in rings(g.layers).items():
        for pair in ring.width_check(g.to_dbu(1.0)).each():
            d = pair.distance()
            least = d if least is None else min(least, d)
            if d < limit:
                c = pair.bbox().center()
                violations.append(Violation("OVT.ring.w", g.name, g.um(c.x), g.um(c.y), fmt(g, d),
                                            f">= {t.OVT_RING_WIDTH:.3f} um"))
    for kind, polygon, net in ring_ties(g):
        rail = "VSS" if kind == "n" else "VDD"
        if net != rail:
            c = polygon.bbox().center()
            violations.append(Violation("OVT.ring.w", g.name, g.um(c.x), g.um(c.y),
                                        f"{'ptap1' if kind == 'n' else 'ntap1'} ring on net {net}",
                                        f"tied to {rail} through Cont and Metal1"))
    return violations, least


def ring_ties(g):
    """(kind, polygon, net) of each ring polygon: the net is the label its Cont and Metal1 reach."""
    out = []
    for kind, ring in rings(g.layers).items():
        for polygon in ring.each():
            area = db.Region(polygon)
            nets = {tie.net for tie in g.ties
                    if tie.kind == kind and not area.interacting(db.Region(tie.polygon)).is_empty()}
            rail = "VSS" if kind == "n" else "VDD"
            out.append((kind, polygon, rail if rail in nets else (", ".join(sorted(nets)) or "none")))
    return out


def check_np(g):
    """OVT.np: NMOS source/drain Activ at least OVT_NP_SPACE from PMOS source/drain Activ."""
    sd = source_drain(g.layers)
    limit = g.to_dbu(t.OVT_NP_SPACE)
    violations = []
    close = db.Region()
    near = {}
    for pair in sd["n"].separation_check(sd["p"], limit).each():
        polygon = pair.polygon(0)
        close.insert(polygon)
        where = pair.bbox().center()
        near[where] = min(pair.distance(), near.get(where, pair.distance()))
    for cluster in close.merged().each():
        inside = [(d, c) for c, d in near.items() if cluster.bbox().contains(c)]
        d, c = min(inside, key=lambda item: (item[0], item[1].x, item[1].y))
        violations.append(Violation("OVT.np", g.name, g.um(c.x), g.um(c.y), fmt(g, d),
                                    f">= {t.OVT_NP_SPACE:.3f} um"))

    # a butted junction gives no pair to the separation check, only a shared edge
    for joint in (sd["n"].sized(1) & sd["p"]).merged().each():
        c = joint.bbox().center()
        violations.append(Violation("OVT.np", g.name, g.um(c.x), g.um(c.y), fmt(g, 0),
                                    f">= {t.OVT_NP_SPACE:.3f} um"))
    least, _ = least_distance(sd["n"], sd["p"], g.to_dbu(REACH))
    return violations, least


def check_dd(g):
    """OVT.dd: source/drain Activ of different signal nets in different islands at least OVT_DD_SPACE apart,
    and, in a cell alone, every source/drain Activ at least half that from the side edges."""
    limit = g.to_dbu(t.OVT_DD_SPACE)
    reach = g.to_dbu(REACH)
    violations, least = [], None
    for a, b in itertools.combinations(g.pieces, 2):
        if a.island == b.island or a.net == b.net or a.net in RAIL_NETS or b.net in RAIL_NETS:
            continue
        if not a.polygon.bbox().enlarged(reach, reach).overlaps(b.polygon.bbox()):
            continue
        d, c = least_distance(db.Region(a.polygon), db.Region(b.polygon), reach)
        if d is None:
            continue
        least = d if least is None else min(least, d)
        if d < limit:
            violations.append(Violation("OVT.dd", g.name, g.um(c.x), g.um(c.y),
                                        f"{fmt(g, d)} between {a.net} and {b.net}", f">= {t.OVT_DD_SPACE:.3f} um"))
    edge = None
    if g.single:
        half = g.to_dbu(t.SD_EDGE_CLEARANCE)
        for p in g.pieces:
            box = p.polygon.bbox()
            for d, x in ((box.left, box.left), (g.width - box.right, box.right)):
                edge = d if edge is None else min(edge, d)
                if d < half:
                    violations.append(Violation("OVT.dd", g.name, g.um(x), g.um(box.center().y),
                                                f"{fmt(g, d)} from the side edge ({p.net})",
                                                f">= {t.SD_EDGE_CLEARANCE:.3f} um"))
    return violations, least, edge


def check_gate(g):
    """OVT.gate: every gate one straight GatPoly rectangle across its Activ, straight for
    GATE_EXTENSION past the Activ on both ends."""
    poly = g.layers["GatPoly"]
    limit = g.to_dbu(t.GATE_EXTENSION)
    side = g.to_dbu(t.GATE_SPACE)   # poly exactly GATE_SPACE away only touches the strip
    window = g.to_dbu(1.0)
    violations, least = [], None
    for kind, chans in channels(g.layers).items():
        for chan in chans.each():
            box = chan.bbox()
            if not chan.is_box():
                c = box.center()
                violations.append(Violation("OVT.gate", g.name, g.um(c.x), g.um(c.y), "channel is not a rectangle",
                                            "one straight GatPoly rectangle across the Activ"))
                continue
            for direction in (1, -1):
                edge = box.top if direction > 0 else box.bottom
                far = edge + direction * window
                lo, hi = min(edge, far), max(edge, far)
                column = db.Region(db.Box(box.left, lo, box.right, hi))
                strip = poly & db.Region(db.Box(box.left - side, lo, box.right + side, hi))
                off = (strip ^ column).merged()
                reach = window
                for polygon in off.each():
                    b = polygon.bbox()
                    reach = min(reach, (b.bottom - edge) if direction > 0 else (edge - b.top))
                least = reach if least is None else min(least, reach)
                if reach < limit:
                    x, y = box.center().x, edge + direction * reach
                    violations.append(Violation("OVT.gate", g.name, g.um(x), g.um(y),
                                                f"straight for {fmt(g, reach)} past the Activ",
                                                f">= {t.GATE_EXTENSION:.3f} um"))
    return violations, least


def check_edge(g):
    """OVT.edge: NWell and pSD exactly where the template puts them."""
    violations, worst = [], 0
    for name in ("NWell", "pSD"):
        off = (g.layers[name] ^ g.expected[name]).merged()
        for polygon in off.each():
            b = polygon.bbox()
            size = min(b.width(), b.height())
            worst = max(worst, size)
            c = b.center()
            violations.append(Violation("OVT.edge", g.name, g.um(c.x), g.um(c.y),
                                        f"{name} off the template by {fmt(g, size)} over {g.um(b.width()):.3f} x "
                                        f"{g.um(b.height()):.3f} um", "0.000 um"))
    return violations, worst


@dataclass
class Result:
    name: str
    violations: list
    measured: dict      # rule -> um or None


def check(g):
    violations, measured = [], {}
    for keys, run in ((("OVT.ring.n",), lambda: check_ring(g, "n")),
                      (("OVT.ring.p",), lambda: check_ring(g, "p")),
                      (("OVT.ring.w",), lambda: check_ring_width(g)),
                      (("OVT.np",), lambda: check_np(g)),
                      (("OVT.dd", "OVT.dd.edge"), lambda: check_dd(g)),
                      (("OVT.gate",), lambda: check_gate(g)),
                      (("OVT.edge",), lambda: check_edge(g))):
        found, *values = run()
        violations += found
        measured.update(zip(keys, values))
    measured = {key: (None if value is None else g.um(value)) for key, value in measured.items()}
    return Result(g.name, violations, measured)


def drains(g):
    """Every source/drain piece on a signal net, with the nearest piece of another signal net."""
    rows = []
    signal = [p for p in g.pieces if p.net not in RAIL_NETS]
    for p in signal:
        best = None
        for q in signal:
            if q.net == p.net:
                continue
            d, _ = least_distance(db.Region(p.polygon), db.Region(q.polygon), g.to_dbu(REACH * 4))
            if d is not None and (best is None or d < best[0]):
                best = (d, q.net)
        c = p.polygon.bbox().center()
        rows.append((p.net, p.kind, g.um(c.x), g.um(c.y),
                     None if best is None else g.um(best[0]), None if best is None else best[1]))
    return rows


# REPORT

def report(results, pair_results, drain_rows, sources, offsets=False):
    every = [v for r in results + pair_results for v in r.violations]
    lines = ["# Guard rules (OVT)", "",
             "Written by `python -m ovtri.rules` from the rules of the architecture (section Guard rules), "
             f"over {', '.join(sources)}.", "",
             "| rule | violations |", "|---|---|"]
    lines += [f"| {rule} | {sum(1 for v in every if v.rule == rule)} |" for rule in RULES]
    lines += [""]
    lines += ["## Cells alone", "",
              "| cell | violations | ring.n margin | ring.p margin | ring.w least | np least | dd least | "
              "dd from edge | gate straight | edge offset |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        m = r.measured
        cols = [m["OVT.ring.n"], m["OVT.ring.p"], m["OVT.ring.w"], m["OVT.np"], m["OVT.dd"], m["OVT.dd.edge"],
                m["OVT.gate"], m["OVT.edge"]]
        lines.append(f"| {r.name} | {len(r.violations)} | " + " | ".join(show(v) for v in cols) + " |")
    lines += ["", "Margins and least distances are in um. A '-' means that the cell has nothing to measure "
              f"(no channel, no pair of signal nets within {REACH} um, or no ring narrower than 1 um).", ""]
    bad = [r for r in pair_results if r.violations]
    least_dd = [r.measured["OVT.dd"] for r in pair_results if r.measured["OVT.dd"] is not None]
    least_np = [r.measured["OVT.np"] for r in pair_results if r.measured["OVT.np"] is not None]
    lines += ["## Abutted pairs", "",
              f"{len(pair_results)} pairs: every ordered pair side by side with each cell in N and FN, and every "
              "pair one above the other in the flipped row (FS and S) across the shared VDD rail and the shared "
              "VSS rail, " + ("at every whole-site offset where the two cells overlap." if offsets else
                              "left edges aligned. Other offsets along the row are not checked."),
              f"Pairs with violations: {len(bad)}. The least OVT.dd distance over all pairs is "
              f"{show(min(least_dd) if least_dd else None)} um and the least OVT.np distance is "
              f"{show(min(least_np) if least_np else None)} um.", ""]
    lines += ["## Drains", "",
              "Every source/drain area on a signal net, with the nearest source/drain area of another signal net "
              "in the same cell (any island).", "",
              "| cell | net | side | x um | y um | nearest other net | distance um |", "|---|---|---|---|---|---|---|"]
    for cell, rows in drain_rows:
        for net, kind, x, y, d, other in rows:
            lines.append(f"| {cell} | {net} | {'NMOS' if kind == 'n' else 'PMOS'} | {x:.3f} | {y:.3f} | "
                         f"{other or '-'} | {show(d)} |")
    lines += ["", "## Violations", ""]
    lines += [f"- {v.line()}" for v in every] or ["none"]
    return "\n".join(lines) + "\n"


def show(value):
    return "-" if value is None else f"{value:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ovtri.rules", description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="GDS files, one cell each")
    parser.add_argument("--cell", help="the cell to read, where a file holds several top cells")
    parser.add_argument("--out", default="build/rules", help="report folder")
    parser.add_argument("--no-pairs", action="store_true", help="check each cell alone only")
    parser.add_argument("--offsets", action="store_true",
                        help="pairs across a shared rail at every whole-site offset, not only aligned")
    args = parser.parse_args(argv)
    try:
        geometries = [read_gds(path, args.cell) for path in args.gds]
        one_unit(geometries, args.gds)
    except RulesError as error:
        print(f"ovtri.rules: error: {error}", file=sys.stderr)
        return 2
    names = [g.name for g in geometries]
    for name in sorted({n for n in names if names.count(n) > 1}):
        print(f"ovtri.rules: error: cell {name} is given twice", file=sys.stderr)
        return 2
    results = [check(g) for g in geometries]
    pair_results = []
    if not args.no_pairs:
        pair_results = [check(combine(name, parts)) for name, parts in pairs(geometries, args.offsets)]
    drain_rows = [(g.name, drains(g)) for g in geometries]
    every = [v for r in results + pair_results for v in r.violations]
    for v in every:
        print(v.line())
    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        (out / "report.md").write_text(report(results, pair_results, drain_rows, [str(p) for p in args.gds], args.offsets))
    except OSError as error:
        print(f"ovtri.rules: error: cannot write the report in {out} ({error.strerror})", file=sys.stderr)
        return 2
    print(f"ovtri.rules: {len(results)} cells alone and {len(pair_results)} pairs, {len(every)} violations; "
          f"report {out / 'report.md'}")
    return 1 if every else 0


if __name__ == "__main__":
    sys.exit(main())
