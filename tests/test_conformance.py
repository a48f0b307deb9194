import klayout.db as db
import pytest

from ovtri import generator, layout
from ovtri import template as t
from ovtri.cells import library

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "boundary": (189, 4)}
RAILS = {"VSS": t.VSS_Y, "VDD": t.VDD_Y}
TAPS = {"ptap1": (t.PTAP_OUTER, t.PTAP_HOLE), "ntap1": (t.NTAP_OUTER, t.NTAP_HOLE)}
DEVICES = {
    "nmos": (t.PTAP_HOLE, t.NMOS_ACTIV_Y, t.NMOS_FINGER_MAX),
    "pmos": (t.NTAP_HOLE, t.PMOS_ACTIV_Y, t.PMOS_FINGER_MAX),
}
CONTACT_TOLERANCE = 0.001
DBU = 0.001
CELLS = library()
SITES = {cell.name: generator.draw(cell).sites for cell in CELLS}
GATES = {cell.name: generator.draw(cell).gates for cell in CELLS}


# reading GDS

def read_gds(path):
    gds = db.Layout()
    gds.read(str(path))
    tops = gds.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path}: {len(tops)} top cells, expected one")
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = gds.find_layer(layer, datatype)
        shapes = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        regions[name] = shapes.merged()
    return gds.dbu, regions


def units(value, dbu):
    return round(value / dbu)


def box(x1, y1, x2, y2, dbu):
    return db.DBox(x1, y1, x2, y2).to_itype(dbu)


def covers(shapes, area):
    return (db.Region(area) - shapes).is_empty()


# check helpers

def boundary_problems(boundary, dbu, sites):
    pieces = list(boundary.merged().each())
    if len(pieces) != 1 or not pieces[0].is_box():
        return [f"boundary is not a single box ({len(pieces)} pieces)"]
    edge = pieces[0].bbox()
    site = units(t.SITE_WIDTH, dbu)
    problems = []
    if (edge.left, edge.bottom) != (0, 0):
        problems.append(f"boundary starts at ({edge.left * dbu:.3f}, {edge.bottom * dbu:.3f}), not 0,0")
    if edge.height() != units(t.ROW_HEIGHT, dbu):
        problems.append(f"boundary height {edge.height() * dbu:.3f} um is not the row height")
    if edge.width() % site:
        problems.append(f"boundary width {edge.width() * dbu:.3f} um is not a whole number of sites")
    elif edge.width() // site != sites:
        problems.append(f"boundary is {edge.width() // site} sites wide, description says {sites}")
    return problems


def rail_box(y, sites, dbu):
    half = t.RAIL_WIDTH / 2
    return box(0, y - half, sites * t.SITE_WIDTH, y + half, dbu)


def rail_problems(metal1, dbu, sites):
    return [f"{name} rail does not cover 0 to {sites * t.SITE_WIDTH:.3f} um at y = {y}"
            for name, y in RAILS.items() if not covers(metal1, rail_box(y, sites, dbu))]


