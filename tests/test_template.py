import pytest

from ovtri import template as t


def test_finger_limits_follow_from_the_hole_heights():
    assert t.nmos_finger_limit() == t.NMOS_FINGER_MAX == 0.74
    assert t.pmos_finger_limit() == t.PMOS_FINGER_MAX == 1.16


def test_full_fingers_sit_in_their_windows():
    assert t.snap(t.NMOS_ACTIV_Y[1] - t.NMOS_ACTIV_Y[0]) == t.NMOS_FINGER_MAX
    assert t.snap(t.PMOS_ACTIV_Y[1] - t.PMOS_ACTIV_Y[0]) == t.PMOS_FINGER_MAX


def test_nmos_to_pmos_activ_with_full_fingers():
    assert t.snap(t.PMOS_ACTIV_Y[0] - t.NMOS_ACTIV_Y[1]) == 2.18


@pytest.mark.parametrize("outer, hole", [(t.PTAP_OUTER, t.PTAP_HOLE), (t.NTAP_OUTER, t.NTAP_HOLE)])
def test_rings_are_their_width(outer, hole):
    assert t.snap(hole[0] - outer[0]) == t.RING_WIDTH
    assert t.snap(outer[1] - hole[1]) == t.RING_WIDTH


def test_rail_sides_are_centred_on_the_rails():
    assert t.snap((t.PTAP_OUTER[0] + t.PTAP_HOLE[0]) / 2) == t.VSS_Y
    assert t.snap((t.NTAP_OUTER[1] + t.NTAP_HOLE[1]) / 2) == t.VDD_Y


def test_row_is_twelve_tracks():
    assert t.snap(12 * t.TRACK_Y) == t.ROW_HEIGHT


def test_ring_contacts_sit_on_the_site_grid():
    assert t.ring_contact_xs(t.cell_width(4)) == [0.24, 0.72, 1.2, 1.68]
    assert t.ring_contact_xs(t.cell_width(1)) == [0.24]


def test_nwell_keeps_the_ntap1_enclosure():
    assert t.snap(t.NTAP_OUTER[0] - t.NWELL_Y[0]) == 0.24
    assert t.snap(t.NWELL_Y[1] - t.NTAP_OUTER[1]) == 0.24
    assert t.snap(t.NWELL_OVERHANG - t.RING_OVERHANG) == 0.24
