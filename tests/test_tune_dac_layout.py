"""tune_dac's drawn devices and pins against the schematic that the sizing writes."""

from collections import Counter

import klayout.db as db
import pytest

from howspark.blocks import tune_dac
from howspark.checks import guards
from howspark.layout.base import METALS, layer
from howspark.sizing import dac


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return tune_dac.write(tmp_path_factory.mktemp("tune_dac") / "tune_dac.gds")


@pytest.fixture(scope="module")
def drawn(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def region(layout, top, name):
    return db.Region(top.begin_shapes_rec(layer(layout, name))).merged()


def um(value):
    """A SPICE length such as 1u or 10e-6, in um."""
    text = str(value)
    if text.endswith("u"):
        return round(float(text[:-1]), 4)
    return round(float(text) * 1e6, 4)


def spans(box, poly, layout):
    """(along, across): the body's size in the direction that its poly runs past it, and across that.

    A gate's poly runs past it along its width, a resistor's along its length."""
    width, height = round(box.width() * layout.dbu, 4), round(box.height() * layout.dbu, 4)
    extent = poly.interacting(db.Region(box)).bbox()
    return (height, width) if extent.height() > box.height() else (width, height)


def test_top_cell_is_tune_dac(drawn):
    _, top = drawn
    assert top.name == dac.CELL


def test_rppd_bars_match_the_schematic(drawn):
    layout, top = drawn
    poly = region(layout, top, "GatPoly")
    bodies = [polygon.bbox() for polygon in region(layout, top, "PolyRes").each()]
    found = Counter()
    for box in bodies:
        length, width = spans(box, poly, layout)
        found[width, length] += 1
    wanted = Counter((um(device.params["w"]), um(device.params["l"]))
                     for device in dac.schematic().devices if device.model == "rppd")
    assert sum(wanted.values()) == dac.CODES + 2 * dac.COLUMNS
    assert found == wanted


def test_mos_gates_match_the_schematic(drawn):
    layout, top = drawn
    poly = region(layout, top, "GatPoly")
    gates = poly & region(layout, top, "Activ")
    well = region(layout, top, "NWell")
    found = Counter()
    for polygon in gates.each():
        box = polygon.bbox()
        kind = "pmos" if db.Region(box).inside(well).count() else "nmos"
        found[(kind, *spans(box, poly, layout))] += 1
    wanted = Counter((device.model.rsplit("_", 1)[1], um(device.params["w"]), um(device.params["l"]))
                     for device in dac.schematic().devices if device.model.startswith("sg13_lv_"))
    assert all(device.params["ng"] == device.params["m"] == "1"
               for device in dac.schematic().devices if device.model.startswith("sg13_lv_"))
    assert found == wanted


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    layout, top = drawn
    found = {}
    for metal in METALS[:3]:
        drawn_metal = region(layout, top, metal)
        pins = region(layout, top, metal + ".pin")
        for shape in top.shapes(layer(layout, metal + ".text")).each():
            spot = db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1))
            found[shape.text.string] = (metal, not (spot & drawn_metal).is_empty(), not (spot & pins).is_empty())
    assert sorted(found) == sorted(dac.PORTS)
    for port, (metal, on_metal, on_pin) in found.items():
        assert on_metal, f"{port} is not over drawn {metal}"
        assert on_pin, f"{port} has no {metal} pin shape"


def test_each_level_joins_the_next_on_runs_of_one_length(drawn):
    layout, top = drawn
    track = tune_dac.Sizes.from_kit().track
    runs = {}
    for shape in top.shapes(layer(layout, "Metal1")).each():
        box = shape.dbox
        if abs(box.height() - track) < 1e-6 and box.width() > box.height():
            runs.setdefault(round(box.center().y, 4), []).append(round(box.width(), 4))
    assert [len(found) for _, found in sorted(runs.items(), reverse=True)] == [2 ** (dac.BITS - level + 1)
                                                                               for level in range(2, dac.BITS + 1)]
    for found in runs.values():
        assert len(set(found)) == 1, found


def test_every_device_row_sits_in_its_tap_ring(gds):
    count, failures = guards.check_file(gds)
    assert failures == []
    assert count == 4


def test_command_line_writes_the_cell(tmp_path, capsys):
    path = tmp_path / "out" / "tune_dac.gds"
    assert tune_dac.main([str(path)]) == 0
    layout = db.Layout()
    layout.read(str(path))
    assert layout.top_cell().name == dac.CELL


@pytest.mark.parametrize("name, message", [("tune_dac.txt", "must be a .gds file"), ("folder.gds", "is a folder")])
def test_command_line_refuses_a_bad_output(name, message, tmp_path, capsys):
    (tmp_path / "folder.gds").mkdir()
    assert tune_dac.main([str(tmp_path / name)]) == 1
    assert message in capsys.readouterr().err


def limited(path, size):
    """python3 -m howspark.blocks.tune_dac writing path under a file size limit of size bytes, as a full disk."""
    import os
    import resource
    import subprocess
    import sys

    def limit():
        resource.setrlimit(resource.RLIMIT_FSIZE, (size, size))

    return subprocess.run([sys.executable, "-m", "howspark.blocks.tune_dac", str(path)], cwd=tune_dac.ROOT,
                          capture_output=True, text=True, timeout=120, preexec_fn=limit,
                          env=dict(os.environ, PDK="ihp-sg13g2"))


@pytest.mark.parametrize("earlier", [False, True], ids=["new", "over an earlier build"])
def test_full_disk_leaves_no_partial_gds(tmp_path, gds, earlier):
    path = tmp_path / "tune_dac.gds"
    if earlier:
        path.write_bytes(gds.read_bytes())
    result = limited(path, 64 * 1024)
    assert result.returncode == 1
    assert result.stderr.startswith(f"tune_dac: cannot write {path}: ")
    assert "Traceback" not in result.stderr
    assert sorted(tmp_path.iterdir()) == ([path] if earlier else [])
    if earlier:
        assert path.read_bytes() == gds.read_bytes()
