import dataclasses
import itertools
import math
import re
from pathlib import Path

import pytest

from ovtri import cells as c
from ovtri import generator as g
from ovtri import layout
from ovtri import template as t

ROOT = Path(__file__).resolve().parents[1]
CELLS = c.library()
DRAWN = [cell for cell in CELLS if cell.nmos is not None]
EPS = 1e-6


# CDL AGAINST THE DESCRIPTION

DEVICE = re.compile(r"^M\w+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_([np])mos\s+(.*)$", re.IGNORECASE)


def schematic_devices(text):
    """Device list of a CDL subcircuit, parallel devices merged."""
    merged = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith(("*", ".")):
            continue
        match = DEVICE.match(line.strip())
        if not match:
            raise ValueError(f"unread CDL line: {line}")
        drain, gate, source, _, kind, rest = match.groups()
        values = dict(re.findall(r"(\w+)=([\d.]+)u?", rest))
        if "w" not in values:
            raise ValueError(f"CDL device without a width: {line}")
        width = float(values["w"]) * int(values.get("m", 1))
        key = (kind, gate, frozenset((drain, source)))
        merged[key] = t.snap(merged.get(key, 0) + width)
    out = []
    for (kind, gate, ends), width in merged.items():
        pair = sorted(ends) if len(ends) == 2 else [next(iter(ends))] * 2
        out.append(g.Device(kind, pair[0], gate, pair[1], width))
    return sorted(out, key=lambda d: (d.kind, d.gate, d.drain, d.source))


def test_schematic_devices_merge_parallel_lines():
    text = ("MNF n1 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n"
            "MNG VSS CLK n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\n")
    assert schematic_devices(text) == [g.Device("n", "VSS", "CLK", "n1", 1.48)]


def test_schematic_devices_fail_on_an_unread_line():
    with pytest.raises(ValueError, match="unread CDL line"):
        schematic_devices("MN0 Y A VSS VSS some_other_device w=0.74u\n")


@pytest.mark.parametrize("cell", DRAWN, ids=[cell.name for cell in DRAWN])
def test_description_gives_the_schematic(cell):
    text = (ROOT / "cells" / f"{cell.name}.cdl").read_text()
    assert g.devices(cell) == schematic_devices(text)


@pytest.mark.parametrize("change", ["width", "net"])
def test_a_wrong_width_or_net_differs_from_the_schematic(change):
    cell = c.oplinv_1()
    text = (ROOT / "cells" / f"{cell.name}.cdl").read_text()
    if change == "width":
        text = text.replace("MNA Y A n1 VSS sg13_lv_nmos w=0.74u", "MNA Y A n1 VSS sg13_lv_nmos w=0.84u")
    else:
        text = text.replace("MNA Y A n1 VSS", "MNA Y A VSS VSS")
    assert g.devices(cell) != schematic_devices(text)


def test_cdl_names_every_device_by_the_scheme():
    for cell in DRAWN:
        for line in (ROOT / "cells" / f"{cell.name}.cdl").read_text().splitlines():
            if not line.startswith("M"):
                continue
            name, _, gate, _, _, model = line.split()[:6]
            kind = "N" if model.endswith("nmos") else "P"
            if gate == "CLK":
                assert name == {"N": "MNF", "P": "MPP"}[kind], f"{cell.name}: clocked device {name}"
            else:
                assert name == f"M{kind}{gate.upper()}", f"{cell.name}: {name}"


# FINGERS

def test_foot_of_two_fingers_folds_around_vss():
    tokens, finger = g.expand("ovtri_x", "n", g.island("Y A n1 CLK VSS", A=0.74, CLK=1.48))
    assert tokens == "Y A n1 CLK VSS CLK n1".split() and finger == 0.74


def test_device_at_the_left_end_folds_to_the_left():
    tokens, _ = g.expand("ovtri_x", "n", g.island("VSS CLK n1 A Y", A=0.74, CLK=1.48))
    assert tokens == "n1 CLK VSS CLK n1 A Y".split()


def test_equal_fingers_mirror_the_whole_string():
    tokens, finger = g.expand("ovtri_x", "n", g.island("Y A n1 B n2 C VSS", A=1.48, B=1.48, C=1.48))
    assert tokens == "Y A n1 B n2 C VSS C n2 B n1 A Y".split() and finger == 0.74


