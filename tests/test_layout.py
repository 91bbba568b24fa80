import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from howspark import layout as gen
from howspark.kit import kit
from howspark.layout.base import layer

ROOT = Path(__file__).resolve().parents[1]


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def schematic_ports(name):
    text = (ROOT / "xschem" / f"{name}.sch").read_text()
    return {lab for lab in re.findall(r"C \{iopin\.sym\}[^{]*\{name=\S+ lab=(\S+)\}", text)}


def labels(layout, top):
    found = {}
    for metal in ("Metal1", "Metal2"):
        text_layer = layer(layout, metal + ".text")
        drawn = db.Region(top.begin_shapes_rec(layer(layout, metal)))
        pins = db.Region(top.begin_shapes_rec(layer(layout, metal + ".pin")))
        for shape in top.shapes(text_layer).each():
            point = db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1)
            found[shape.text.string] = (
                not (db.Region(point) & drawn).is_empty(),
                not (db.Region(point) & pins).is_empty(),
            )
    return found


@pytest.mark.parametrize("name", ["npn_cell", "guard_ring", "nmos_pair", "pmos_pair", "nmos_mirror",
                                  "pmos_mirror", "mos_cap", "varactor", "rppd_string"])
def test_every_port_is_labelled_on_metal_in_the_top_cell(gds, name):
    layout, top = read(gds[name])
    assert top.name == name
    found = labels(layout, top)
    assert set(found) == schematic_ports(name)
    for net, (on_metal, on_pin) in found.items():
        assert on_metal, f"{net} is not over drawn metal"
        assert on_pin, f"{net} has no pin shape"


def gate_centres(layout, top):
    gates = db.Region(top.begin_shapes_rec(layer(layout, "GatPoly"))) & db.Region(
        top.begin_shapes_rec(layer(layout, "Activ")))
    return sorted(polygon.bbox().center().x * layout.dbu for polygon in gates.each())


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_pair_is_common_centroid(kind):
    layout = gen.new_layout()
    cell = layout.create_cell("pair")
    result = gen.mos_pair(cell, kind, 1.0, 0.13)
    row = result["row"]
    centres = {net: [sum(x) / 2 for x, g in zip(row.gate_x, row.gates) if g == net] for net in set(row.gates)}
    x1, _, x2, _ = row.active
    middle = (x1 + x2) / 2
    for net in ("GA", "GB", "dummy"):
        assert sum(centres[net]) / len(centres[net]) == pytest.approx(middle, abs=1e-6), net
    assert row.gates[0] == row.gates[-1] == "dummy"

    drawn = gate_centres(layout, cell)
    assert len(drawn) == 6
    for left, right in zip(drawn, reversed(drawn)):
        assert left + right == pytest.approx(2 * middle, abs=1e-3)


def test_generator_uses_the_kit_file_rules(gds):
    table = json.loads(kit().path("rules").read_text())["techParams"]
    layout, top = read(gds["guard_ring"])
    active = db.Region(top.begin_shapes_rec(layer(layout, "Activ")))
    poly = db.Region(top.begin_shapes_rec(layer(layout, "GatPoly")))
    device = [p.bbox() for p in active.each() if not (db.Region(p) & poly).is_empty()][0]
    below = poly & db.Region(db.Box(device.left, device.bottom - 2000, device.right, device.bottom))
    endcaps = [polygon.bbox().height() * layout.dbu for polygon in below.each()]
    assert endcaps and endcaps == pytest.approx([table["Gat_c"]] * len(endcaps), abs=1e-6)

    cont = db.Region(top.begin_shapes_rec(layer(layout, "Cont")))
    for polygon in cont.each():
        assert polygon.bbox().width() * layout.dbu == pytest.approx(table["Cnt_a"], abs=1e-6)
        assert polygon.bbox().height() * layout.dbu == pytest.approx(table["Cnt_a"], abs=1e-6)


def test_ring_is_closed_in_every_layer(gds):
    layout, top = read(gds["npn_cell"])
    for name in ("Activ", "Metal1", "pSD"):
        merged = db.Region(top.shapes(layer(layout, name)))
        assert any(polygon.holes() == 1 for polygon in merged.merged().each()), name


def test_row_refuses_a_gate_below_the_kit_minimum():
    layout = gen.new_layout()
    cell = layout.create_cell("short")
    with pytest.raises(ValueError, match="minimum"):
        gen.mos_device(cell, "nmos", 1.0, 0.1)


def test_row_refuses_an_unknown_kind():
    layout = gen.new_layout()
    cell = layout.create_cell("odd")
    with pytest.raises(ValueError, match="nmos or pmos"):
        gen.mos_device(cell, "jfet", 1.0, 0.13)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mirror_input_sits_in_the_middle_of_its_output(kind):
    layout = gen.new_layout()
    cell = layout.create_cell("mirror")
    row = gen.mos_mirror(cell, kind, 2.0, 1.0, ratio=4)["row"]
    x1, _, x2, _ = row.active
    middle = (x1 + x2) / 2

    def drained(net):
        return [sum(x) / 2 for x, left, right in zip(row.gate_x, row.diffusions, row.diffusions[1:])
                if net in (left, right)]

    inputs, outputs = drained("IN"), drained("OUT")
    assert len(inputs) == 2 and len(outputs) == 8
    assert sum(inputs) / 2 == pytest.approx(middle, abs=1e-6)
    assert sum(outputs) / 8 == pytest.approx(middle, abs=1e-6)
    assert row.gates[0] == row.gates[-1] == "dummy"


@pytest.mark.parametrize("ratio", [0, 3])
def test_mirror_refuses_an_odd_ratio(ratio):
    layout = gen.new_layout()
    with pytest.raises(ValueError, match="even"):
        gen.mos_mirror(layout.create_cell("odd"), "nmos", 2.0, 1.0, ratio=ratio)


@pytest.mark.parametrize("name, role", [
    ("nmos_pair", "matched"), ("pmos_mirror", "matched"), ("guard_ring", "single"), ("mos_cap", "capacitor"),
])
def test_gates_carry_their_role_through_gds(gds, name, role):
    from howspark.layout.mos import ROLE_ATTRIBUTE

    layout, top = read(gds[name])
    gates = list(top.shapes(layer(layout, "GatPoly")).each())
    assert gates
    assert {shape.property(ROLE_ATTRIBUTE) for shape in gates} == {role}


def test_output_folder_that_is_a_file_fails(tmp_path, capsys):
    from howspark import cells

    folder = tmp_path / "gds"
    folder.write_text("not a folder\n")
    assert cells.main([str(folder), "guard_ring"]) == 1
    assert f"{folder}: " in capsys.readouterr().err
    assert folder.read_text() == "not a folder\n"


@pytest.mark.parametrize("short_by", [None, 200], ids=["early", "in the last block"])
def test_full_disk_leaves_no_partial_test_cell(tmp_path, gds, short_by):
    # KLayout's own writer misses a failure of its last block, so one limit falls just short of the file
    import os
    import resource
    import subprocess
    import sys

    size = 4096 if short_by is None else gds["spiral_ct"].stat().st_size - short_by

    def limit():
        resource.setrlimit(resource.RLIMIT_FSIZE, (size, size))

    folder = tmp_path / "out"
    folder.mkdir()
    result = subprocess.run([sys.executable, "-m", "howspark.cells", str(folder), "spiral_ct"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120, preexec_fn=limit,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 1
    assert result.stderr.strip() == f"cells: cannot write {folder / 'spiral_ct.gds'}: File too large"
    assert list(folder.iterdir()) == []
