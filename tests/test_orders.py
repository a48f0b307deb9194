from collections import Counter
from dataclasses import replace

import pytest

from ovtri import bench, liberty
from ovtri import cells as c
from ovtri import generator
from ovtri import orders
from ovtri.bench import BenchError
from ovtri.orders import OrderError, Outcome

PS = 1e-12


def device_set(order):
    return Counter((gate, frozenset((left, right))) for gate, left, right in
                   orders.island_devices(generator.Island(order, {})))


# ORDERS

def test_inverter_orders_are_every_chain_of_its_devices():
    cell = c.by_name("ovtri_oplinv_1")
    assert orders.island_orders(cell.nmos) == ["VSS CLK n1 A Y", "Y A n1 CLK VSS"]
    assert orders.island_orders(cell.pmos) == ["VDD A Y CLK VDD", "VDD CLK Y A VDD", "Y A VDD CLK Y",
                                               "Y CLK VDD A Y"]


@pytest.mark.parametrize("name, counts", [("ovtri_oplinv_1", (2, 4)), ("ovtri_oplnor3_1", (12, 8))])
def test_every_order_keeps_the_devices_of_the_description(name, counts):
    cell = c.by_name(name)
    for island_, count in zip((cell.nmos, cell.pmos), counts):
        found = orders.island_orders(island_)
        assert len(found) == len(set(found)) == count
        assert all(device_set(order) == device_set(island_.order) for order in found)


def test_one_device_has_its_two_orientations_and_a_loop_its_rotations():
    assert orders.island_orders(generator.Island("Y A n1", {"A": 1})) == ["Y A n1", "n1 A Y"]
    # two parallel devices close a loop, so either net can sit in the middle
    assert orders.island_orders(generator.Island("Y A n1 B Y", {"A": 1, "B": 1})) == [
        "Y A n1 B Y", "Y B n1 A Y", "n1 A Y B n1", "n1 B Y A n1"]


def test_variants_count_each_order_once_and_draw_both_sides():
    found = orders.variants(c.by_name("ovtri_oplinv_1"))
    assert [v.label for v in found] == ["1a", "1b", "2a", "2b", "3a", "3b", "4a", "4b"]
    (current,) = [v for v in found if v.current]
    assert (current.label, current.nmos, current.pmos) == ("1a", "VSS CLK n1 A Y", "VDD A Y CLK VDD")
    for a, b in zip(found[::2], found[1::2]):
        assert (b.nmos, b.pmos) == (orders.mirrored(a.nmos), orders.mirrored(a.pmos))
    assert len(orders.variants(c.by_name("ovtri_oplnor3_1"))) == 2 * 12 * 8 // 2


def test_variants_keep_the_device_list_of_the_cell():
    cell = c.by_name("ovtri_oplnor3_1")
    found = orders.variants(cell)
    assert len(found) == 96
    for variant in found:
        assert variant.cell.name == cell.name and variant.cell.inputs == cell.inputs
        assert generator.devices(variant.cell) == generator.devices(cell)


def test_cell_without_devices_has_no_orders():
    with pytest.raises(OrderError, match="ovtri_tap_1 has no devices to order"):
        orders.variants(c.by_name("ovtri_tap_1"))


# PICK

TT, SS = orders.CORNERS


def outcome(label, settled_ps, held=0.75, current=False, failure="", sites=9, clk_ff=4.0, ss_ps=None,
            ss_held=None):
    """A made-up NOR3 order; at ss it settles 1.3 times later than at tt unless given."""
    nets = (("Y", 1.0, 0.9), ("n1", 0.5, 0.5))
    ss_ps = settled_ps * 1.3 if ss_ps is None else ss_ps
    timings = (orders.Timing(TT, settled_ps * PS, settled_ps * PS * 0.8, held),
               orders.Timing(SS, ss_ps * PS, ss_ps * PS * 0.8, held if ss_held is None else ss_held))
    return Outcome("ovtri_oplnor3_1", label, "Y A n1 CLK VSS", "VDD A p1 B p2 C Y CLK VDD", current, failure,
                   sites, clk_ff * 1e-15, nets, timings)