def rail_contact_problems(cont, dbu, sites):
    pitch, offset = units(t.CONTACT_PITCH, dbu), units(t.CONTACT_OFFSET, dbu)
    site, slack = units(t.SITE_WIDTH, dbu), units(CONTACT_TOLERANCE, dbu)
    problems = []
    for name, y in RAILS.items():
        rail = rail_box(y, sites, dbu)
        counts = [0] * sites
        for piece in cont.merged().each():
            square = piece.bbox()
            x, centre_y = (square.left + square.right) / 2, (square.bottom + square.top) / 2
            if not rail.left <= x <= rail.right or not rail.bottom <= centre_y <= rail.top:
                continue
            grid = offset + round((x - offset) / pitch) * pitch
            if abs(x - grid) > slack or abs(centre_y - units(y, dbu)) > slack:
                problems.append(f"{name} contact at ({x * dbu:.3f}, {centre_y * dbu:.3f}) is off the grid")
            if int(x // site) < sites:
                counts[int(x // site)] += 1
        problems += [f"{name} rail has {count} contacts in site {n}"
                     for n, count in enumerate(counts) if count != 1]
    return problems


def hole_box(hole, sites, dbu):
    inner = t.RING_WIDTH - t.RING_OVERHANG
    return box(inner, hole[0], sites * t.SITE_WIDTH - inner, hole[1], dbu)


def fingers(activ, dbu, sites, kind):
    area = hole_box(DEVICES[kind][0], sites, dbu)
    return [piece.bbox() for piece in activ.merged().each() if piece.bbox().inside(area)]


def finger_problems(activ, dbu, sites, kind):
    _, (bottom, top), limit = DEVICES[kind]
    problems = []
    for piece in fingers(activ, dbu, sites, kind):
        where = f"{kind} finger {piece.bottom * dbu:.3f} to {piece.top * dbu:.3f} um"
        if piece.bottom < units(bottom, dbu) or piece.top > units(top, dbu):
            problems.append(f"{where} leaves {bottom} to {top} um")
        if piece.height() > units(limit, dbu):
            problems.append(f"{where} is taller than {limit} um")
    return problems


def gate_stripes(activ, poly, dbu, sites, kind):
    clearance = units(t.PAD_ACTIV_CLEARANCE, dbu)
    return [(piece, stripe) for piece in fingers(activ, dbu, sites, kind)
            for stripe in (poly & db.Region(piece.enlarged(clearance, clearance))).merged().each()]


def gate_pad_problems(activ, poly, dbu, sites, kind):
    length = units(t.GATE_LENGTH, dbu)
    stripes = gate_stripes(activ, poly, dbu, sites, kind)
    problems = [f"{kind} finger {piece.left * dbu:.3f} to {piece.right * dbu:.3f} um has no gate"
                for piece in fingers(activ, dbu, sites, kind)
                if not any(owner == piece for owner, _ in stripes)]
    for piece, stripe in stripes:
        edge = stripe.bbox()
        where = f"{kind} poly {edge.left * dbu:.3f} to {edge.right * dbu:.3f} um"
        if not stripe.is_box() or edge.width() != length:
            problems.append(f"{where} is not a straight {t.GATE_LENGTH} um stripe "
                            f"within {t.PAD_ACTIV_CLEARANCE} um of the finger")
        elif not (edge.bottom <= piece.bottom and edge.top >= piece.top
                  and piece.left <= edge.left and edge.right <= piece.right):
            problems.append(f"{where} does not cross the finger")
    return problems


def ring_boxes(outer, hole, sites, solid):
    overhang, thickness = t.RING_OVERHANG, t.RING_WIDTH
    right = sites * t.SITE_WIDTH + overhang
    if solid:
        return [(-overhang, outer[0], right, outer[1])]
    return [(-overhang, outer[0], right, hole[0]), (-overhang, hole[1], right, outer[1]),
            (-overhang, outer[0], -overhang + thickness, outer[1]),
            (right - thickness, outer[0], right, outer[1])]


def ring_problems(activ, dbu, sites, solid):
    return [f"{name} Activ does not cover {', '.join(f'{v:.3f}' for v in side)} um"
            for name, (outer, hole) in TAPS.items()
            for side in ring_boxes(outer, hole, sites, solid)
            if not covers(activ, box(*side, dbu))]


# library cells

@pytest.fixture(scope="session")
def build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    assert layout.main(["--build", str(folder)]) == 0
    yield folder


def read_cell(build, cell):
    return read_gds(build / "gds" / f"{cell.name}.gds")


by_cell = pytest.mark.parametrize("cell", CELLS, ids=[cell.name for cell in CELLS])


@by_cell
def test_boundary(build, cell):
    dbu, layers = read_cell(build, cell)
    assert boundary_problems(layers["boundary"], dbu, SITES[cell.name]) == []


@by_cell
def test_rails(build, cell):
    dbu, layers = read_cell(build, cell)
    assert rail_problems(layers["metal1"], dbu, SITES[cell.name]) == []


@by_cell
def test_rail_contacts(build, cell):
    dbu, layers = read_cell(build, cell)
    assert rail_contact_problems(layers["cont"], dbu, SITES[cell.name]) == []


@by_cell
def test_fingers(build, cell):
    dbu, layers = read_cell(build, cell)
    for kind in DEVICES:
        assert finger_problems(layers["activ"], dbu, SITES[cell.name], kind) == []
        if getattr(cell, kind) is not None:
            assert fingers(layers["activ"], dbu, SITES[cell.name], kind), f"no {kind} finger"


@by_cell
def test_gate_pads(build, cell):
    dbu, layers = read_cell(build, cell)
    for kind in DEVICES:
        gates = GATES[cell.name][kind[0]]
        stripes = gate_stripes(layers["activ"], layers["gatpoly"], dbu, SITES[cell.name], kind)
        assert len(stripes) == gates, f"{len(stripes)} {kind} gates found, {gates} drawn"
        assert gate_pad_problems(layers["activ"], layers["gatpoly"], dbu, SITES[cell.name], kind) == []


@by_cell
def test_ring(build, cell):
    dbu, layers = read_cell(build, cell)
    assert ring_problems(layers["activ"], dbu, SITES[cell.name], SITES[cell.name] == 1) == []


# hand-made geometry

def region(*boxes):
    shapes = db.Region()
    for corners in boxes:
        shapes.insert(box(*corners, DBU))
    return shapes


def boundary(width):
    return region((0, 0, width, t.ROW_HEIGHT))


def rails(width):
    half = t.RAIL_WIDTH / 2
    return region(*((0, y - half, width, y + half) for y in RAILS.values()))


def contacts(sites, shift=0.0, moved=0):
    half = t.CONT / 2
    centres = [(t.CONTACT_OFFSET + n * t.CONTACT_PITCH + (shift if n == moved else 0), y)
               for n in range(sites) for y in RAILS.values()]
    return region(*((x - half, y - half, x + half, y + half) for x, y in centres))


def finger(bottom, top, left=0.6, right=1.2):
    return region((left, bottom, right, top))


def test_missing_gds_raises(tmp_path):
    with pytest.raises(RuntimeError):
        read_gds(tmp_path / "absent.gds")


def test_empty_gds_raises(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(RuntimeError):
        read_gds(path)


def test_gds_without_cells_raises(tmp_path):
    path = tmp_path / "blank.gds"
    db.Layout().write(str(path))
    with pytest.raises(RuntimeError):
        read_gds(path)


def test_boundary_whole_sites_passes():
    assert boundary_problems(boundary(4 * t.SITE_WIDTH), DBU, 4) == []


def test_boundary_off_sites_fails():
    assert boundary_problems(boundary(4 * t.SITE_WIDTH + 0.01), DBU, 4)


def test_boundary_other_site_count_fails():
    assert boundary_problems(boundary(3 * t.SITE_WIDTH), DBU, 4)


def test_rails_full_width_passes():
    assert rail_problems(rails(4 * t.SITE_WIDTH), DBU, 4) == []


def test_rail_short_fails():
    assert rail_problems(rails(4 * t.SITE_WIDTH - 0.01), DBU, 4)


def test_rail_contacts_on_grid_pass():
    assert rail_contact_problems(contacts(4), DBU, 4) == []


def test_rail_contact_one_nm_off_passes():
    assert rail_contact_problems(contacts(4, CONTACT_TOLERANCE, 2), DBU, 4) == []


@pytest.mark.parametrize("moved", [0, 3])
def test_rail_contact_off_grid_fails(moved):
    assert rail_contact_problems(contacts(4, 0.01, moved), DBU, 4)


def test_rail_contact_missing_fails():
    assert rail_contact_problems(contacts(4), DBU, 5)


@pytest.mark.parametrize("kind", DEVICES)
def test_finger_at_limit_passes(kind):
    _, (bottom, top), _ = DEVICES[kind]
    assert finger_problems(finger(bottom, top), DBU, 4, kind) == []


@pytest.mark.parametrize("kind", DEVICES)
def test_finger_taller_than_limit_fails(kind):
    _, (bottom, top), _ = DEVICES[kind]
    assert finger_problems(finger(bottom, top + 0.01), DBU, 4, kind)
    assert finger_problems(finger(bottom - 0.01, top), DBU, 4, kind)


@pytest.mark.parametrize("kind", DEVICES)
@pytest.mark.parametrize("first, second", [(0, 0.01), (0.01, 0)])
def test_worst_of_two_fingers_fails(kind, first, second):
    _, (bottom, top), _ = DEVICES[kind]
    pair = finger(bottom, top + first, 0.4, 0.8) + finger(bottom, top + second, 1.0, 1.4)
    assert finger_problems(pair, DBU, 4, kind)


def gate(kind, x, gap):
    _, (bottom, top), _ = DEVICES[kind]
    half, pad = t.GATE_LENGTH / 2, t.PAD_WIDTH / 2
    if kind == "nmos":
        return region((x - half, bottom - t.GATE_EXTENSION, x + half, top + gap),
                      (x - pad, top + gap, x + pad, top + gap + t.PAD_WIDTH))
    return region((x - pad, bottom - gap - t.PAD_WIDTH, x + pad, bottom - gap),
                  (x - half, bottom - gap, x + half, top + t.GATE_EXTENSION))


def island(kind):
    _, (bottom, top), _ = DEVICES[kind]
    return finger(bottom, top, 0.4, 2.0)


@pytest.mark.parametrize("kind", DEVICES)
def test_pad_at_clearance_passes(kind):
    poly = gate(kind, 0.8, t.PAD_ACTIV_CLEARANCE)
    assert len(gate_stripes(island(kind), poly, DBU, 5, kind)) == 1
    assert gate_pad_problems(island(kind), poly, DBU, 5, kind) == []


@pytest.mark.parametrize("kind", DEVICES)
def test_pad_inside_clearance_fails(kind):
    poly = gate(kind, 0.8, t.PAD_ACTIV_CLEARANCE - 0.01)
    assert gate_pad_problems(island(kind), poly, DBU, 5, kind)


@pytest.mark.parametrize("kind", DEVICES)
@pytest.mark.parametrize("first, second", [(0.18, 0.17), (0.17, 0.18)])
def test_worst_of_two_pads_fails(kind, first, second):
    poly = gate(kind, 0.8, first) + gate(kind, 1.6, second)
    problems = gate_pad_problems(island(kind), poly, DBU, 5, kind)
    closer = 0.8 if first < second else 1.6
    assert len(problems) == 1 and f"{closer - t.PAD_WIDTH / 2:.3f} to" in problems[0]


@pytest.mark.parametrize("kind", DEVICES)
def test_straight_stripe_passes(kind):
    _, (bottom, top), _ = DEVICES[kind]
    half = t.GATE_LENGTH / 2
    poly = region((0.8 - half, bottom - 0.5, 0.8 + half, top + 0.5))
    assert len(gate_stripes(island(kind), poly, DBU, 5, kind)) == 1
    assert gate_pad_problems(island(kind), poly, DBU, 5, kind) == []


@pytest.mark.parametrize("kind", DEVICES)
def test_wider_stripe_fails(kind):
    _, (bottom, top), _ = DEVICES[kind]
    half = t.GATE_LENGTH / 2 + 0.005
    poly = region((0.8 - half, bottom - 0.5, 0.8 + half, top + 0.5))
    assert gate_pad_problems(island(kind), poly, DBU, 5, kind)


@pytest.mark.parametrize("kind", DEVICES)
@pytest.mark.parametrize("overlap", [0.1, 0.4])
def test_pad_on_finger_fails(kind, overlap):
    poly = gate(kind, 0.8, -overlap)
    assert gate_pad_problems(island(kind), poly, DBU, 5, kind)


@pytest.mark.parametrize("kind", DEVICES)
def test_stripe_widening_near_finger_fails(kind):
    _, (bottom, top), _ = DEVICES[kind]
    clearance = t.PAD_ACTIV_CLEARANCE
    span = (top + 0.1, top + clearance) if kind == "nmos" else (bottom - clearance, bottom - 0.1)
    poly = gate(kind, 0.8, clearance) + region((0.7, span[0], 0.9, span[1]))
    assert gate_pad_problems(island(kind), poly, DBU, 5, kind)


@pytest.mark.parametrize("kind", DEVICES)
@pytest.mark.parametrize("gap, fails", [(0.18, False), (0.17, True)])
def test_pad_beside_finger(kind, gap, fails):
    _, (bottom, top), _ = DEVICES[kind]
    middle = (bottom + top) / 2
    pad = region((2.0 + gap, middle - 0.15, 2.0 + gap + t.PAD_WIDTH, middle + 0.15))
    poly = gate(kind, 0.8, t.PAD_ACTIV_CLEARANCE) + pad
    assert bool(gate_pad_problems(island(kind), poly, DBU, 5, kind)) == fails


@pytest.mark.parametrize("kind", DEVICES)
def test_stub_ending_on_finger_fails(kind):
    _, (bottom, top), _ = DEVICES[kind]
    half = t.GATE_LENGTH / 2
    poly = region((0.8 - half, bottom - 0.5, 0.8 + half, (bottom + top) / 2))
    assert gate_pad_problems(island(kind), poly, DBU, 5, kind)


@pytest.mark.parametrize("kind", DEVICES)
def test_finger_without_gate_fails(kind):
    assert gate_pad_problems(island(kind), db.Region(), DBU, 5, kind)


@pytest.mark.parametrize("sites, solid", [(4, False), (1, True)])
def test_exact_ring_passes(sites, solid):
    rings = region(*(side for outer, hole in TAPS.values()
                     for side in ring_boxes(outer, hole, sites, solid)))
    assert ring_problems(rings, DBU, sites, solid) == []


def test_ring_with_gap_fails():
    sides = [side for outer, hole in TAPS.values() for side in ring_boxes(outer, hole, 4, False)]
    x1, y1, x2, y2 = sides[0]
    sides[0] = (x1, y1, x2, y2 - 0.01)
    assert ring_problems(region(*sides), DBU, 4, False)


def test_device_ring_is_not_a_solid_bar():
    rings = region(*(side for outer, hole in TAPS.values()
                     for side in ring_boxes(outer, hole, 4, False)))
    assert ring_problems(rings, DBU, 4, True)
