"""The tank capacitance of a simulated netlist: which instances count, and how the two sides add."""

from pathlib import Path

import pytest

from conftest import python
from howspark import tankcap
from howspark.tankcap import Part, TankCap

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "estimate_pulser.spice"


def cell(*lines):
    return ".subckt uwb_pulser vdd vss vtune outp outn\n" + "\n".join(lines) + "\n.ends\n"


TANK = ("XL1 ta vdd tb vss inductor3 w=8u s=3u d=161u nr_r=2",
        "XMVA ta vtf ta ta sg13_lv_pmos w=2u l=0.2u ng=1 m=58 rfmode=1",
        "XMVB tb vtf tb tb sg13_lv_pmos w=2u l=0.2u ng=1 m=58 rfmode=1")


def test_instances_of_the_case_are_sorted_by_kind():
    tank = tankcap.classify(CASE.read_text(), "case")
    assert tank.sides == ("ta", "tb")
    assert tank.inductor.name == "XL1"
    assert [item.name for item in tank.varactors] == ["XMVA", "XMVB"]
    assert [item.name for item in tank.pair] == ["XQ5", "XQ6"]
    assert [item.name for item in tank.outputs] == ["XCA", "XCB"]
    assert [item.name for item in tank.resistors] == ["XR2"]


@pytest.mark.parametrize("first, second", [(600e-15, 400e-15), (400e-15, 600e-15)])
def test_sides_add_in_series_and_across_counts_whole(first, second):
    parts = (Part("A", "varactor", ("ta", "vtf"), first), Part("B", "varactor", ("tb", "vtf"), second),
             Part("C1", "wiring", ("ta", "tb"), 5e-15), Part("C2", "wiring", ("tb", "ta"), 2e-15))
    found = TankCap(("ta", "tb"), parts)
    assert found.side("ta") == pytest.approx(first, rel=1e-6, abs=0)
    assert found.across() == pytest.approx(7e-15, rel=1e-6, abs=0)
    assert found.total == pytest.approx(240e-15 + 7e-15, rel=1e-6, abs=0)


def test_a_side_without_capacitance_fails():
    found = TankCap(("ta", "tb"), (Part("A", "varactor", ("ta", "vtf"), 400e-15),))
    with pytest.raises(tankcap.TankCapError, match="a tank side holds no capacitance"):
        found.total


def test_explicit_capacitors_and_the_shunt_branch():
    text = cell(TANK[0].replace("nr_r=2", "nr_r=2 shunt=0"), *TANK[1:], "C1 ta 0 10f", "C2 ta tb 3f", "C3 ta ta 9f",
                "C4 outp 0 50f")
    tank = tankcap.classify(text, "cell")
    printed = {"cvar_0": 400.0, "cvar_1": 400.0}
    parts = tankcap.parts(tank, printed, "cell")
    assert [(part.source, part.kind) for part in parts] == [("XMVA", "varactor"), ("XMVB", "varactor"),
                                                            ("C1", "wiring"), ("C2", "wiring")]
    found = TankCap(tank.sides, parts)
    assert found.total == pytest.approx((410e-15 * 400e-15) / 810e-15 + 3e-15, rel=1e-6, abs=0)


def test_the_shunt_branch_counts_when_on():
    tank = tankcap.classify(cell(*TANK), "cell")
    parts = tankcap.parts(tank, {"cvar_0": 400.0, "cvar_1": 400.0}, "cell")
    spiral = [part for part in parts if part.kind == "spiral"]
    assert [part.nets for part in spiral] == [("ta", "vss"), ("tb", "vss")]
    assert spiral[0].farads == pytest.approx(26.3e-15, rel=0.01, abs=0)


def test_the_shunt_branch_of_an_unsolved_spiral_is_refused():
    tank = tankcap.classify(cell(TANK[0].replace("w=8u", "w=12u").replace("d=161u", "d=200u"), *TANK[1:]), "cell")
    with pytest.raises(tankcap.TankCapError, match=r"XL1: spiral: w = 12 um, .* lies outside .*`make em`"):
        tankcap.parts(tank, {"cvar_0": 400.0, "cvar_1": 400.0}, "cell")


@pytest.mark.parametrize("lines, message", [
    ((*TANK, "XD1 ta vss dantenna"), r"XD1 \(dantenna\) on the tank"),
    ((*TANK, TANK[0].replace("XL1", "XL2")), "2 inductor3 instances"),
    (TANK[1:], "0 inductor3 instances"),
    ((TANK[0],), "no MOS varactor on ta or tb"),
    ((TANK[0].replace("ta vdd tb", "ta vdd ta"), *TANK[1:]), "LA and LB on one net"),
], ids=["unknown device", "two spirals", "no spiral", "no varactor", "one net"])
def test_tanks_that_cannot_be_read_fail(lines, message):
    with pytest.raises(tankcap.TankCapError, match=message):
        tankcap.classify(cell(*lines), "cell")


