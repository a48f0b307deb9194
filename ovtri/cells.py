from dataclasses import dataclass

from ovtri.generator import DescriptionError, Island, island

__all__ = ["Cell", "DescriptionError", "Island", "PLAN", "by_name", "described", "kit", "library"]


@dataclass
class Cell:
    name: str
    function: str
    inputs: tuple
    output: str
    nmos: Island = None
    pmos: Island = None
    nearest_kit: str = ""
    sites: int = None    # only for a cell with no devices
    clock: str = ""      # the clock pin of an OPL cell: CLK low holds Y high
    phase: bool = False  # a cell of the clock phases (ovtri_clkdly_1, ovtri_clkand_2)

    @property
    def dont_use(self):
        """Generic synthesis never maps onto it: OPL and phase cells, and cells with no output."""
        return bool(self.clock) or self.phase or not self.output

    @property
    def footprint(self):
        """The function part of the name, ovtri_<function>_<drive>, as the kit's cell_footprint."""
        parts = self.name.split("_")
        if len(parts) != 3 or not parts[1]:
            raise DescriptionError(f"cell name {self.name} is not <library>_<function>_<drive>")
        return parts[1]


# STATIC CELLS

def inv_1():
    return Cell("ovtri_inv_1", "!A", ("A",), "Y",
                island("VSS A Y", A=0.74),
                island("VDD A Y", A=1.12),
                "sg13g2_inv_1")


def tiehi_1():
    return Cell("ovtri_tiehi_1", "1", (), "Y",
                island("VSS n1 n1", n1=0.42),
                island("VDD n1 Y", n1=1.12),
                "sg13g2_tiehi")


def tielo_1():
    return Cell("ovtri_tielo_1", "0", (), "Y",
                island("VSS n1 Y", n1=0.74),
                island("VDD n1 n1", n1=0.42),
                "sg13g2_tielo")


def tap_1():
    return Cell("ovtri_tap_1", "", (), "", nearest_kit="sg13g2_fill_1", sites=1)


# OPL CELLS (foot of two fingers, precharge of one; the orders that the order study keeps)

def oplinv_1():
    return Cell("ovtri_oplinv_1", "!(CLK & A)", ("A", "CLK"), "Y",
                island("VSS CLK n1 A Y", A=0.74, CLK=1.48),
                island("VDD A Y CLK VDD", A=1.12, CLK=1.12),
                "sg13g2_inv_1", clock="CLK")


def oplnor3_1():
    return Cell("ovtri_oplnor3_1", "!(CLK & (A | B | C))", ("A", "B", "C", "CLK"), "Y",
                island("VSS CLK n1 A Y B n1 C Y", A=0.74, B=0.74, C=0.74, CLK=1.48),
                island("VDD A p1 B p2 C Y CLK VDD", A=1.12, B=1.12, C=1.12, CLK=1.12),
                "sg13g2_nor3_1", clock="CLK")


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


# KIT CELLS (characterised by make kit-check only, never drawn)

def kit_inv_1():
    return Cell("sg13g2_inv_1", "!A", ("A",), "Y")


def kit_nor3_1():
    return Cell("sg13g2_nor3_1", "!(A | B | C)", ("A", "B", "C"), "Y")


def kit():
    return [kit_inv_1(), kit_nor3_1()]


def described(name):
    """A cell of the library or of the kit list, for ovtri.char."""
    for cell in library() + kit():
        if cell.name == name:
            return cell
    raise DescriptionError(f"no cell description named {name}")