@pytest.mark.parametrize("reverse", [False, True])
def test_rule_keeps_the_fewest_sites_within_three_percent(reverse):
    found = [outcome("1a", 600.0, sites=10), outcome("2a", 612.0, sites=9), outcome("3a", 624.0, sites=8)]
    assert orders.pick(found[::-1] if reverse else found).label == "2a"


@pytest.mark.parametrize("reverse", [False, True])
def test_rule_follows_the_speeds_when_they_are_exchanged(reverse):
    # the fewest sites are now fastest, and the most sites 4 % slower
    found = [outcome("1a", 624.0, sites=10), outcome("2a", 612.0, sites=9), outcome("3a", 600.0, sites=8)]
    assert orders.pick(found[::-1] if reverse else found).label == "3a"
    # the middle one fastest: the fewest sites lie 2 % behind it
    found = [outcome("1a", 624.0, sites=10), outcome("2a", 600.0, sites=9), outcome("3a", 612.0, sites=8)]
    assert orders.pick(found[::-1] if reverse else found).label == "3a"


@pytest.mark.parametrize("reverse", [False, True])
def test_rule_bound_is_three_percent_of_the_fastest(reverse):
    inside = [outcome("1a", 1000.0, sites=10), outcome("2a", 1029.9, sites=8)]
    past = [outcome("1a", 1000.0, sites=10), outcome("2a", 1030.1, sites=8)]
    assert orders.pick(inside[::-1] if reverse else inside).label == "2a"
    assert orders.pick(past[::-1] if reverse else past).label == "1a"


@pytest.mark.parametrize("reverse", [False, True])
def test_rule_needs_both_corners(reverse):
    # within 2 % at tt, 3.1 % behind at ss
    found = [outcome("1a", 600.0, sites=10, ss_ps=800.0), outcome("2a", 612.0, sites=8, ss_ps=824.8)]
    assert orders.pick(found[::-1] if reverse else found).label == "1a"
    # the fastest at ss is another order than at tt
    found = [outcome("1a", 600.0, sites=10, ss_ps=820.0), outcome("2a", 612.0, sites=8, ss_ps=800.0)]
    assert orders.pick(found[::-1] if reverse else found).label == "2a"
    assert orders.fastest(found) == {TT: 600.0 * PS, SS: 800.0 * PS}


@pytest.mark.parametrize("reverse", [False, True])
def test_rule_then_takes_the_least_clk_capacitance(reverse):
    found = [outcome("1a", 600.0, sites=8, clk_ff=5.1), outcome("2a", 610.0, sites=8, clk_ff=3.5),
             outcome("3a", 605.0, sites=9, clk_ff=3.0)]
    assert orders.pick(found[::-1] if reverse else found).label == "2a"


@pytest.mark.parametrize("reverse", [False, True])
def test_rule_keeps_the_current_order_on_a_full_tie(reverse):
    found = [outcome("1a", 600.0), outcome("2b", 601.0, current=True)]
    assert orders.pick(found[::-1] if reverse else found).label == "2b"


def test_rule_skips_a_failed_drawing_and_an_output_under_the_floor():
    found = [outcome("1a", 500.0, sites=6, failure="refused by the generator: two jumpers"),
             outcome("2a", 510.0, sites=6, ss_held=0.699), outcome("2b", 600.0, sites=9, held=0.7),
             outcome("3a", 615.0, sites=8, current=True), outcome("3b", 620.0, sites=7)]
    # the fastest that holds the floor at both corners is 2b, so 3b is 3.3 % behind and 3a 2.5 %
    assert orders.fastest(found) == {TT: 600.0 * PS, SS: 780.0 * PS}
    assert orders.pick(found).label == "3a"


def test_rule_with_nothing_holding_fails():
    with pytest.raises(OrderError, match="no order of ovtri_oplnor3_1 holds 0.7 VDD at typ_1p20V_25C and "
                                         "slow_1p08V_125C"):
        orders.pick([outcome("1a", 600.0, ss_held=0.69), outcome("1b", 600.0, failure="signoff extract failed")])
    with pytest.raises(OrderError, match="no order of the cell holds"):
        orders.pick([])