@pytest.mark.parametrize("extra, message", [
    ("XMVC ta vtf tb ta sg13_lv_pmos w=2u l=0.2u", "XMVC sits on both sides of the tank"),
    ("XMVC ta vtf vdd ta sg13_lv_pmos w=2u l=0.2u", "XMVC has 2 terminal nets off the tank"),
    ("XQ7 ta vdd tail vss npn13G2 Nx=1", "XQ7 has its collector or base on vdd"),
    ("XQ7 ta tb other vss npn13G2 Nx=1\nXQ8 tb ta tail vss npn13G2 Nx=1", "emitters on other, tail"),
    ("XCC ta tb cap_cmim w=9u l=9u", "XCC is not a capacitor from one tank side"),
], ids=["varactor across", "varactor off vtune", "npn off the tank", "two tails", "mim across"])
def test_instances_the_deck_cannot_bias_fail(extra, message):
    tank = tankcap.classify(cell(*TANK, extra), "cell")
    with pytest.raises(tankcap.TankCapError, match=message):
        tankcap.deck(tank, 0.0, 12e-3)


def test_varactor_terminals_of_the_case():
    assert tankcap.varactor_terminals(CASE.read_text(), "case") == [("mva", "vtf", "ta"), ("mvb", "vtf", "tb")]


@pytest.mark.parametrize("extra, message", [
    ("XMVC ta vtf ta sg13_lv_pmos w=2u l=0.2u", "XMVC has 3 nets, not D G S B"),
    ("XMVC ta vtf vdd ta sg13_lv_pmos w=2u l=0.2u", "XMVC on the tank has D G S B on ta vtf vdd ta"),
    ("XMVC ta ta ta ta sg13_lv_pmos w=2u l=0.2u", "XMVC on the tank has D G S B on ta ta ta ta"),
], ids=["three nets", "source apart", "gate on the well"])
def test_mos_on_the_tank_that_is_no_varactor_fails(extra, message):
    with pytest.raises(tankcap.TankCapError, match=message):
        tankcap.varactor_terminals(cell(*TANK, extra), "cell")


def test_missing_figure_fails():
    tank = tankcap.classify(cell(*TANK), "cell")
    with pytest.raises(tankcap.TankCapError, match="printed no cvar_1"):
        tankcap.parts(tank, {"cvar_0": 400.0}, "cell")
    with pytest.raises(tankcap.TankCapError, match="printed cvar_1 = -4 fF"):
        tankcap.parts(tank, {"cvar_0": 400.0, "cvar_1": -4.0}, "cell")


@pytest.mark.parametrize("text, message", [
    (".subckt uwb_pulser a\nXL1 ta vdd tb vss inductor3 w=8u s=3u d=161u nr_r=2\n", "has no .ends"),
    ("* nothing\n", "no .subckt uwb_pulser"),
    (cell("C1 ta", *TANK), "is not an element with two nets"),
    (cell("C1 ta 0 lots", *TANK), "value of C1"),
], ids=["cut", "no cell", "garbled element", "garbled value"])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(tankcap.TankCapError, match=message):
        tankcap.measure(path, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(tankcap.TankCapError, match="cannot read"):
        tankcap.measure(tmp_path / "none.spice", tmp_path / "run")


@pytest.mark.parametrize("value, message", [("1e400", "C1 of 1e400"), ("0", "C1 of 0"), ("-2f", "C1 of -2f")],
                         ids=["infinite", "zero", "negative"])
def test_capacitor_that_is_no_capacitance_fails(tmp_path, value, message):
    tank = tankcap.classify(cell(*TANK, f"C1 ta 0 {value}"), "cell")
    figures = {"cvar_0": 400.0, "cvar_1": 400.0}
    with pytest.raises(tankcap.TankCapError, match=f"{message} F is no capacitance"):
        tankcap.parts(tank, figures, "cell")


@pytest.mark.parametrize("figure", [float("inf"), float("nan"), 0.0])
def test_part_that_is_no_capacitance_fails(figure):
    tank = tankcap.classify(cell(*TANK), "cell")
    with pytest.raises(tankcap.TankCapError, match="cvar_1 = "):
        tankcap.parts(tank, {"cvar_0": 400.0, "cvar_1": figure}, "cell")


def test_command_line_refuses_a_wrong_argument():
    result = python("-m", "howspark.tankcap", "--nokit")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "usage: python3 -m howspark.tankcap" in result.stderr
    assert "unrecognized arguments: --nokit" in result.stderr or "the following arguments are required" in result.stderr


def test_command_line_prints_the_tank_figure(tmp_path):
    result = python("-m", "howspark.tankcap", str(ROOT / "build" / "spice" / "uwb_pulser.spice"),
                    "--folder", str(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert 300 < float(lines["tank_cap_ff"]) < 330
