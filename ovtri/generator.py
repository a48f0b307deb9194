"""Place and wire an ovtri cell from its diffusion strings."""
import itertools
import math
import re
from dataclasses import dataclass, field

import klayout.db as db

from ovtri import template as t

RAILS = {"n": "VSS", "p": "VDD"}
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
EPS = 1e-6
DBU = 0.001
RISER_CHOICES = 5
CANDIDATES_LISTED = 100000  # wirings ranked at one cell width
CANDIDATES_MAX = 4000      # wirings built at one cell width
CANDIDATES_PAST_BEST = 200  # wirings tried after the first that works
EXTRA_SITES = 3
JUMPER_COST = 4.0
BRIDGE_COST = 0.5


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Island:
    order: str           # nets and gates along the island, for example "Y A n1 CLK VSS"
    widths: dict         # gate net to device width in um

    def tokens(self):
        return self.order.split()


def island(order, **widths):
    return Island(order, widths)


@dataclass(frozen=True)
class Device:
    kind: str            # n or p
    drain: str
    gate: str
    source: str
    width: float


@dataclass
class Drawing:
    sites: int
    shapes: list                          # (magic type, box, net)
    pins: dict                            # pin net to label point
    gates: dict                           # kind to number of gate stripes
    jumpers: list = field(default_factory=list)   # (net, x1, x2)


# FINGERS

def finger_count(width, limit):
    return max(1, math.ceil(width / limit - EPS))