def test_outcome_without_a_corner_fails():
    found = replace(outcome("1a", 600.0), timings=outcome("1a", 600.0).timings[:1])
    with pytest.raises(OrderError, match="ovtri_oplnor3_1 variant 1a was not timed at slow_1p08V_125C"):
        orders.pick([found])


def test_outcome_area_is_its_sites_on_the_row():
    assert outcome("1a", 600.0, sites=6).area == pytest.approx(14.5152)
    assert outcome("1a", 600.0, sites=8).area == pytest.approx(19.3536)


def test_report_marks_the_kept_and_the_current_order():
    found = [outcome("1a", 650.0, current=True, sites=9, clk_ff=5.1), outcome("2b", 640.5, sites=8, clk_ff=3.6),
             outcome("4a", 600.0, sites=10, ss_held=0.65),
             outcome("3a", 0.0, failure="refused by the generator: needs two channel jumpers")]
    text, kept = orders.report({"ovtri_oplnor3_1": found}, 45, "python3 -m ovtri.orders --step 45")
    assert text.startswith("<!-- generated by python3 -m ovtri.orders --step 45 -->")
    assert kept["ovtri_oplnor3_1"].label == "2b"
    assert "4 orders, each with its mirror image (sides a and b), 4 drawings tried, 3 drawn" in text
    assert ("The fastest orders that hold 0.7 VDD settle in 640.5 ps at typ_1p20V_25C and 832.6 ps at "
            "slow_1p08V_125C. Variant 2b is kept, with 8 sites and 3.60 fF on CLK") in text
    assert "| 2b | Y A n1 CLK VSS | VDD A p1 B p2 C Y CLK VDD | 8 | 19.35 | 3.60 | 1.000 | 0.9000 | 0.500 | " \
           "0.5000 | 640.5 | 0.750 | 832.6 | 0.750 | kept |" in text
    assert "| 1a | Y A n1 CLK VSS | VDD A p1 B p2 C Y CLK VDD | 9 | 21.77 | 5.10 | 1.000 | 0.9000 | 0.500 | " \
           "0.5000 | 650.0 | 0.750 | 845.0 | 0.750 | today's |" in text
    assert "| 600.0 | 0.750 | 780.0 | 0.650 | under 0.7 VDD |" in text
    assert "| 3a | Y A n1 CLK VSS | VDD A p1 B p2 C Y CLK VDD | | | | | | | | | | | | " \
           "refused by the generator: needs two channel jumpers |" in text
    far = outcome("5a", 700.0, sites=6)
    text, _ = orders.report({"ovtri_oplnor3_1": found + [far]}, 45, "python3 -m ovtri.orders")
    assert "| 700.0 | 0.750 | 910.0 | 0.750 | over 3% from the fastest |" in text


# ONE VARIANT

def test_refused_order_is_recorded_with_its_reason(tmp_path):
    (refused, *_) = [v for v in orders.variants(c.by_name("ovtri_oplnor3_1")) if v.label == "2a"]
    result = orders.run_variant((refused, tmp_path / "variant", 55, tmp_path, "magic", "signoff"))
    assert not result.drawn
    assert result.failure.startswith("refused by the generator: ovtri_oplnor3_1: needs two channel jumpers")


def fake_signoff(folder, script):
    fake = folder / "signoff"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    return str(fake)


def test_extraction_that_fails_is_an_error(tmp_path):
    fake = fake_signoff(tmp_path, "echo 'FAIL  ovtri_oplinv_1: the layout does not match'\nexit 1")
    with pytest.raises(OrderError, match="signoff extract failed: FAIL  ovtri_oplinv_1: the layout does not match"):
        orders.extract(tmp_path / "run", "ovtri_oplinv_1", signoff=fake)
    with pytest.raises(OrderError, match="cannot start signoff"):
        orders.extract(tmp_path / "run", "ovtri_oplinv_1", signoff=str(tmp_path / "none"))


