from dataclasses import dataclass, field

from ovtri import template as t


class DescriptionError(ValueError):
    pass


@dataclass(frozen=True)
class Diff:
    net: str
    x: float = None      # contact column centre, None for an uncontacted node
    rows: str = "all"    # all, top, bottom
    rail: bool = False   # tie the column to the island's rail


@dataclass(frozen=True)
class Gate:
    net: str
    x: float             # centre of the channel
    pad: int             # grid index of the pad contact


@dataclass(frozen=True)
class Island:
    width: float
    items: tuple


@dataclass(frozen=True)
class Wire:
    net: str
    box: tuple           # x1 y1 x2 y2


@dataclass
class Cell:
    name: str
    sites: int
    function: str
    inputs: tuple
    output: str
    nmos: Island = None
    pmos: Island = None
    wires: tuple = ()
    pins: dict = field(default_factory=dict)   # pin net to label point
    nearest_kit: str = ""


# WIRE HELPERS

def wall(net, index):
    """Input wall from the NMOS pad to the PMOS pad on grid column index."""
    x = t.grid_x(index)
    return Wire(net, (x - t.PIN_WIDTH / 2, t.NMOS_PAD_Y[0] + 0.02,
                      x + t.PIN_WIDTH / 2, t.PMOS_PAD_Y[1] - 0.02))


def column(net, index, y1, y2):
    x = t.grid_x(index)
    return Wire(net, (x - t.PIN_WIDTH / 2, y1, x + t.PIN_WIDTH / 2, y2))


def channel_point(index):
    return (t.grid_x(index), t.channel_y())


# TRACK HEIGHTS OF A FULL NMOS FINGER
NMOS_BOTTOM_TRACK = (0.50, 0.76)
NMOS_TOP_TRACK = (0.94, 1.20)
NMOS_PAD_ROW = (1.42, 1.68)
PMOS_PAD_ROW = (2.94, 3.20)
PMOS_TOP = 4.50


def inv_1():
    nmos = Island(0.74, (Diff("VSS", 0.69, rail=True), Gate("A", 0.945, 1), Diff("Y", 1.20)))
    pmos = Island(1.12, (Diff("VDD", 0.69, rail=True), Gate("A", 0.945, 1), Diff("Y", 1.20)))
    wires = (wall("A", 1), column("Y", 2, NMOS_BOTTOM_TRACK[0], PMOS_TOP))
    return Cell("ovtri_inv_1", 4, "!A", ("A",), "Y", nmos, pmos, wires,
                {"A": channel_point(1), "Y": channel_point(2)}, "sg13g2_inv_1")


def oplinv_1():
    nmos = Island(0.74, (Diff("Y", 0.60), Gate("A", 0.855, 1), Diff("n1"),
                         Gate("CLK", 1.31, 3), Diff("VSS", 1.565, rail=True)))
    pmos = Island(1.12, (Diff("VDD", 0.69, rail=True), Gate("A", 0.945, 1), Diff("Y", 1.20),
                         Gate("CLK", 1.455, 3), Diff("VDD", 1.71, rail=True)))
    wires = (
        wall("A", 1), wall("CLK", 3),
        Wire("Y", (0.52, NMOS_TOP_TRACK[0], 1.305, NMOS_TOP_TRACK[1])),
        column("Y", 2, NMOS_TOP_TRACK[0], PMOS_TOP),
    )
    return Cell("ovtri_oplinv_1", 5, "!(CLK & A)", ("A", "CLK"), "Y", nmos, pmos, wires,
                {"A": channel_point(1), "CLK": channel_point(3), "Y": channel_point(2)},
                "sg13g2_inv_1")