def expand(name, kind, island_):
    """Fold every device into equal fingers; return (tokens, finger width)."""
    tokens = island_.tokens()
    if not tokens:
        raise DescriptionError(f"{name}: {kind}mos island is empty")
    if len(tokens) % 2 == 0:
        raise DescriptionError(f"{name}: {kind}mos island '{island_.order}' must start and end on a net")
    for token in tokens:
        if not NAME.match(token):
            raise DescriptionError(f"{name}: '{token}' in {kind}mos island is not a net name")
    gates = tokens[1::2]
    if len(set(gates)) != len(gates):
        raise DescriptionError(f"{name}: {kind}mos island gates one net twice; give it one wider device")
    if set(island_.widths) != set(gates):
        missing = sorted(set(gates) - set(island_.widths))
        extra = sorted(set(island_.widths) - set(gates))
        raise DescriptionError(f"{name}: {kind}mos widths do not match its gates "
                               f"(no width for {missing}, width without gate {extra})")
    limit = t.NMOS_FINGER_MAX if kind == "n" else t.PMOS_FINGER_MAX
    counts = []
    for gate in gates:
        width = island_.widths[gate]
        if not isinstance(width, (int, float)) or width <= 0:
            raise DescriptionError(f"{name}: {kind}mos device {gate} has width {width!r}")
        count = finger_count(width, limit)
        if count > t.FINGERS_MAX:
            raise DescriptionError(f"{name}: {kind}mos device {gate} of {width} um needs {count} fingers, "
                                   f"more than the {t.FINGERS_MAX} the template allows")
        counts.append(count)
    finger = {t.snap(island_.widths[gate] / count) for gate, count in zip(gates, counts)}
    if len(finger) != 1:
        raise DescriptionError(f"{name}: {kind}mos fingers would be {sorted(finger)} um wide; "
                               f"one island has one finger width")
    finger = finger.pop()
    for gate, count in zip(gates, counts):
        if abs(finger * count - island_.widths[gate]) > EPS:
            raise DescriptionError(f"{name}: {kind}mos device {gate} of {island_.widths[gate]} um "
                                   f"does not split into {count} fingers on the {t.GRID} um grid")

    # fold in place where every even device sits at an end, else mirror the whole string first
    common = math.gcd(*counts)
    failure = None
    for copies in (n for n in range(1, common + 1) if common % n == 0):
        string = list(tokens)
        for copy in range(1, copies):
            string += list(reversed(tokens))[1:] if copy % 2 else tokens[1:]
        rest = {gate: count // copies for gate, count in zip(gates, counts)}
        try:
            return fold(name, kind, string, rest), finger
        except DescriptionError as error:
            failure = failure or error
    raise failure


def fold(name, kind, string, rest):
    out = [string[0]]
    last = len(string) - 2
    for index in range(1, len(string), 2):
        left, gate, right = string[index - 1], string[index], string[index + 1]
        count = rest[gate]
        if count % 2 == 1:
            for n in range(count):
                out += [gate, right if n % 2 == 0 else left]
        elif index == last:
            for n in range(count):
                out += [gate, right if n % 2 == 0 else left]
        elif index == 1:
            out = [right]
            for n in range(count):
                out += [gate, left if n % 2 == 0 else right]
        else:
            raise DescriptionError(f"{name}: {kind}mos device {gate} has an even number of fingers "
                                   f"inside the string; place it at an end")
    return out


def devices(cell):
    """Device list of a description, parallel fingers merged."""
    merged = {}
    for kind, (tokens, finger) in check_description(cell).items():
        for index in range(1, len(tokens), 2):
            left, gate, right = tokens[index - 1], tokens[index], tokens[index + 1]
            key = (kind, gate, frozenset((left, right)))
            merged[key] = t.snap(merged.get(key, 0) + finger)
    out = []
    for (kind, gate, ends), width in merged.items():
        pair = sorted(ends) if len(ends) == 2 else [next(iter(ends))] * 2
        out.append(Device(kind, pair[0], gate, pair[1], width))
    return sorted(out, key=lambda d: (d.kind, d.gate, d.drain, d.source))


# PLACEMENT

def col_x(index):
    return t.grid_x(index)


def first_col(left):
    """Least grid column whose centre is at or right of left."""
    return max(0, math.ceil((left - t.TRACK_X_OFFSET) / t.TRACK_X_PITCH - EPS))


@dataclass
class Placed:
    kind: str
    tokens: list
    finger: float
    gate_x: dict          # token index to centre x
    contact_x: dict       # token index to contact centre x, contacted diffusions only
    groups: list          # [(net, [token indices], column, (left, right) of the pad bar)]
    activ: tuple          # x1, x2


def gate_groups(tokens):
    groups = []
    for index in range(1, len(tokens), 2):
        if groups and tokens[groups[-1][-1]] == tokens[index]:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def place(kind, tokens, finger, contacted, floors):
    reach = t.CONT / 2 + t.CONT_ACTIV_ENCLOSURE
    half = t.GATE_LENGTH / 2
    side = t.PAD_WIDTH / 2
    edge_pad = t.RING_OVERHANG + t.POLY_ACTIV_SPACE
    end_offset = t.contacted_pitch() / 2

    x_min = t.SD_EDGE_CLEARANCE + reach + end_offset
    prev_right = edge_pad - t.GATE_SPACE
    gate_x, groups = {}, []
    for number, members in enumerate(gate_groups(tokens)):
        offsets = [0.0]
        for a, b in zip(members, members[1:]):
            offsets.append(offsets[-1] + pitch(contacted[a + 1]))
        span = offsets[-1]
        column = max(floors.get(number, 0), first_col(prev_right + t.GATE_SPACE + side))
        centre = col_x(column)
        x0 = max(x_min, prev_right + t.GATE_SPACE + half, centre - (side - half) - span)
        xs = [t.snap(x0 + offset) for offset in offsets]
        bar = (t.snap(min(centre - side, xs[0] - half)), t.snap(max(centre + side, xs[-1] + half)))
        for index, x in zip(members, xs):
            gate_x[index] = x
        groups.append((tokens[members[0]], members, column, bar))
        prev_right = bar[1]
        x_min = xs[-1] + pitch(contacted[members[-1] + 1])

    contact_x = {}
    last = len(tokens) - 1
    for index in range(0, len(tokens), 2):
        if not contacted[index]:
            continue
        if index == 0:
            contact_x[index] = t.snap(gate_x[1] - end_offset)
        elif index == last:
            contact_x[index] = t.snap(gate_x[last - 1] + end_offset)
        else:
            contact_x[index] = t.snap((gate_x[index - 1] + gate_x[index + 1]) / 2)
    activ = (t.snap(contact_x[0] - reach), t.snap(contact_x[last] + reach))
    return Placed(kind, tokens, finger, gate_x, contact_x, groups, activ)


def pitch(contacted):
    return t.contacted_pitch() if contacted else t.uncontacted_pitch()


def contacted_map(tokens, uses):
    return {index: tokens[index] in RAILS.values() or uses[tokens[index]] > 1
            for index in range(0, len(tokens), 2)}


def place_both(cell, expanded):
    uses = {}
    for tokens, _ in expanded.values():
        for net in tokens[0::2]:
            uses[net] = uses.get(net, 0) + 1
        for net in set(tokens[1::2]):
            uses[net] = uses.get(net, 0) + 1
    for pin in list(cell.inputs) + [cell.output]:
        uses[pin] = uses.get(pin, 0) + 1
    contacted = {kind: contacted_map(tokens, uses) for kind, (tokens, _) in expanded.items()}

    # walls of one net line up when both islands gate it equally often; nets whose gates
    # cross between the islands are left to the channel
    loose = set()
    while True:
        placed, runaway = align(cell.name, expanded, contacted, loose)
        if runaway is None:
            return placed
        loose.add(runaway)


def align(name, expanded, contacted, loose):
    floors = {"n": {}, "p": {}}
    plain = {kind: place(kind, tokens, finger, contacted[kind], {})
             for kind, (tokens, finger) in expanded.items()}
    limit = max(g[2] for p in plain.values() for g in p.groups) + sum(len(p.groups) for p in plain.values())
    while True:
        placed = {kind: place(kind, tokens, finger, contacted[kind], floors[kind])
                  for kind, (tokens, finger) in expanded.items()}
        moved = False
        for net in sorted({g[0] for p in placed.values() for g in p.groups} - loose):
            nth = {kind: [(number, g[2]) for number, g in enumerate(p.groups) if g[0] == net]
                   for kind, p in placed.items()}
            if len(nth["n"]) != len(nth["p"]):
                continue
            for (n_number, n_col), (p_number, p_col) in zip(nth["n"], nth["p"]):
                if max(n_col, p_col) > limit:
                    return placed, net
                if n_col < p_col:
                    floors["n"][n_number] = p_col
                    moved = True
                elif p_col < n_col:
                    floors["p"][p_number] = n_col
                    moved = True
        if not moved:
            moved = separate(name, placed, floors, limit)
        if not moved:
            return placed, None


def separate(name, placed, floors, limit):
    """Move a PMOS pad off a column that an NMOS pad of another net holds."""
    taken = {g[2]: g[0] for g in placed["n"].groups}
    for number, (net, _, column, _) in enumerate(placed["p"].groups):
        if column in taken and taken[column] != net:
            if column + 1 > limit:
                raise DescriptionError(f"{name}: pads of {taken[column]} and {net} meet at x = {col_x(column)} um")
            floors["p"][number] = column + 1
            return True
    return False


# WIRING

def rows_for(kind, finger):
    if kind == "n":
        y1, y2 = t.snap(t.NMOS_ACTIV_Y[1] - finger), t.NMOS_ACTIV_Y[1]
    else:
        y1, y2 = t.PMOS_ACTIV_Y[0], t.snap(t.PMOS_ACTIV_Y[0] + finger)
    return (y1, y2), contact_rows(y1, y2)


def contact_rows(y1, y2):
    span = y2 - y1 - 2 * t.CONT_ACTIV_ENCLOSURE
    count = int((span + t.CONT_SPACE) // (t.CONT + t.CONT_SPACE) + 1e-9)
    if count < 1:
        raise DescriptionError(f"finger of {y2 - y1:.3f} um is too narrow for a contact")
    if count == 1:
        return [t.snap((y1 + y2 - t.CONT) / 2)]
    first = y1 + t.CONT_ACTIV_ENCLOSURE
    last = y2 - t.CONT_ACTIV_ENCLOSURE - t.CONT
    step = (last - first) / (count - 1)
    return [t.snap(first + n * step) for n in range(count)]


def band(row):
    return (t.snap(row - t.M1_ENDCAP), t.snap(row + t.CONT + t.M1_ENDCAP))


def pad_m1(kind, column):
    pad = t.NMOS_PAD_Y if kind == "n" else t.PMOS_PAD_Y
    cy = (pad[0] + pad[1]) / 2
    x = col_x(column)
    h = t.CONT / 2
    return (t.snap(x - h), t.snap(cy - h - t.M1_ENDCAP), t.snap(x + h), t.snap(cy + h + t.M1_ENDCAP))


def distance(a, b):
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def too_close(rects, space):
    """First pair of rectangles on different nets closer than space."""
    for (net_a, a), (net_b, b) in itertools.combinations(rects, 2):
        if net_a != net_b and distance(a, b) < space - EPS:
            return net_a, a, net_b, b
    return None


def notch_free(rects, space):
    by_net = {}
    for net, r in rects:
        by_net.setdefault(net, db.Region()).insert(db.DBox(*r).to_itype(DBU))
    for region in by_net.values():
        if not region.merged().space_check(round(space / DBU)).is_empty():
            return False
    return True


@dataclass
class Wiring:
    m1: list              # (net, box)
    contacts: dict        # (kind, token index) to list of rows
    columns: dict         # net to {column: (y1, y2)}
    jumpers: list         # (net, left column, right column)
    cost: float


class Router:
    def __init__(self, cell, placed, sites):
        self.cell = cell
        self.placed = placed
        self.sites = sites
        self.width = t.cell_width(sites)
        self.rows = {}
        self.activ_y = {}
        for kind, p in placed.items():
            self.activ_y[kind], self.rows[kind] = rows_for(kind, p.finger)
        self.pins = set(cell.inputs) | {cell.output}

    def tracks(self, kind):
        rows = self.rows[kind]
        if kind == "n":
            return {"outer": rows[0], "inner": rows[-1]}
        return {"outer": rows[-1], "inner": rows[0]}

    def pad_columns(self):
        out = {}
        for kind, p in self.placed.items():
            for net, _, column, _ in p.groups:
                out.setdefault(net, {}).setdefault(column, set()).add(kind)
        return out

    def diffusions(self, kind):
        p = self.placed[kind]
        out = {}
        for index, x in p.contact_x.items():
            out.setdefault(p.tokens[index], []).append((index, x))
        return out

    def needs(self):
        """(kind, net) pairs whose diffusion must leave its island, with their straps."""
        pads = self.pad_columns()
        diffs = {kind: self.diffusions(kind) for kind in self.placed}
        risers, straps = [], []
        for kind in self.placed:
            other = "p" if kind == "n" else "n"
            for net, spots in diffs[kind].items():
                if net == RAILS[kind]:
                    continue
                straps.append((kind, net))
                if net in pads or net in diffs[other] or net in self.pins:
                    risers.append((kind, net))
        return risers, straps

    def riser_choices(self, kind, net, pads):
        spots = self.diffusions(kind)[net]
        centre = sum(x for _, x in spots) / len(spots)
        blocked = {column for other, cols in pads.items() if other != net
                   for column, kinds in cols.items() if kind in kinds}
        free = [n for n in range(self.sites) if n not in blocked]
        free.sort(key=lambda n: (abs(col_x(n) - centre), n))
        return free[:RISER_CHOICES]

    def route(self):
        pads = self.pad_columns()
        risers, straps = self.needs()
        choices = [self.riser_choices(kind, net, pads) for kind, net in risers]
        track_names = {kind: sorted(set(self.tracks(kind).values())) for kind in self.placed}
        strap_choices = [track_names[kind] for kind, _ in straps]
        count = math.prod(len(choice) for choice in choices) * math.prod(len(c) for c in strap_choices)
        if count > CANDIDATES_LISTED:
            raise DescriptionError(f"{self.cell.name}: {count} wirings to search, more than {CANDIDATES_LISTED}")
        candidates = []
        for columns in itertools.product(*choices):
            for rows in itertools.product(*strap_choices):
                candidates.append((self.estimate(risers, columns, straps, rows), columns, rows))
        candidates.sort(key=lambda c: (c[0], c[1], c[2]))
        crowded, best, tried_past = None, None, 0
        for _, columns, rows in candidates[:CANDIDATES_MAX]:
            if best is not None:
                tried_past += 1
                if tried_past > CANDIDATES_PAST_BEST:
                    break
            try:
                wiring = self.build(pads, dict(zip(risers, columns)), dict(zip(straps, rows)))
            except ChannelFull as error:
                crowded = crowded or str(error)
                continue
            if wiring is not None and (best is None or wiring.cost < best.cost - EPS):
                best = wiring
        return best, crowded

    def estimate(self, risers, columns, straps, rows):
        cost = 0.0
        for (kind, net), column in zip(risers, columns):
            spots = self.diffusions(kind)[net]
            cost += min(abs(col_x(column) - x) for _, x in spots)
        by_net = {}
        for (kind, net), column in zip(risers, columns):
            by_net.setdefault(net, set()).add(column)
        cost += sum(BRIDGE_COST * (len(cols) - 1) for cols in by_net.values())
        return round(cost, 4)

    def build(self, pads, riser_at, strap_row):
        m1 = []
        half_rail = t.RAIL_WIDTH / 2
        m1.append(("VSS", (0, t.snap(t.VSS_Y - half_rail), self.width, t.snap(t.VSS_Y + half_rail))))
        m1.append(("VDD", (0, t.snap(t.VDD_Y - half_rail), self.width, t.snap(t.VDD_Y + half_rail))))
        for net, cols in pads.items():
            for column, kinds in cols.items():
                for kind in kinds:
                    m1.append((net, pad_m1(kind, column)))

        # columns of each net: walls on pad columns and risers
        columns = {}
        for net, cols in pads.items():
            for column, kinds in cols.items():
                low = t.snap(pad_m1("n", column)[1]) if "n" in kinds else t.BRIDGE_Y[0]
                high = t.snap(pad_m1("p", column)[3]) if "p" in kinds else t.BRIDGE_Y[1]
                columns.setdefault(net, {})[column] = [low, high]
        for (kind, net), column in riser_at.items():
            row = strap_row[(kind, net)]
            span = columns.setdefault(net, {}).setdefault(column, [t.BRIDGE_Y[0], t.BRIDGE_Y[1]])
            if kind == "n":
                span[0] = min(span[0], band(row)[0])
            else:
                span[1] = max(span[1], band(row)[1])
        for net, cols in columns.items():
            for column, (low, high) in cols.items():
                x = col_x(column)
                m1.append((net, (t.snap(x - t.PIN_WIDTH / 2), low, t.snap(x + t.PIN_WIDTH / 2), high)))

        # joins in the channel: Metal1 where no other column stands between, else one poly jumper
        jumpers = []
        for net, cols in columns.items():
            ordered = sorted(cols)
            for a, b in zip(ordered, ordered[1:]):
                between = any(a < column < b for other, ocols in columns.items() if other != net
                              for column in ocols)
                if between:
                    jumpers.append((net, a, b))
                else:
                    m1.append((net, (t.snap(col_x(a) - t.PIN_WIDTH / 2), t.BRIDGE_Y[0],
                                     t.snap(col_x(b) + t.PIN_WIDTH / 2), t.BRIDGE_Y[1])))
        check_jumpers(jumpers)

        # straps over the islands
        for (kind, net), row in strap_row.items():
            xs = [x for _, x in self.diffusions(kind)[net]]
            left = min(xs) - t.CONT / 2
            right = max(xs) + t.CONT / 2
            if (kind, net) in riser_at:
                x = col_x(riser_at[(kind, net)])
                left = min(left, x - t.PIN_WIDTH / 2)
                right = max(right, x + t.PIN_WIDTH / 2)
            low, high = band(row)
            m1.append((net, (t.snap(left), low, t.snap(right), high)))

        if too_close(m1, t.M1_SPACE):
            return None

        # contact rows: the strap's row or the rail side, widened where no other net is near
        contacts = {}
        for kind, p in self.placed.items():
            rows = self.rows[kind]
            for index, x in sorted(p.contact_x.items()):
                net = p.tokens[index]
                rail = net == RAILS[kind]
                need = self.tracks(kind)["outer"] if rail else strap_row[(kind, net)]
                chosen = self.widest(kind, net, x, rows, need, rail, m1)
                if chosen is None:
                    return None
                contacts[(kind, index)] = chosen
                m1.append((net, self.contact_m1(kind, x, chosen, rail)))
        if too_close(m1, t.M1_SPACE) or not notch_free(m1, t.M1_SPACE):
            return None
        cost = sum(r[2] - r[0] + r[3] - r[1] for _, r in m1) + JUMPER_COST * len(jumpers)
        return Wiring(m1, contacts, columns, jumpers, cost)

    def contact_m1(self, kind, x, rows, rail):
        h = t.CONT / 2
        low, high = band(rows[0])[0], band(rows[-1])[1]
        if rail and kind == "n":
            low = t.VSS_Y
        if rail and kind == "p":
            high = t.VDD_Y
        return (t.snap(x - h), low, t.snap(x + h), high)

    def widest(self, kind, net, x, rows, need, rail, m1):
        """Most contact rows around the needed one that keep clear of other nets."""
        at = rows.index(need)
        spans = sorted(((a, b) for a in range(len(rows)) for b in range(a, len(rows)) if a <= at <= b),
                       key=lambda s: (-(s[1] - s[0]), s))
        for a, b in spans:
            if rail and rows[a:b + 1][0 if kind == "n" else -1] != need:
                continue
            chosen = rows[a:b + 1]
            box = self.contact_m1(kind, x, chosen, rail)
            trial = m1 + [(net, box)]
            if not too_close(trial, t.M1_SPACE) and notch_free(
                    [(n, r) for n, r in trial if n == net], t.M1_SPACE):
                return chosen
        return None


class ChannelFull(Exception):
    pass


def check_jumpers(jumpers):
    """The channel holds one jumper at any x."""
    spans = [(net, col_x(a) - t.PAD_WIDTH / 2, col_x(b) + t.PAD_WIDTH / 2) for net, a, b in jumpers]
    for (net_a, a1, a2), (net_b, b1, b2) in itertools.combinations(spans, 2):
        if net_a != net_b and min(a2, b2) + t.GATE_SPACE > max(a1, b1) + EPS:
            x = t.snap(max(a1, b1))
            raise ChannelFull(f"needs two channel jumpers ({net_a} and {net_b}) at x = {x} um, "
                              f"and the channel holds one")


def join_count(drawing):
    """Most jumpers over any x of a drawn cell."""
    edges = sorted({x for _, a, b in drawing.jumpers for x in (a, b)})
    most = 0
    for left, right in zip(edges, edges[1:]):
        middle = (left + right) / 2
        most = max(most, sum(1 for _, a, b in drawing.jumpers if a <= middle <= b))
    return most


# DRAWING

def check_description(cell):
    if not cell.name.startswith("ovtri_"):
        raise DescriptionError(f"cell name '{cell.name}' does not start with ovtri_")
    if (cell.nmos is None) != (cell.pmos is None):
        raise DescriptionError(f"{cell.name}: a cell has both islands or neither")
    if cell.nmos is None:
        if not isinstance(cell.sites, int) or isinstance(cell.sites, bool) or cell.sites < 1:
            raise DescriptionError(f"{cell.name}: a cell with no devices gives its width as a whole number of sites")
        return {}
    if cell.sites is not None:
        raise DescriptionError(f"{cell.name}: the width of a cell with devices follows from its islands")
    for kind, island_ in (("n", cell.nmos), ("p", cell.pmos)):
        if not isinstance(island_, Island):
            raise DescriptionError(f"{cell.name}: {kind}mos island is garbled")
    expanded = {"n": expand(cell.name, "n", cell.nmos), "p": expand(cell.name, "p", cell.pmos)}
    nets = set(cell.nmos.tokens()) | set(cell.pmos.tokens())
    for pin in list(cell.inputs) + [cell.output]:
        if pin not in nets:
            raise DescriptionError(f"{cell.name}: pin {pin} is drawn nowhere")
    diffusion = set(cell.nmos.tokens()[0::2]) | set(cell.pmos.tokens()[0::2])
    gates = set(cell.nmos.tokens()[1::2]) | set(cell.pmos.tokens()[1::2])
    for net in sorted(gates - set(cell.inputs) - diffusion):
        raise DescriptionError(f"{cell.name}: gate net {net} is unknown (no input and no diffusion)")
    for pin in cell.inputs:
        if pin not in gates:
            raise DescriptionError(f"{cell.name}: input {pin} gates no device")
    if cell.output not in diffusion:
        raise DescriptionError(f"{cell.name}: output {cell.output} is on no diffusion")
    for kind, island_ in (("n", cell.nmos), ("p", cell.pmos)):
        tokens = island_.tokens()
        for net in tokens[1::2]:
            if net in RAILS.values():
                raise DescriptionError(f"{cell.name}: a {kind}mos gate on {net}; tie it through a tie cell")
        others = [token for other in (cell.nmos, cell.pmos) for token in other.tokens()]
        for end in (tokens[0], tokens[-1]):
            used = others.count(end) + (end in cell.inputs) + (end == cell.output)
            if end != RAILS[kind] and used < 2:
                raise DescriptionError(f"{cell.name}: island end {end} connects nowhere")
    if RAILS["n"] in cell.pmos.tokens():
        raise DescriptionError(f"{cell.name}: {RAILS['n']} in the pmos island")
    if RAILS["p"] in cell.nmos.tokens():
        raise DescriptionError(f"{cell.name}: {RAILS['p']} in the nmos island")
    return expanded


def tap_shapes(cell, width):
    o = t.RING_OVERHANG
    out = [("nwell", box(-t.NWELL_OVERHANG, t.NWELL_Y[0], width + t.NWELL_OVERHANG, t.NWELL_Y[1]), "VDD")]
    for tap, cont, outer, hole, rail in (("psd", "psc", t.PTAP_OUTER, t.PTAP_HOLE, t.VSS_Y),
                                         ("nsd", "nsc", t.NTAP_OUTER, t.NTAP_HOLE, t.VDD_Y)):
        net = "VSS" if tap == "psd" else "VDD"
        if cell.nmos is None:
            out.append((tap, box(-o, outer[0], width + o, outer[1]), net))
        else:
            out.append((tap, box(-o, outer[0], width + o, hole[0]), net))
            out.append((tap, box(-o, hole[1], width + o, outer[1]), net))
            out.append((tap, box(-o, outer[0], -o + t.RING_WIDTH, outer[1]), net))
            out.append((tap, box(width + o - t.RING_WIDTH, outer[0], width + o, outer[1]), net))
        for x in t.ring_contact_xs(width):
            h = t.CONT / 2
            out.append((cont, box(x - h, rail - h, x + h, rail + h), net))
    return out


def box(x1, y1, x2, y2):
    return tuple(t.snap(v) for v in (x1, y1, x2, y2))


def draw(cell):
    expanded = check_description(cell)
    if cell.nmos is None:
        width = t.cell_width(cell.sites)
        shapes = tap_shapes(cell, width)
        half = t.RAIL_WIDTH / 2
        shapes.append(("m1", box(0, t.VSS_Y - half, width, t.VSS_Y + half), "VSS"))
        shapes.append(("m1", box(0, t.VDD_Y - half, width, t.VDD_Y + half), "VDD"))
        return Drawing(cell.sites, shapes, {}, {"n": 0, "p": 0})

    placed = place_both(cell, expanded)
    least = least_sites(placed)
    crowded = None
    for sites in range(least, least + EXTRA_SITES + 1):
        router = Router(cell, placed, sites)
        wiring, full = router.route()
        if wiring is not None:
            return finish(cell, router, wiring)
        crowded = crowded or full
    if crowded:
        raise DescriptionError(f"{cell.name}: {crowded}")
    raise DescriptionError(f"{cell.name}: no Metal1 wiring found in {least} to {least + EXTRA_SITES} sites")


def least_sites(placed):
    right = 0.0
    for p in placed.values():
        right = max(right, p.activ[1] + t.SD_EDGE_CLEARANCE)
        for _, _, _, bar in p.groups:
            right = max(right, bar[1] + t.RING_OVERHANG + t.POLY_ACTIV_SPACE)
    return max(1, math.ceil(right / t.SITE_WIDTH - EPS))


def finish(cell, router, wiring):
    width = router.width
    shapes = tap_shapes(cell, width)
    half = t.GATE_LENGTH / 2
    side = t.PAD_WIDTH / 2
    h = t.CONT / 2
    for kind, p in router.placed.items():
        diff, fet, dcont = ("ndiff", "nmos", "ndc") if kind == "n" else ("pdiff", "pmos", "pdc")
        (y1, y2), rows = router.activ_y[kind], router.rows[kind]
        shapes.append((diff, box(p.activ[0], y1, p.activ[1], y2), None))
        pad = t.NMOS_PAD_Y if kind == "n" else t.PMOS_PAD_Y
        for net, members, column, bar in p.groups:
            for index in members:
                x = p.gate_x[index]
                if kind == "n":
                    shapes.append(("poly", box(x - half, y1 - t.GATE_EXTENSION, x + half, pad[0]), net))
                else:
                    shapes.append(("poly", box(x - half, pad[1], x + half, y2 + t.GATE_EXTENSION), net))
                shapes.append((fet, box(x - half, y1, x + half, y2), net))
            shapes.append(("poly", box(bar[0], pad[0], bar[1], pad[1]), net))
            cx, cy = col_x(column), (pad[0] + pad[1]) / 2
            shapes.append(("pc", box(cx - h, cy - h, cx + h, cy + h), net))
        for index, x in p.contact_x.items():
            for row in wiring.contacts[(kind, index)]:
                shapes.append((dcont, box(x - h, row, x + h, row + t.CONT), p.tokens[index]))

    # channel jumpers, contacted from the walls
    cy = (t.JUMPER_Y[0] + t.JUMPER_Y[1]) / 2
    for net, a, b in wiring.jumpers:
        shapes.append(("poly", box(col_x(a) - side, t.JUMPER_Y[0], col_x(b) + side, t.JUMPER_Y[1]), net))
        for column in (a, b):
            x = col_x(column)
            shapes.append(("pc", box(x - h, cy - h, x + h, cy + h), net))

    for net, rect in wiring.m1:
        shapes.append(("m1", box(*rect), net))

    pins = {}
    for pin in list(cell.inputs) + [cell.output]:
        pins[pin] = pin_point(cell.name, pin, wiring.columns.get(pin, {}))
    gates = {kind: len(p.gate_x) for kind, p in router.placed.items()}
    jumpers = [(net, t.snap(col_x(a) - side), t.snap(col_x(b) + side)) for net, a, b in wiring.jumpers]
    return Drawing(router.sites, shapes, pins, gates, jumpers)


def landings(low, high):
    reach = t.VIA1 / 2 + t.VIA1_ENDCAP
    first = math.ceil((low + reach) / t.TRACK_Y - EPS)
    last = math.floor((high - reach) / t.TRACK_Y + EPS)
    return max(0, last - first + 1)


def pin_point(name, pin, columns):
    best = None
    for column, (low, high) in sorted(columns.items()):
        count = landings(low, high)
        if count >= t.PIN_LANDINGS and (best is None or count > best[0]):
            best = (count, column, low, high)
    if best is None:
        raise DescriptionError(f"{name}: pin {pin} has no Metal1 column with {t.PIN_LANDINGS} Via1 landings")
    _, column, low, high = best
    y = t.channel_y() if low <= t.channel_y() <= high else (low + high) / 2
    return (col_x(column), t.snap(y))