def test_odd_fingers_fold_in_place():
    tokens, finger = g.expand("ovtri_x", "p", g.island("VDD A Y", A=3.36))
    assert tokens == "VDD A Y A VDD A Y".split() and finger == 1.12


def test_fingers_merge_back_to_the_described_widths():
    cell = dataclasses.replace(c.oplinv_1(), nmos=g.island("Y A n1 CLK VSS", A=0.74, CLK=2.22))
    widths = {(d.kind, d.gate): d.width for d in g.devices(cell)}
    assert widths[("n", "CLK")] == 2.22 and widths[("n", "A")] == 0.74


# GARBLED DESCRIPTIONS

def changed(**fields):
    return lambda cell: dataclasses.replace(cell, **fields)


GARBLED = {
    "wrong prefix": (changed(name="sg13g2_inv_1"), "does not start with ovtri_"),
    "one island": (changed(pmos=None), "both islands or neither"),
    "sites given": (changed(sites=4), "follows from its islands"),
    "ends on a gate": (changed(nmos=g.island("VSS A", A=0.74)), "start and end on a net"),
    "empty island": (changed(nmos=g.island("")), "empty"),
    "not a net name": (changed(nmos=g.island("VSS A- Y", **{"A-": 0.74})), "not a net name"),
    "width missing": (changed(nmos=g.Island("VSS A Y", {})), "no width for"),
    "width without gate": (changed(nmos=g.island("VSS A Y", A=0.74, B=0.74)), "width without gate"),
    "zero width": (changed(nmos=g.island("VSS A Y", A=0)), "has width 0"),
    "too wide": (changed(nmos=g.island("VSS A Y", A=9 * 0.74)), "more than the 8 the template allows"),
    "unequal fingers": (changed(inputs=("A", "B"), nmos=g.island("VSS A Y B VSS", A=0.74, B=0.42)),
                        "one finger width"),
    "off-grid fingers": (changed(nmos=g.island("VSS A Y", A=0.743 * 3)), "does not split"),
    "narrow finger": (changed(nmos=g.island("VSS A Y", A=0.28)), "too narrow for a contact"),
    "pin drawn nowhere": (changed(inputs=("A", "B")), "pin B is drawn nowhere"),
    "unknown net": (changed(nmos=g.island("VSS B Y", B=0.74)), "gate net B is unknown"),
    "input gating nothing": (changed(inputs=("A", "Y")), "input Y gates no device"),
    "output on no diffusion": (changed(output="A"), "output A is on no diffusion"),
    "end connecting nowhere": (changed(nmos=g.island("n9 A Y", A=0.74)), "island end n9 connects nowhere"),
    "gate on a rail": (changed(nmos=g.island("VSS A Y VSS VSS", A=0.74, VSS=0.74)), "gate on VSS"),
    "end that folds inside": (changed(inputs=("A", "B"), nmos=g.island("Y A n1 B n2", A=0.74, B=1.48)),
                              "island end n2 connects nowhere"),
    "rail in the wrong island": (changed(nmos=g.island("VDD A Y", A=0.74)), "VDD in the nmos island"),
    "gate twice in one island": (changed(nmos=g.island("VSS A Y A VSS", A=0.74)), "gates one net twice"),
    "even fingers inside": (changed(inputs=("A", "B", "C"),
                                   nmos=g.island("Y A n1 B n2 C VSS", A=0.74, B=1.48, C=0.74)),
                            "even number of fingers inside the string"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_description_fails_with_its_reason(case):
    change, reason = GARBLED[case]
    with pytest.raises(g.DescriptionError, match=reason):
        g.draw(change(c.inv_1()))


@pytest.mark.parametrize("sites", [0, 4.5, True, None])
def test_cell_without_devices_needs_whole_sites(sites):
    with pytest.raises(g.DescriptionError, match="whole number of sites"):
        g.draw(dataclasses.replace(c.tap_1(), sites=sites))


def test_pads_of_two_nets_on_one_column_move_apart():
    cell = dataclasses.replace(c.inv_1(), inputs=("A", "B"), pmos=g.island("VDD B Y", B=1.12))
    drawn = g.draw(cell)
    assert drawn.pins["A"][0] != drawn.pins["B"][0]


def test_wiring_search_is_bounded_by_count(monkeypatch):
    monkeypatch.setattr(g, "CANDIDATES_LISTED", 1)
    with pytest.raises(g.DescriptionError, match="wirings to search, more than 1"):
        g.draw(c.inv_1())


def stale_views(folder, name):
    paths = [folder / "gds" / f"{name}.gds", folder / "lef" / f"{name}.lef"]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale")
    return paths


def test_garbled_description_leaves_no_view(tmp_path):
    cell = dataclasses.replace(c.inv_1(), nmos=g.island("VSS A", A=0.74))
    views = stale_views(tmp_path, cell.name)
    with pytest.raises(g.DescriptionError):
        layout.build(cell, tmp_path)
    assert not any(path.exists() for path in views)


def test_narrow_finger_has_no_contact_row():
    with pytest.raises(g.DescriptionError, match="too narrow"):
        g.contact_rows(0.48, 0.77)


def test_contact_rows_of_full_fingers():
    assert g.contact_rows(0.48, 1.22) == [0.55, 0.99]
    assert g.contact_rows(3.40, 4.52) == [3.47, 3.88, 4.29]


# CHANNEL JOINS

@pytest.mark.parametrize("cell", CELLS, ids=[cell.name for cell in CELLS])
def test_every_cell_needs_at_most_one_jumper_at_any_x(cell):
    assert g.join_count(g.draw(cell)) <= 1


def test_nested_stack_needs_two_jumpers_and_fails_at_description_time():
    nand = c.Cell("ovtri_oplnand2_2", "!(CLK & A & B)", ("A", "B", "CLK"), "Y",
                  g.island("Y A n1 B n2 CLK VSS", A=1.48, B=1.48, CLK=1.48),
                  g.island("VDD A Y B VDD CLK Y", A=2.24, B=2.24, CLK=2.24))
    with pytest.raises(g.DescriptionError, match="needs two channel jumpers"):
        g.draw(nand)


def drawing(*jumpers):
    return g.Drawing(1, [], {}, {}, list(jumpers))


@pytest.mark.parametrize("jumpers, count", [
    ((), 0),
    ((("A", 0.09, 1.35),), 1),
    ((("A", 0.09, 1.35), ("B", 1.53, 2.31)), 1),
    ((("A", 0.09, 1.35), ("B", 1.05, 2.31)), 2),
    ((("B", 1.05, 2.31), ("A", 0.09, 1.35)), 2),
])
def test_join_count(jumpers, count):
    assert g.join_count(drawing(*jumpers)) == count


@pytest.mark.parametrize("order", [0, 1])
def test_jumpers_on_next_columns_pass_and_on_a_shared_column_fail(order):
    # next columns leave exactly the 0.18 um poly space
    apart = [("A", 0, 2), ("B", 3, 5)]
    g.check_jumpers(apart if order == 0 else apart[::-1])
    shared = [("A", 0, 2), ("B", 2, 4)]
    with pytest.raises(g.ChannelFull):
        g.check_jumpers(shared if order == 0 else shared[::-1])


# DRAWN GEOMETRY AGAINST THE KIT'S RULES

def rects(drawing, *types):
    return [(net, shape) for kind, shape, net in drawing.shapes if kind in types]


def gap(a, b):
    dx = max(0.0, a[0] - b[2], b[0] - a[2])
    dy = max(0.0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def rule_problems(drawing):
    problems = []
    width = t.cell_width(drawing.sites)
    gates = rects(drawing, "nmos", "pmos")
    contacts = rects(drawing, "ndc", "pdc")
    for (_, gate), (net, cont) in itertools.product(gates, contacts):
        if gate[1] < cont[3] and cont[1] < gate[3] and gap(gate, cont) < t.CONT_GATE_SPACE - EPS:
            problems.append(f"contact of {net} {gap(gate, cont):.3f} um from a gate (Cnt.f)")
    for (_, a), (_, b) in itertools.combinations(gates, 2):
        if a[1] < b[3] and b[1] < a[3] and gap(a, b) < t.GATE_SPACE - EPS:
            problems.append(f"gates {gap(a, b):.3f} um apart (Gat.b)")
    for (net_a, a), (net_b, b) in itertools.combinations(rects(drawing, "poly"), 2):
        if net_a != net_b and gap(a, b) < t.GATE_SPACE - EPS:
            problems.append(f"poly of {net_a} and {net_b} {gap(a, b):.3f} um apart (Gat.b)")
    for (net_a, a), (net_b, b) in itertools.combinations(rects(drawing, "m1"), 2):
        if net_a != net_b and gap(a, b) < t.M1_SPACE - EPS:
            problems.append(f"Metal1 of {net_a} and {net_b} {gap(a, b):.3f} um apart (M1.b)")
    for _, activ in rects(drawing, "ndiff", "pdiff"):
        if activ[0] < t.SD_EDGE_CLEARANCE - EPS or activ[2] > width - t.SD_EDGE_CLEARANCE + EPS:
            problems.append(f"Activ {activ[0]} to {activ[2]} um within {t.SD_EDGE_CLEARANCE} um of a side edge")
    for net, (x, _) in drawing.pins.items():
        if abs((x - t.TRACK_X_OFFSET) / t.TRACK_X_PITCH - round((x - t.TRACK_X_OFFSET) / t.TRACK_X_PITCH)) > EPS:
            problems.append(f"pin {net} at x = {x} um is off the routing grid")
    return problems


@pytest.mark.parametrize("cell", CELLS, ids=[cell.name for cell in CELLS])
def test_drawn_cell_keeps_the_rules(cell):
    assert rule_problems(g.draw(cell)) == []


def test_gate_moved_by_50_nm_breaks_a_rule():
    drawn = g.draw(c.oplinv_1())
    (gate,) = [shape for kind, shape, net in drawn.shapes if kind == "nmos" and net == "A"]
    nearest = min((shape for _, shape in rects(drawn, "ndc")), key=lambda shape: gap(gate, shape))
    # toward the nearest contact, which sits at Cnt.f exactly
    assert gap(gate, nearest) == pytest.approx(t.CONT_GATE_SPACE)
    step = 0.05 if nearest[0] > gate[0] else -0.05
    moved = []
    for kind, shape, net in drawn.shapes:
        if kind == "nmos" and net == "A":
            shape = (shape[0] + step, shape[1], shape[2] + step, shape[3])
        moved.append((kind, shape, net))
    problems = rule_problems(dataclasses.replace(drawn, shapes=moved))
    # both contact rows of the diffusion
    assert [problem for problem in problems if "Cnt.f" in problem] == ["contact of Y 0.060 um from a gate (Cnt.f)"] * 2


@pytest.mark.parametrize("cell", DRAWN, ids=[cell.name for cell in DRAWN])
def test_every_pin_has_two_via_landings(cell):
    drawn = g.draw(cell)
    for net, (x, y) in drawn.pins.items():
        columns = [shape for kind, shape, owner in drawn.shapes if kind == "m1" and owner == net
                   and shape[0] <= x - t.PIN_WIDTH / 2 + EPS and shape[2] >= x + t.PIN_WIDTH / 2 - EPS
                   and shape[1] <= y <= shape[3]]
        assert columns, f"{net} label is on no pin column"
        assert max(g.landings(s[1], s[3]) for s in columns) >= t.PIN_LANDINGS

        # the same in a flipped row and a mirrored cell
        flipped = [(t.ROW_HEIGHT - s[3], t.ROW_HEIGHT - s[1]) for s in columns]
        assert max(g.landings(low, high) for low, high in flipped) >= t.PIN_LANDINGS
        mirrored = t.cell_width(drawn.sites) - x
        steps = (mirrored - t.TRACK_X_OFFSET) / t.TRACK_X_PITCH
        assert abs(steps - round(steps)) < EPS, f"{net} leaves the grid when the cell is mirrored"


@pytest.mark.parametrize("low, high, count", [
    (1.42, 3.20, 4),      # a full wall
    (2.18, 2.44, 0),
    (1.955, 2.665, 2),    # just long enough for two
    (1.96, 2.665, 1),     # 5 nm short
])
def test_landings(low, high, count):
    assert g.landings(low, high) == count


def test_sizing_of_the_opl_cells():
    widths = {(cell.name, d.kind, d.gate): d.width for cell in DRAWN for d in g.devices(cell)}
    for name, inputs in (("ovtri_oplinv_1", "A"), ("ovtri_oplnor3_1", "ABC")):
        assert widths[(name, "n", "CLK")] == 2 * t.NMOS_FINGER_MAX
        assert widths[(name, "p", "CLK")] == 1.12
        for pin in inputs:
            assert widths[(name, "n", pin)] == t.NMOS_FINGER_MAX
            assert widths[(name, "p", pin)] == 1.12