def oplnor3_1():
    nmos = Island(0.74, (
        Diff("Y", 0.885), Gate("A", 1.14, 2), Diff("n1", 1.395, "bottom"),
        Gate("B", 1.65, 3), Diff("Y", 1.905, "top"), Gate("C", 2.16, 4),
        Diff("n1", 2.415, "bottom"), Gate("CLK", 2.75, 6), Diff("VSS", 3.005, rail=True)))
    pmos = Island(1.12, (
        Diff("VDD", 0.945, rail=True), Gate("A", 1.20, 2), Diff("p1"), Gate("B", 1.68, 3),
        Diff("p2"), Gate("C", 2.16, 4), Diff("Y", 2.64), Gate("CLK", 2.895, 6),
        Diff("VDD", 3.15, rail=True)))
    wires = (
        wall("A", 2), wall("B", 3), wall("C", 4), wall("CLK", 6),
        Wire("Y", (0.805, NMOS_TOP_TRACK[0], 2.745, NMOS_TOP_TRACK[1])),
        Wire("n1", (1.315, NMOS_BOTTOM_TRACK[0], 2.495, NMOS_BOTTOM_TRACK[1])),
        column("Y", 5, NMOS_TOP_TRACK[0], PMOS_TOP),
    )
    return Cell("ovtri_oplnor3_1", 8, "!(CLK & (A | B | C))", ("A", "B", "C", "CLK"), "Y",
                nmos, pmos, wires,
                {"A": channel_point(2), "B": channel_point(3), "C": channel_point(4),
                 "CLK": channel_point(6), "Y": channel_point(5)}, "sg13g2_nor3_1")


def tiehi_1():
    nmos = Island(0.42, (Diff("VSS", 0.69, rail=True), Gate("n1", 0.945, 1), Diff("n1", 1.20)))
    pmos = Island(1.12, (Diff("VDD", 0.69, rail=True), Gate("n1", 0.945, 1), Diff("Y", 1.20)))
    wires = (
        wall("n1", 1),
        column("n1", 2, 0.80, NMOS_PAD_ROW[1]),
        Wire("n1", (0.615, NMOS_PAD_ROW[0], 1.305, NMOS_PAD_ROW[1])),
        column("Y", 2, 3.42, PMOS_TOP),
    )
    return Cell("ovtri_tiehi_1", 4, "1", (), "Y", nmos, pmos, wires,
                {"Y": (t.grid_x(2), 4.0)}, "sg13g2_tiehi")


def tielo_1():
    nmos = Island(0.74, (Diff("VSS", 0.69, rail=True), Gate("n1", 0.945, 1), Diff("Y", 1.20)))
    pmos = Island(0.42, (Diff("VDD", 0.69, rail=True), Gate("n1", 0.945, 1), Diff("n1", 1.20)))
    wires = (
        wall("n1", 1),
        column("n1", 2, PMOS_PAD_ROW[0], 3.87),
        Wire("n1", (0.615, PMOS_PAD_ROW[0], 1.305, PMOS_PAD_ROW[1])),
        column("Y", 2, NMOS_BOTTOM_TRACK[0], 2.70),
    )
    return Cell("ovtri_tielo_1", 4, "0", (), "Y", nmos, pmos, wires,
                {"Y": channel_point(2)}, "sg13g2_tielo")


def tap_1():
    return Cell("ovtri_tap_1", 1, "", (), "", nearest_kit="sg13g2_fill_1")


# every cell of the plan, drawn or not
PLAN = (
    "ovtri_oplinv_1", "ovtri_oplnor3_1", "ovtri_inv_1", "ovtri_tap_1", "ovtri_tiehi_1", "ovtri_tielo_1",
    "ovtri_oplnand2_1", "ovtri_oplaoi22_1", "ovtri_buf_2", "ovtri_clkdly_1", "ovtri_clkand_2",
    "ovtri_fill_1", "ovtri_fill_2",
    "ovtri_oplinv_2", "ovtri_oplinv_4", "ovtri_oplnor3_2", "ovtri_oplnor3_4", "ovtri_oplnand2_2",
    "ovtri_oplaoi22_2",
)


def library():
    return [inv_1(), oplinv_1(), oplnor3_1(), tiehi_1(), tielo_1(), tap_1()]


def by_name(name):
    for cell in library():
        if cell.name == name:
            return cell
    raise DescriptionError(f"no cell description named {name}")
