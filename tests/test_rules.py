import importlib.util
import math
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from ovtri import cells as c
from ovtri import rules
from ovtri import template as t

ROOT = Path(__file__).parents[1]
GDS = ROOT / "build" / "gds"
CASES = Path(__file__).parent / "cases"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

spec = importlib.util.spec_from_file_location("rules_copies", CASES / "rules_copies.py")
copies = importlib.util.module_from_spec(spec)
spec.loader.exec_module(copies)

NAMES = [cell.name for cell in c.library()]


def built(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is not built; run make cells first"
    return path


def copy_of(tmp_path, case, name):
    return rules.read_gds(copies.make(case, built(name), tmp_path / f"{name}_{case}.gds"))


def found(geometry):
    return rules.check(geometry).violations


def rules_of(violations):
    return {v.rule for v in violations}


def pair(left, right, left_flip="N", right_flip="N"):
    ta = rules.orientations(left, 0, 0)[left_flip]
    tb = rules.orientations(right, left.width, 0)[right_flip]
    return rules.combine("pair", [(left, ta, "L"), (right, tb, "R")])


# THE LIBRARY

@pytest.mark.parametrize("name", NAMES)
def test_every_built_cell_passes_alone(name):
    assert found(rules.read_gds(built(name))) == []


def test_every_pair_passes_and_the_command_reports(tmp_path, capsys):
    paths = [str(built(name)) for name in NAMES]
    assert rules.main(["--out", str(tmp_path), *paths]) == 0
    out = capsys.readouterr().out
    assert f"{len(NAMES)} cells alone and {8 * len(NAMES) ** 2} pairs, " \
           "0 violations" in out
    report = (tmp_path / "report.md").read_text()
    for heading in ("## Cells alone", "## Abutted pairs", "## Drains", "## Violations"):
        assert heading in report


def test_report_lists_every_drain_with_its_nearest_other_net(tmp_path):
    g = rules.read_gds(built("ovtri_oplinv_1"))
    rows = rules.drains(g)
    signal = [p for p in g.pieces if p.net not in rules.RAIL_NETS]
    assert len(rows) == len(signal) == 4
    # Y and n1 across the A gate, one gate length apart
    assert min(d for _, _, _, _, d, _ in rows) == pytest.approx(t.GATE_LENGTH)
    # the A gates of both islands share a column, so the Y PMOS diffusion starts one gate
    # length right of where the n1 NMOS diffusion ends
    y_pmos = [row for row in rows if row[0] == "Y" and row[1] == "p"]
    assert y_pmos[0][4:] == (pytest.approx(math.hypot(t.PMOS_ACTIV_Y[0] - t.NMOS_ACTIV_Y[1], t.GATE_LENGTH),
                                           abs=1e-3), "internal1")


def test_drain_report_numbers_the_unlabelled_nets():
    rows = rules.drains(rules.read_gds(built("ovtri_oplnor3_1")))
    # unlabelled nets in the order their first source/drain piece is met, NMOS before PMOS
    assert [(net, kind, other) for net, kind, _, _, _, other in rows] == [
        ("internal1", "n", "Y"), ("internal1", "n", "Y"), ("Y", "n", "internal1"), ("internal1", "n", "Y"),
        ("Y", "n", "internal1"), ("internal2", "p", "internal3"), ("internal3", "p", "internal2"),
        ("Y", "p", "internal3")]


# MEASURED AGAINST THE TEMPLATE ARITHMETIC

def test_measured_values_equal_the_template_arithmetic():
    m = rules.check(rules.read_gds(built("ovtri_oplinv_1"))).measured
    assert m["OVT.np"] == pytest.approx(t.PMOS_ACTIV_Y[0] - t.NMOS_ACTIV_Y[1]) == pytest.approx(2.18)
    assert m["OVT.ring.w"] == pytest.approx(t.RING_WIDTH)
    assert m["OVT.ring.n"] == pytest.approx(t.NMOS_ACTIV_Y[0] - t.PTAP_HOLE[0])
    assert m["OVT.ring.p"] == pytest.approx(t.NTAP_HOLE[1] - (t.PMOS_ACTIV_Y[0] + 1.12))
    assert m["OVT.dd.edge"] == pytest.approx(t.SD_EDGE_CLEARANCE)
    assert m["OVT.gate"] == pytest.approx(t.GATE_EXTENSION)
    assert m["OVT.edge"] == 0


def test_pair_drain_spacing_is_twice_the_edge_clearance():
    g = rules.read_gds(built("ovtri_oplinv_1"))
    m = rules.check(pair(g, g, "FN", "N")).measured
    assert m["OVT.dd"] == pytest.approx(2 * t.SD_EDGE_CLEARANCE) == pytest.approx(t.OVT_DD_SPACE)


# PAIR PLACEMENT

def merged_boundary(g):
    return list(g.layers["prBoundary.boundary"].each())


@pytest.mark.parametrize("left_flip, right_flip", [("N", "FN"), ("FN", "N"), ("N", "N"), ("FN", "FN")])
def test_side_by_side_pair_abuts_without_gap_or_overlap(left_flip, right_flip):
    left, right = rules.read_gds(built("ovtri_inv_1")), rules.read_gds(built("ovtri_oplinv_1"))
    g = pair(left, right, left_flip, right_flip)
    width = left.width + right.width
    boundary = merged_boundary(g)
    assert len(boundary) == 1 and boundary[0].is_box()
    assert boundary[0].bbox() == db.Box(0, 0, width, copies.um(t.ROW_HEIGHT))
    nwell = list(g.layers["NWell"].each())
    overhang = copies.um(t.NWELL_OVERHANG)
    assert len(nwell) == 1 and nwell[0].is_box()
    assert nwell[0].bbox() == db.Box(-overhang, copies.um(t.NWELL_Y[0]), width + overhang, copies.um(t.NWELL_Y[1]))


@pytest.mark.parametrize("row", [1, -1])
@pytest.mark.parametrize("flip", ["FS", "S"])
def test_flipped_row_pair_shares_the_rail_without_gap_or_overlap(row, flip):
    lower, upper = rules.read_gds(built("ovtri_inv_1")), rules.read_gds(built("ovtri_oplinv_1"))
    g = rules.combine("rows", [(lower, rules.shift(0, 0), "A"),
                               (upper, rules.orientations(upper, 0, row)[flip], "B")])
    h = copies.um(t.ROW_HEIGHT)
    boundary = merged_boundary(g)
    assert len(boundary) == 1 and boundary[0].area() == (lower.width + upper.width) * h
    assert boundary[0].bbox() == db.Box(0, min(0, row * h), upper.width, h + max(0, row * h))


def test_every_pair_places_its_second_cell_against_the_first():
    inv, oplinv = rules.read_gds(built("ovtri_inv_1")), rules.read_gds(built("ovtri_oplinv_1"))
    h, site = copies.um(t.ROW_HEIGHT), copies.um(t.SITE_WIDTH)
    for name, ((a, ta, _), (b, tb, _)) in rules.pairs([inv, oplinv], offsets=True):
        first = a.layers["prBoundary.boundary"].transformed(ta).bbox()
        second = b.layers["prBoundary.boundary"].transformed(tb).bbox()
        assert first == db.Box(0, 0, a.width, h), name
        assert (second.width(), second.height()) == (b.width, h), name
        if " | " in name:
            assert (second.left, second.bottom) == (a.width, 0), name
        else:
            assert second.bottom == (h if "shared VDD" in name else -h), name
            assert second.left % site == 0 and second.left < a.width and second.right > 0, name


# RINGS

@pytest.mark.parametrize("case, rule", [("ptap_gap_edge", "OVT.ring.n"), ("ntap_gap_edge", "OVT.ring.p")])
def test_gap_on_an_edge_side_fails_alone_and_is_hidden_in_a_pair(tmp_path, case, rule):
    broken = copy_of(tmp_path, case, "ovtri_oplinv_1")
    assert rule in rules_of(found(broken))
    # the left neighbour draws the same ring side
    neighbour = rules.read_gds(built("ovtri_inv_1"))
    assert rule not in rules_of(found(pair(neighbour, broken)))


@pytest.mark.parametrize("case, rule", [("ptap_gap_rail", "OVT.ring.n"), ("ntap_gap_rail", "OVT.ring.p")])
def test_gap_on_a_rail_side_fails_alone_and_in_a_pair(tmp_path, case, rule):
    broken = copy_of(tmp_path, case, "ovtri_oplnor3_1")
    assert rule in rules_of(found(broken))
    neighbour = rules.read_gds(built("ovtri_inv_1"))
    assert rule in rules_of(found(pair(neighbour, broken)))
    # the flipped row's cell draws the same rail side over the gap
    row = 1 if rule == "OVT.ring.p" else -1
    above = rules.combine("rows", [(broken, rules.shift(0, 0), "A"),
                                   (neighbour, rules.orientations(neighbour, 0, row)["FS"], "B")])
    assert rule not in rules_of(found(above))


@pytest.mark.parametrize("case, rule", [("ptap_notch_edge", "OVT.ring.n"), ("ntap_notch_edge", "OVT.ring.p")])
def test_ring_closed_by_one_grid_step_is_a_ring_but_too_narrow(tmp_path, case, rule):
    notched = found(copy_of(tmp_path, case, "ovtri_oplinv_1"))
    assert rule not in rules_of(notched)
    assert "OVT.ring.w" in rules_of(notched)


def test_ring_just_under_its_width_fails(tmp_path):
    narrow = [v for v in found(copy_of(tmp_path, "ring_narrow", "ovtri_inv_1")) if v.rule == "OVT.ring.w"]
    assert narrow and narrow[0].measured == "0.295 um"


@pytest.mark.parametrize("case, ring, rail, outer", [("ring_untied", "ptap1", "VSS", t.PTAP_OUTER),
                                                     ("ntap_untied", "ntap1", "VDD", t.NTAP_OUTER)])
def test_ring_without_contacts_is_not_tied_and_names_its_net(tmp_path, case, ring, rail, outer):
    g = copy_of(tmp_path, case, "ovtri_inv_1")
    untied = [v for v in found(g) if v.rule == "OVT.ring.w"]
    assert [(v.measured, v.limit) for v in untied] == [(f"{ring} ring on net internal1",
                                                        f"tied to {rail} through Cont and Metal1")]
    assert (untied[0].x, untied[0].y) == (pytest.approx(g.um(g.width) / 2), pytest.approx(sum(outer) / 2))


def test_ring_piece_without_contact_is_untied_beside_a_tied_piece(tmp_path):
    untied = [v for v in found(copy_of(tmp_path, "ptap_split", "ovtri_oplinv_1")) if v.rule == "OVT.ring.w"]
    # the oplinv's own unlabelled net is internal1
    assert [(v.measured, v.limit) for v in untied] == [("ptap1 ring on net internal2",
                                                        "tied to VSS through Cont and Metal1")]
    cut_top = (t.PTAP_HOLE[0] + t.PTAP_HOLE[1]) / 2 + 0.1
    assert untied[0].y == pytest.approx((cut_top + t.PTAP_OUTER[1]) / 2)


def test_ring_holding_the_other_type_fails():
    g = rules.read_gds(built("ovtri_oplinv_1"))
    g.layers["NWell"] = (g.layers["NWell"] + db.Region(copies.box(1.0, 0.3, 1.2, 0.4))).merged()
    assert "OVT.ring.n" in rules_of(found(g))


def test_ring_holding_a_lone_island_of_the_other_type_fails():
    g = rules.read_gds(built("ovtri_oplinv_1"))
    lone = db.Region(copies.box(2.2, 4.6, 2.5, 4.8))
    g.layers["NWell"] = (g.layers["NWell"] - lone.sized(100)).merged()
    g.layers["Activ"] = (g.layers["Activ"] + lone).merged()
    assert "OVT.ring.p" in rules_of(found(g))


def test_cell_without_devices_is_exempt_from_holes():
    assert found(rules.read_gds(built("ovtri_tap_1"))) == []


# SPACINGS

def test_np_just_under_the_limit_fails_and_at_the_limit_passes(tmp_path):
    short = [v for v in found(copy_of(tmp_path, "np_short", "ovtri_inv_1")) if v.rule == "OVT.np"]
    assert [v.measured for v in short] == ["1.790 um"]
    assert "OVT.np" not in rules_of(found(copy_of(tmp_path, "np_at_limit", "ovtri_inv_1")))


@pytest.mark.parametrize("near_first", [True, False])
def test_np_reports_the_least_of_two_unequal_spacings_in_both_orders(tmp_path, near_first):
    copy = copies.Copy(built("ovtri_inv_1"))
    xs = copies.free_xs(copy, 0.1)
    first, second = xs[0], next(x for x in xs if x > xs[0] + 0.6)
    near, far = (first, second) if near_first else (second, first)
    copies.pmos_tab(copy, 1.79, near)
    copies.pmos_tab(copy, 1.85, far)
    copy.write(tmp_path / "two_tabs.gds")
    g = rules.read_gds(tmp_path / "two_tabs.gds")
    result = rules.check(g)
    assert result.measured["OVT.np"] == pytest.approx(1.79)
    short = [v for v in result.violations if v.rule == "OVT.np"]
    assert [v.measured for v in short] == ["1.790 um"]
    assert abs(short[0].x - (near + 0.05)) < 0.2


@pytest.mark.parametrize("case", ["np_step_deeper_left", "np_step_deeper_right"])
def test_np_cluster_of_a_stepped_tab_reports_its_least_spacing_in_both_orders(tmp_path, case):
    short = [v for v in found(copy_of(tmp_path, case, "ovtri_inv_1")) if v.rule == "OVT.np"]
    assert [v.measured for v in short] == ["1.750 um"]
    # halfway between the NMOS Activ and the deeper column
    assert short[0].y == pytest.approx(t.NMOS_ACTIV_Y[1] + 1.75 / 2)


def test_np_butted_source_drain_fails():
    activ = (0.6, t.NMOS_ACTIV_Y[0], 1.2, t.PMOS_ACTIV_Y[1])
    well = (-t.NWELL_OVERHANG, t.NWELL_Y[0], 4.8 + t.NWELL_OVERHANG, t.NWELL_Y[1])
    g = synthetic({"Activ": [activ], "pSD": [(0.4, t.NWELL_Y[0], 1.4, 4.8)], "NWell": [well]})
    violations, least = rules.check_np(g)
    assert least == 0
    assert [(v.measured, v.x, v.y) for v in violations] == [("0.000 um", 0.9, t.NWELL_Y[0])]


@pytest.mark.parametrize("case, kind", [("dd_n_short", "n"), ("dd_p_short", "p")])
def test_drain_near_the_side_edge_fails_alone(tmp_path, case, kind):
    short = [v for v in found(copy_of(tmp_path, case, "ovtri_oplinv_1")) if v.rule == "OVT.dd"]
    assert short and all(v.measured.startswith("0.445 um from the side edge") for v in short)
    assert len({round(v.y, 3) for v in short}) == 1
    side = t.NMOS_ACTIV_Y if kind == "n" else t.PMOS_ACTIV_Y
    assert side[0] <= short[0].y <= side[1]


def test_drains_of_two_cells_just_under_the_limit_fail_and_at_the_limit_pass(tmp_path):
    short = copy_of(tmp_path, "dd_n_short", "ovtri_oplinv_1")
    failing = [v for v in found(pair(short, short, "FN", "N")) if v.rule == "OVT.dd" and " between " in v.measured]
    # the NMOS island of ovtri_oplinv_1 ends on n1 at its left edge, which FN turns to the right
    assert [v.measured for v in failing] == ["0.890 um between L.internal1 and R.internal1"]
    clean = rules.read_gds(built("ovtri_oplinv_1"))
    assert "OVT.dd" not in rules_of(found(pair(clean, clean, "FN", "N")))


@pytest.mark.parametrize("swap", [False, True])
def test_least_distance_of_two_unequal_gaps_in_both_orders(swap):
    a = db.Region(copies.box(0, 0, 1, 1))
    near, far = copies.box(1.5, 0, 2, 1), copies.box(-2, 0, -0.2, 1)
    b = db.Region()
    for shape in ((far, near) if swap else (near, far)):
        b.insert(shape)
    d, _ = rules.least_distance(a, b, 3000)
    assert d == 200


def test_least_distance_of_touching_regions_is_zero_and_beyond_reach_is_none():
    a = db.Region(copies.box(0, 0, 1, 1))
    assert rules.least_distance(a, db.Region(copies.box(1, 0, 2, 1)), 3000)[0] == 0
    assert rules.least_distance(a, db.Region(copies.box(5, 0, 6, 1)), 3000)[0] is None


@pytest.mark.parametrize("swap", [False, True])
def test_nearest_other_drain_in_both_orders(swap):
    g = rules.read_gds(built("ovtri_inv_1"))
    box = copies.box
    first = rules.Piece(db.Polygon(box(0, 0, 1, 1)), "n", "a", "X")
    near = rules.Piece(db.Polygon(box(1.3, 0, 2, 1)), "n", "b", "P")
    far = rules.Piece(db.Polygon(box(-2, 0, -0.5, 1)), "n", "c", "Q")
    g.pieces = [first] + ([far, near] if swap else [near, far])
    rows = {row[0]: row for row in rules.drains(g)}
    assert rows["X"][4:] == (pytest.approx(0.3), "P")


# GATES AND EDGES

def test_gate_jog_just_inside_the_straight_length_fails_and_at_it_passes(tmp_path):
    jog = [v for v in found(copy_of(tmp_path, "gate_jog", "ovtri_inv_1")) if v.rule == "OVT.gate"]
    assert [v.measured for v in jog] == ["straight for 0.170 um past the Activ"]
    assert "OVT.gate" not in rules_of(found(copy_of(tmp_path, "gate_jog_at_limit", "ovtri_inv_1")))


def test_bent_channel_fails():
    g = rules.read_gds(built("ovtri_inv_1"))
    chan = next(iter(rules.channels(g.layers)["n"].each())).bbox()
    step = db.Box(chan.right, chan.bottom + 200, chan.right + 60, chan.top)
    g.layers["GatPoly"] = (g.layers["GatPoly"] + db.Region(step)).merged()
    violations = [v for v in found(g) if v.rule == "OVT.gate"]
    assert "channel is not a rectangle" in [v.measured for v in violations]


def two_gates(space):
    low, high = t.NMOS_ACTIV_Y
    e = t.GATE_EXTENSION
    gates = [(x, low - e, x + t.GATE_LENGTH, high + e) for x in (1.0, 1.0 + t.GATE_LENGTH + space)]
    return synthetic({"Activ": [(0.5, low, 2.5, high)], "GatPoly": gates})


def test_gates_at_the_gate_space_are_straight_for_their_extension():
    g = two_gates(t.GATE_SPACE)
    violations, least = rules.check_gate(g)
    assert violations == []
    assert rules.fmt(g, least) == "0.180 um"


def test_gates_just_inside_the_gate_space_fail():
    g = two_gates(t.GATE_SPACE - 0.005)
    violations, least = rules.check_gate(g)
    assert least == 0
    # both gates, above and below the Activ
    assert [v.measured for v in violations] == ["straight for 0.000 um past the Activ"] * 4


def test_gate_one_unit_inside_the_gate_space_fails():
    violations, _ = rules.check_gate(two_gates(t.GATE_SPACE - 0.001))
    assert len(violations) == 4


@pytest.mark.parametrize("gap, count", [(0.30, 1), (t.PSD_CLOSE, 1), (t.PSD_CLOSE + 0.001, 2)])
def test_expected_psd_closes_gaps_between_pmos_islands(gap, count):
    e = t.PSD_ACTIV_ENCLOSURE
    low, high = t.PMOS_ACTIV_Y
    x = 1.2 + 2 * e + gap
    islands = [(0.6, low, 1.2, high), (x, low, x + 0.6, high)]
    well = (-t.NWELL_OVERHANG, t.NWELL_Y[0], 4.8 + t.NWELL_OVERHANG, t.NWELL_Y[1])
    g = synthetic({"Activ": islands, "pSD": islands, "NWell": [well]})
    psd = rules.template_regions(g)["pSD"] & db.Region(copies.box(*well))
    merged = [copies.box(0.6 - e, low - e, x + 0.6 + e, high + e)]
    apart = [copies.box(0.6 - e, low - e, 1.2 + e, high + e), copies.box(x - e, low - e, x + 0.6 + e, high + e)]
    assert sorted(p.bbox() for p in psd.each()) == (merged if count == 1 else apart)
    assert all(p.is_box() for p in psd.each())


@pytest.mark.parametrize("name", ["ovtri_inv_1", "ovtri_tap_1"])
@pytest.mark.parametrize("case, layer", [("nwell_moved", "NWell"), ("psd_moved", "pSD")])
def test_well_or_implant_edge_moved_by_one_grid_step_fails(tmp_path, name, case, layer):
    moved = [v for v in found(copy_of(tmp_path, case, name)) if v.rule == "OVT.edge"]
    assert [v.measured.split(" over")[0] for v in moved] == [f"{layer} off the template by 0.005 um"]


# THE KIT'S CELL

def test_kit_inverter_fails_the_ring_and_np_rules():
    assert KIT_GDS.is_file(), f"kit GDS not found at {KIT_GDS}"
    kit = rules.read_gds(KIT_GDS, "sg13g2_inv_1")
    assert {"OVT.ring.n", "OVT.np"} <= rules_of(found(kit))


# INPUTS THAT CANNOT BE CHECKED

def write_layout(path, cells=("top",), layers=None):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in cells:
        cell = layout.create_cell(name)
        for layer in layers or []:
            cell.shapes(layout.layer(*t.LAYERS[layer])).insert(db.Box(0, 0, 480, 5040))
    layout.write(str(path))
    return path


def write_bytes(path, data):
    path.write_bytes(data)
    return path


@pytest.mark.parametrize("make, message", [
    (lambda p: p / "missing.gds", "no such GDS file"),
    (lambda p: write_bytes(p / "empty.gds", b""), "the GDS file is empty"),
    (lambda p: write_bytes(p / "garbled.gds", b"\x00\x06\x00\x02garbage" * 8), "unreadable GDS"),
    (lambda p: write_layout(p / "none.gds", cells=()), "holds no top cell"),
    (lambda p: write_layout(p / "two.gds", cells=("a", "b"), layers=rules.REQUIRED), "holds 2 top cells"),
    (lambda p: write_layout(p / "bare.gds", layers=["prBoundary.boundary"]), "has no Activ (1/0) shapes"),
])
def test_unreadable_inputs_fail(tmp_path, capsys, make, message):
    path = make(tmp_path)
    with pytest.raises(rules.RulesError, match=message.replace("(", r"\(").replace(")", r"\)")):
        rules.read_gds(path)
    assert rules.main(["--out", str(tmp_path / "report"), str(path)]) == 2
    assert message in capsys.readouterr().err


def test_named_cell_missing_fails(tmp_path):
    with pytest.raises(rules.RulesError, match="no cell named nocell"):
        rules.read_gds(built("ovtri_inv_1"), "nocell")


def test_cell_given_twice_fails(tmp_path, capsys):
    path = str(built("ovtri_inv_1"))
    assert rules.main(["--out", str(tmp_path), path, path]) == 2
    assert "given twice" in capsys.readouterr().err


@pytest.mark.parametrize("half_first", [True, False])
def test_files_in_different_database_units_are_refused(tmp_path, capsys, half_first):
    half = copies.rescaled(built("ovtri_inv_1"), tmp_path / "ovtri_inv_1.gds", 0.0005)
    normal = built("ovtri_oplinv_1")
    (first, first_unit), (second, second_unit) = two(((half, "0.0005"), (normal, "0.001")), not half_first)
    assert rules.main(["--out", str(tmp_path / "report"), str(first), str(second)]) == 2
    captured = capsys.readouterr()
    assert captured.err == (f"ovtri.rules: error: {second} has a database unit of {second_unit} um and {first} "
                            f"one of {first_unit} um; write every GDS in one unit\n")
    assert captured.out == "" and not (tmp_path / "report").exists()
    # alone, the copy in half units checks clean
    assert rules.main(["--out", str(tmp_path / "alone"), str(half)]) == 0


def test_violation_makes_the_command_fail(tmp_path, capsys):
    broken = copies.make("np_short", built("ovtri_inv_1"), tmp_path / "ovtri_inv_1.gds")
    assert rules.main(["--out", str(tmp_path / "report"), "--no-pairs", str(broken)]) == 1
    out = capsys.readouterr().out
    assert "OVT.np ovtri_inv_1 at (" in out and "measured 1.790 um, rule >= 1.800 um" in out
    assert "OVT.np ovtri_inv_1" in (tmp_path / "report" / "report.md").read_text()


def test_layer_numbers_are_the_kits():
    lyp = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    kit = dict(re.findall(r"<name>([^<]*)</name>\s*<source>([^<@]*)", lyp.read_text()))
    for name, (layer, datatype) in t.LAYERS.items():
        full = name if "." in name else f"{name}.drawing"
        assert kit.get(full) == f"{layer}/{datatype}", name


# A WORST OR LEAST OF TWO UNEQUAL VALUES, IN BOTH ORDERS

def synthetic(layers, width=4.8, pieces=()):
    regions = {name: db.Region() for name in t.LAYERS if not name.endswith(".text")}
    for name, boxes in layers.items():
        for shape in boxes:
            regions[name].insert(copies.box(*shape))
    g = rules.Geometry("synthetic", 0.001, copies.um(width), {k: r.merged() for k, r in regions.items()})
    g.pieces = list(pieces)
    return g


def two(values, swap):
    return list(reversed(values)) if swap else list(values)


@pytest.mark.parametrize("swap", [False, True])
def test_ring_margin_is_the_least_of_two(swap):
    o = t.RING_OVERHANG
    ring = [(-o, -0.15, 4.95, 0.15), (-o, 1.77, 4.95, 2.07), (-o, -0.15, 0.15, 2.07), (4.65, -0.15, 4.95, 2.07)]
    islands = [(0.6, low, 1.5, 1.22) for low in two((0.48, 0.40), swap)]
    islands = [(x1 + 2.4 * i, y1, x2 + 2.4 * i, y2) for i, (x1, y1, x2, y2) in enumerate(islands)]
    gates = [(x1 + 0.4, y1 - 0.18, x1 + 0.53, y2 + 0.18) for x1, y1, x2, y2 in islands]
    g = synthetic({"Activ": ring + islands, "pSD": ring, "GatPoly": gates})
    violations, margin = rules.check_ring(g, "n")
    assert violations == [] and g.um(margin) == pytest.approx(0.25)


@pytest.mark.parametrize("swap", [False, True])
def test_ring_width_is_the_least_of_two(tmp_path, swap):
    copy = copies.Copy(built("ovtri_oplnor3_1"))
    for x, width in zip((1.0, 2.5), two((0.295, 0.29), swap)):
        copy.cut("Activ", copies.box(x, t.PTAP_HOLE[1], x + 0.5, t.PTAP_OUTER[1] - width))
    copy.write(tmp_path / "narrow.gds")
    violations, least = rules.check_ring_width(rules.read_gds(tmp_path / "narrow.gds"))
    assert sorted(v.measured for v in violations) == ["0.290 um", "0.295 um"]
    assert least == 290


@pytest.mark.parametrize("swap", [False, True])
def test_gate_straight_length_is_the_least_of_two(tmp_path, swap):
    copy = copies.Copy(built("ovtri_oplnor3_1"))
    chans = (copy.region("GatPoly") & db.Region(copy.islands("n")[0])).merged()
    gates = sorted((p.bbox() for p in chans.each()), key=lambda b: b.left)
    for gate, straight in zip((gates[0], gates[-1]), two((0.17, 0.165), swap)):
        y = gate.top / 1000 + straight
        copy.add("GatPoly", copies.box(gate.right / 1000, y, gate.right / 1000 + 0.05, y + 0.05))
    copy.write(tmp_path / "jogs.gds")
    violations, least = rules.check_gate(rules.read_gds(tmp_path / "jogs.gds"))
    assert sorted(v.measured for v in violations) == ["straight for 0.165 um past the Activ",
                                                      "straight for 0.170 um past the Activ"]
    assert least == 165


@pytest.mark.parametrize("swap", [False, True])
def test_edge_clearance_is_the_least_of_two(tmp_path, swap):
    copy = copies.Copy(built("ovtri_oplinv_1"))
    left, right = two((0.445, 0.44), swap)
    copies.edge_sd(copy, "n", left, "left")
    copies.edge_sd(copy, "n", right, "right")
    copy.write(tmp_path / "edges.gds")
    _, _, edge = rules.check_dd(rules.read_gds(tmp_path / "edges.gds"))
    assert edge == 440


@pytest.mark.parametrize("swap", [False, True])
def test_drain_spacing_is_the_least_of_two(swap):
    box = copies.box
    y = rules.Piece(db.Polygon(box(1, 0, 2, 1)), "n", "a", "Y")
    near = rules.Piece(db.Polygon(box(2.3, 0, 3, 1)), "n", "b", "Z")
    far = rules.Piece(db.Polygon(box(-1, 0, 0.5, 1)), "n", "c", "W")
    g = synthetic({}, pieces=[y] + two((near, far), swap))
    g.single = False
    violations, least, _ = rules.check_dd(g)
    assert least == 300
    assert sorted(v.measured.split(" between")[0] for v in violations) == ["0.300 um", "0.500 um"]


@pytest.mark.parametrize("swap", [False, True])
def test_edge_offset_is_the_greatest_of_two(tmp_path, swap):
    copy = copies.Copy(built("ovtri_oplnor3_1"))
    for x, shift in zip((0.0, 2.4), two((0.005, 0.01), swap)):
        copy.add("NWell", copies.box(x, t.NWELL_Y[0] - shift, x + 1.0, t.NWELL_Y[0]))
    copy.write(tmp_path / "wells.gds")
    violations, worst = rules.check_edge(rules.read_gds(tmp_path / "wells.gds"))
    assert len(violations) == 2 and worst == 10


def test_offsets_place_the_upper_cell_at_every_overlapping_site():
    inv, tap = rules.read_gds(built("ovtri_inv_1")), rules.read_gds(built("ovtri_tap_1"))
    names = [name for name, _ in rules.pairs([inv, tap], offsets=True) if name.startswith("ovtri_inv_1 N / ovtri_tap_1 FS")]
    # the one-site tap over each of the inverter's four sites, on both rails
    assert sorted(names) == sorted(f"ovtri_inv_1 N / ovtri_tap_1 FS {k:+d} sites (shared {rail})"
                                   for k in range(4) for rail in ("VDD", "VSS"))
    assert len(rules.pairs([inv, tap])) == 8 * 4
