"""Gate comb, our RF netlist, and the 8 GHz figures of varactor and mos_cap against hand calculations."""

import math
import random
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from howspark import cells, extract, models, rfextract, sim
from howspark.extract import ExtractError
from howspark.layout.base import layer

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * math.pi * 8e9

SCHEMATIC = """.subckt varactor G W
XMV W G W W sg13_lv_pmos w=2u l=0.2u ng=1 m=3 rfmode=1
.ends
"""
MAGIC = """.subckt varactor G W
X0 W G W W sg13_lv_pmos ad=0.38p pd=2.38u as=4p ps=30u w=2u l=0.2u
X1 W G W W sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.2u rfmode=0
X2 W G W W sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.2u
C0 W G 14f
C1 G sub 0.3f
.ends
"""
JUNCTION = rfextract.Junction(area=40e-18, edge=350e-18)


def built(name):
    path = ROOT / "build" / "rf" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make` writes it")
    return path


# layout

@pytest.mark.parametrize("name, fingers", [("mos_cap", cells.CAP_FINGERS), ("varactor", cells.VARACTOR_FINGERS)])
def test_every_finger_is_contacted_at_both_ends(gds, name, fingers):
    layout = db.Layout()
    layout.read(str(gds[name]))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layer(layout, name))).merged()

    activ, poly, cont = region("Activ"), region("GatPoly"), region("Cont")
    row = (activ & poly).bbox()
    above = db.Region(db.Box(row.left - 10000, row.top, row.right + 10000, row.top + 10000))
    below = db.Region(db.Box(row.left - 10000, row.bottom - 10000, row.right + 10000, row.bottom))
    gates = [polygon for polygon in poly.each() if not (db.Region(polygon) & activ).is_empty()]
    assert len(gates) == fingers
    for polygon in gates:
        finger = cont & db.Region(polygon)
        assert not (finger & above).is_empty(), f"finger at {polygon.bbox().center()} has no contact above"
        assert not (finger & below).is_empty(), f"finger at {polygon.bbox().center()} has no contact below"


# our RF netlist

def test_written_netlist_turns_the_rf_model_on():
    devices = rfextract.mos_devices(MAGIC, "magic")
    text = rfextract.write("varactor", ["G", "W"], devices, rfextract.capacitors(MAGIC, "magic"), (0, 0), JUNCTION)
    lines = [line for line in text.splitlines() if line.startswith("X")]
    # the three fingers are one instance with m = 3 and the mean of their areas
    assert lines == ["X0 W G W W sg13_lv_pmos w=2u l=0.2u ng=1 m=3 ad=3.8e-13 as=1.33333e-12 pd=2.38e-06 "
                     "ps=1e-05 pre_layout=0 rfmode=1"]
    assert "Cw0 W G 1.4e-14" in text
    assert "Cw1 G 0 3e-16" in text
    assert "Cwell" not in text


def test_well_junction_is_area_and_edge_times_the_kit_numbers():
    devices = rfextract.mos_devices(MAGIC, "magic")
    text = rfextract.write("varactor", ["G", "W"], devices, [], (100.0, 50.0), JUNCTION)
    (line,) = [line for line in text.splitlines() if line.startswith("Cwell")]
    assert line.split()[1:3] == ["W", "0"]
    assert float(line.split()[3]) == pytest.approx(100 * 40e-18 + 50 * 350e-18, rel=1e-5, abs=0)


def test_well_junction_follows_the_kit_card_and_the_bias():
    # outer junction of the kit's isolation box at xd = 0: 70.13 aF/um2 and 471.3 aF/um at no bias
    zero = rfextract.well_junction(bias=0)
    assert zero.area == pytest.approx(70.13e-18, rel=1e-4, abs=0)
    assert zero.edge == pytest.approx(471.3008e-18, rel=1e-4, abs=0)
    biased = rfextract.well_junction()
    assert biased.area == pytest.approx(70.13e-18 * (1 + 1.2 / 0.3357) ** -0.3874, rel=1e-4, abs=0)
    assert biased.edge == pytest.approx(471.3008e-18 * (1 + 1.2 / 0.6372219) ** -0.2842892, rel=1e-4, abs=0)


def test_well_with_two_body_nets_fails():
    text = MAGIC.replace("X2 W G W W", "X2 W G W V")
    devices = rfextract.mos_devices(text, "magic")
    with pytest.raises(ExtractError, match="one net is needed"):
        rfextract.write("varactor", ["G", "W"], devices, [], (10.0, 10.0), JUNCTION)


@pytest.mark.parametrize("magic, schematic", [
    (MAGIC, SCHEMATIC.replace("m=3", "m=4")),
    (MAGIC.replace("X2 W G W W sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.2u\n", ""), SCHEMATIC),
    (MAGIC.replace("l=0.2u rfmode=0", "l=0.25u"), SCHEMATIC),
    (MAGIC, SCHEMATIC.replace("w=2u", "w=4u ng=2").replace(" ng=1", "")),
])
def test_layout_and_schematic_must_hold_the_same_fingers(magic, schematic):
    drawn = rfextract.mos_devices(magic, "magic")
    wanted = rfextract.mos_devices(schematic, "schematic")
    if rfextract.finger_table(drawn) == rfextract.finger_table(wanted):
        pytest.fail("the case holds equal fingers")
    with pytest.raises(ExtractError, match="the layout has"):
        rfextract.compare(drawn, wanted, "varactor")


def test_fingers_of_one_device_or_many_compare_equal():
    drawn = rfextract.mos_devices(MAGIC, "magic")
    rfextract.compare(drawn, rfextract.mos_devices(SCHEMATIC.replace("w=2u l=0.2u ng=1 m=3", "w=6u l=0.2u ng=3"),
                                                   "schematic"), "varactor")


@pytest.mark.parametrize("old, new, message", [
    (" w=2u l=0.2u\nX1", " l=0.2u\nX1", "has no w"),
    ("X0 W G W W sg13_lv_pmos", "X0 W G W sg13_lv_pmos", "not d g s b"),
    ("X0 W G W W sg13_lv_pmos", "X0 W G W W sg13_hv_pmos", "no sg13_lv MOS device"),
    ("w=2u l=0.2u\nX1", "w=2q l=0.2u\nX1", "unknown unit"),
    ("ad=0.38p pd=2.38u as=4p", "ad=0.38p pd= as=4p", "cannot read"),
])
def test_garbled_devices_fail(old, new, message):
    with pytest.raises(ExtractError, match=message):
        rfextract.mos_devices(MAGIC.replace(old, new, 1), "magic")


def test_capacitor_of_three_words_fails():
    with pytest.raises(ExtractError, match="cannot read"):
        rfextract.capacitors(MAGIC.replace("C0 W G 14f", "C0 W 14f"), "magic")


def test_netlist_with_no_device_fails():
    with pytest.raises(ExtractError, match="no sg13_lv MOS device"):
        rfextract.mos_devices(".subckt varactor G W\nC0 W G 14f\n.ends\n", "magic")


@pytest.mark.parametrize("name", ["varactor", "mos_cap"])
def test_built_netlist_ties_source_drain_and_well_together(name):
    # with source, drain and n-well on one net no junction of the device can be forward-biased
    devices = rfextract.mos_devices(built(name).read_text(), name)
    fingers = cells.VARACTOR_FINGERS if name == "varactor" else cells.CAP_FINGERS
    assert sum(device.fingers for device in devices) == fingers
    for device in devices:
        drain, gate, source, body = device.nodes
        assert (drain, gate, source, body) == ("W", "G", "W", "W")
        assert "rfmode=1" in device.words and "pre_layout=0" in device.words


def stand_in_magic(writes):
    """A stand-in for the Magic run that fails, or writes the netlist it is given."""
    def run(command, folder, log, timeout):
        if writes is None:
            return subprocess.CompletedProcess(command, 1, "EXTRACT FAILED: no cell\n", "")
        (folder / "varactor.magic.spice").write_text(writes)
        return subprocess.CompletedProcess(command, 0, "EXTRACT DONE\n", "")
    return run


@pytest.fixture
def inputs(tmp_path, gds):
    schematic = tmp_path / "varactor.spice"
    schematic.write_text(SCHEMATIC)
    return gds["varactor"], schematic, tmp_path / "out" / "varactor.spice", tmp_path / "run"


def test_magic_failure_beside_an_old_netlist_fails(monkeypatch, inputs):
    gds_path, schematic, out, folder = inputs
    folder.mkdir()
    (folder / "varactor.magic.spice").write_text(MAGIC)
    out.parent.mkdir()
    out.write_text("old netlist\n")
    monkeypatch.setattr(extract, "run", stand_in_magic(None))
    with pytest.raises(ExtractError, match="Magic did not extract varactor"):
        rfextract.extract("varactor", gds_path, schematic, out, folder)
    assert not out.exists()


def test_stand_in_netlist_is_written_with_the_rf_flags(monkeypatch, inputs):
    gds_path, schematic, out, folder = inputs
    monkeypatch.setattr(extract, "run", stand_in_magic(MAGIC))
    text = rfextract.extract("varactor", gds_path, schematic, out, folder).read_text()
    assert text.count("rfmode=1") == 1
    assert " m=3 " in text
    assert "Cwell W 0" in text


def test_fingers_that_differ_from_the_schematic_fail(monkeypatch, inputs):
    gds_path, schematic, out, folder = inputs
    schematic.write_text(SCHEMATIC.replace("m=3", "m=40"))
    monkeypatch.setattr(extract, "run", stand_in_magic(MAGIC))
    with pytest.raises(ExtractError, match="the layout has 3 x sg13_lv_pmos"):
        rfextract.extract("varactor", gds_path, schematic, out, folder)
    assert not out.exists()


@pytest.mark.parametrize("content", [bytes(random.Random(7).randrange(256) for _ in range(400)),
                                     SCHEMATIC.replace("W W sg13", "W W\xe9 sg13").encode("latin-1")],
                         ids=["random bytes", "one Latin-1 byte"])
def test_unreadable_schematic_fails(inputs, content):
    gds_path, schematic, out, folder = inputs
    schematic.write_bytes(content)
    with pytest.raises(ExtractError, match=f"{schematic}: not a text file"):
        rfextract.extract("varactor", gds_path, schematic, out, folder)


# 8 GHz figures against hand calculations

def fixed_capacitance(netlist, driven):
    """Farads of the explicit capacitors on the driven terminal: wiring and the well junction."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if words and words[0][0] == "C" and driven in words[1:3]:
            total += float(words[3])
    return total


def on_resistance(tmp_path, width, length, fingers):
    """Drain to source resistance of the cell's fingers in deep triode at vtune = 0, a DC run."""
    deck = tmp_path / "ron.sp"
    deck.write_text(f"""* on-resistance of the gate capacitor's fingers, gate 1.2 V below source and well
vs s 0 1.2
vd d 0 1.19
vg g 0 0
xm d g s s sg13_lv_pmos w={width}u l={length}u ng=1 m={fingers} rfmode=1 pre_layout=0
.control
op
let ron = 0.01 / i(vd)
echo "ron = $&ron"
.endc
.end
""")
    return sim.run(deck, [], tmp_path / "ron", "tt")["ron"]


def gate_resistance(width, length, fingers):
    """The RF card's gate resistance over fingers contacted at both ends, one instance a finger."""
    sheet, offset = models.rf_gate("pmos")
    return (sheet * width / (12 * length) + offset) / fingers


@pytest.fixture(scope="module")
def varactor_rf(tmp_path_factory):
    return sim.run(ROOT / "benches" / "varactor_rf.sp", [built("varactor")], tmp_path_factory.mktemp("var"), "tt")


@pytest.fixture(scope="module")
def mos_cap_rf(tmp_path_factory):
    return sim.run(ROOT / "benches" / "mos_cap_rf.sp", [built("mos_cap")], tmp_path_factory.mktemp("cap"), "tt")


def test_varactor_strong_end_against_the_oxide(varactor_rf):
    # the device alone, without our wiring and well capacitors, against Cox W L of the drawn gate
    device = varactor_rf["cap_vt0_ff"] - fixed_capacitance(built("varactor"), "W") * 1e15
    area = cells.VARACTOR_FINGER * cells.VARACTOR_LENGTH * cells.VARACTOR_FINGERS
    oxide = models.oxide_capacitance("pmos") * area
    assert 0.55 * oxide < device < 1.0 * oxide


def test_varactor_tunes_down_with_vtune(varactor_rf):
    caps = [varactor_rf[f"cap_vt{tenths}_ff"] for tenths in (0, 3, 6, 9, 12)]
    assert caps[0] > caps[2] > caps[3] > caps[4]
    assert varactor_rf["cap_ratio"] == pytest.approx(caps[0] / caps[4], rel=1e-4)
    assert varactor_rf["q_min"] <= min(varactor_rf[f"q_vt{tenths}"] for tenths in (0, 3, 6, 9, 12))


@pytest.mark.parametrize("name", ["varactor", "mos_cap"])
def test_q_against_gate_and_channel_resistance(request, tmp_path, name):
    """Q of the device at the strong end against 1 / (omega R C).

    R is the RF card's gate resistance over the comb (both ends of every finger contacted) plus
    a twelfth of the channel's DC on-resistance, the series resistance of a uniform RC line fed
    from both ends. At 1 um gates the model agrees with that. At 0.2 um its non-quasi-static
    channel comes to about a third of the line's, so Q sits about 1.9 times above.
    """
    if name == "varactor":
        figures, width, length, fingers = (request.getfixturevalue("varactor_rf"), cells.VARACTOR_FINGER,
                                           cells.VARACTOR_LENGTH, cells.VARACTOR_FINGERS)
        total, q_total, window, driven = figures["cap_vt0_ff"], figures["q_vt0"], (1.4, 2.6), "W"
    else:
        figures, width, length, fingers = (request.getfixturevalue("mos_cap_rf"), cells.CAP_FINGER,
                                           cells.CAP_LENGTH, cells.CAP_FINGERS)
        total, q_total, window, driven = figures["cap_g0_ff"], figures["q_g0"], (0.7, 1.4), "G"
    device = total - fixed_capacitance(built(name), driven) * 1e15
    # our extra capacitors are lossless, so they raise Q in proportion
    q_device = q_total * device / total
    resistance = gate_resistance(width, length, fingers) + on_resistance(tmp_path, width, length, fingers) / 12
    hand = 1 / (OMEGA * resistance * device * 1e-15)
    assert window[0] < q_device / hand < window[1]


def test_comb_gate_resistance_against_the_drawn_poly_and_contacts():
    # silicided poly over a finger contacted at both ends is a twelfth of the finger, and each
    # end has one poly contact; the RF card per finger must not be below that
    sheet, contact = models.silicided_poly(), models.magic_contact("pc")
    width, length = cells.VARACTOR_FINGER, cells.VARACTOR_LENGTH
    drawn = sheet * width / (12 * length) + contact / 2
    card = gate_resistance(width, length, 1)
    assert drawn == pytest.approx(7.0 * 2 / 2.4 + 7.5, rel=1e-6)
    assert drawn < card < 4 * drawn