def test_extraction_that_writes_no_netlist_is_an_error(tmp_path):
    with pytest.raises(OrderError, match="signoff extract failed: exit 0"):
        orders.extract(tmp_path / "run", "ovtri_oplinv_1", signoff=fake_signoff(tmp_path, "exit 0"))


@pytest.mark.parametrize("tool, message", [("magic", "Magic not found"), ("signoff", "signoff not found")])
def test_study_without_its_tools_fails_before_any_run(tmp_path, tool, message):
    tools = {"magic": "magic", "signoff": "signoff", tool: str(tmp_path / "none")}
    with pytest.raises((OrderError, orders.layout.LayoutError), match=message):
        orders.study(["ovtri_oplinv_1"], 45, 1, tmp_path / "out", magic=tools["magic"], signoff=tools["signoff"])
    assert not (tmp_path / "out").exists()


def test_clk_capacitance_of_a_cell_without_clk_fails(tmp_path):
    with pytest.raises(OrderError, match="ovtri_inv_1 has no arc from CLK"):
        orders.clk_capacitance(c.by_name("ovtri_inv_1"), tmp_path / "none.spice", tmp_path / "run")


def test_clk_capacitance_needs_a_high_a_to_sensitise_clk(tmp_path):
    cell = c.Cell("ovtri_oplinvn_1", "!(CLK & !A)", ("A", "CLK"), "Y")
    with pytest.raises(OrderError, match="ovtri_oplinvn_1: A high does not sensitise CLK"):
        orders.clk_capacitance(cell, tmp_path / "none.spice", tmp_path / "run")


def test_clk_capacitance_without_a_netlist_fails(tmp_path):
    with pytest.raises(OrderError, match="netlist of ovtri_oplinv_1 not readable"):
        orders.clk_capacitance(c.by_name("ovtri_oplinv_1"), tmp_path / "none.spice", tmp_path / "run")


def test_clk_capacitance_of_a_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "ovtri_oplinv_1.spice"
    garbled.write_text(".subckt other A Y VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match=r"ovtri_oplinv_1.spice: no .subckt ovtri_oplinv_1"):
        orders.clk_capacitance(c.by_name("ovtri_oplinv_1"), garbled, tmp_path / "run")


def test_cell_off_the_bench_fails():
    with pytest.raises(OrderError, match="ovtri_inv_1 has no chain on the speed bench"):
        orders.chain_of("ovtri_inv_1")


@pytest.mark.parametrize("words", [["--jobs", "0"], ["--step", "-5"]])
def test_command_refuses_bad_counts(tmp_path, capsys, words):
    assert orders.main(["--out", str(tmp_path), *words]) == 2
    assert "--jobs must be at least 1 and --step at least 0" in capsys.readouterr().err


def test_real_variant_is_drawn_extracted_and_timed(tmp_path):
    (current,) = [v for v in orders.variants(c.by_name("ovtri_oplinv_1")) if v.current]
    result = orders.run_variant((current, tmp_path / "variant", 45, orders.speed.EXTRACTED, "magic", "signoff"))
    assert result.drawn, result.failure
    assert result.sites == generator.draw(c.by_name("ovtri_oplinv_1")).sites
    (y, y_wiring, _), (foot, _, _) = result.nets
    assert (y, foot) == ("Y", "n1") and 0.3 < y_wiring < 2.0
    assert [timing.corner for timing in result.timings] == list(orders.CORNERS)
    for timing in result.timings:
        assert 0.7 <= timing.held_min < 1.0 and timing.slides <= timing.settled
    # the slow corner settles later
    assert result.at(SS).settled > result.at(TT).settled
    # second simulation: the characteriser's CLK capacitance, the mean over the whole grid and both edges
    typical = liberty.read((bench.ROOT / "lib" / "ovtri_typ_1p20V_25C.lib").read_text())
    pin = typical.one("cell", "ovtri_oplinv_1").one("pin", "CLK")
    assert result.clk_cap * 1e12 == pytest.approx(float(pin.attributes["capacitance"]), rel=0.02)
