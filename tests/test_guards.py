"""Tests of the guard-ring check on generated and damaged layouts."""

import os

import klayout.db as db
import pytest

from conftest import python_into_full_stdout
from howspark import cells
from howspark import kit as kitmod
from howspark import layout as gen
from howspark.checks import guards
from howspark.layout import mos
from howspark.layout.base import bbox_um, contacts, dbox, layer
from howspark.layout.mos import Row, draw_row
from howspark.layout.npn import npn13g2
from howspark.layout.rings import ring_shape


def run(capsys, *paths):
    code = guards.main([str(path) for path in paths])
    out, err = capsys.readouterr()
    return code, out, err


def save(layout, top, path):
    layout.write(str(path), cells.cell_for_top(layout, top))
    return path


def npn_top(layout, name="top"):
    top = layout.create_cell(name)
    device = npn13g2(layout)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    return top, bbox_um(device)


def grown(box, gap):
    x1, y1, x2, y2 = box
    return (x1 - gap, y1 - gap, x2 + gap, y2 + gap)


def ptap_ring(cell, inner, width=0.5, contacted=True):
    """A ptap ring whose p+ inner edge is exactly the box inner, with pSD past both edges."""
    x1, y1, x2, y2 = inner
    ring_shape(cell, "Activ", x1, y1, x2, y2, width)
    ring_shape(cell, "Metal1", x1, y1, x2, y2, width)
    ring_shape(cell, "pSD", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, width + 0.2)
    if contacted:
        contacts(cell, x1 - width, y2, x2 + width, y2 + width)
        contacts(cell, x1 - width, y1 - width, x2 + width, y1)
        contacts(cell, x1 - width, y1, x1, y2)
        contacts(cell, x2, y1, x2 + width, y2)


def cut(cell, name, x1, y1, x2, y2):
    layout = cell.layout()
    shapes = cell.shapes(layer(layout, name))
    kept = db.Region(shapes) - db.Region(dbox(layout, x1, y1, x2, y2))
    shapes.clear()
    shapes.insert(kept)


# generated cells

@pytest.mark.parametrize("name", ["npn_cell", "guard_ring", "nmos_pair", "pmos_pair", "nmos_mirror", "pmos_mirror"])
def test_generated_cell_passes(name, tmp_path, capsys):
    code, out, _ = run(capsys, cells.build(name, tmp_path))
    assert code == 0, out
    assert "(1 devices, 1 files)" in out


def test_pair_in_nwell_needs_ntap(tmp_path, capsys):
    layout = gen.new_layout()
    top = layout.create_cell("pmos_pair")
    gen.mos_pair(top, "pmos", 2.0, 0.13)
    top.shapes(layer(layout, "pSD")).insert(top.bbox())
    code, out, _ = run(capsys, save(layout, top, tmp_path / "ptap.gds"))
    assert code == 1
    assert "MOS pair (cell pmos_pair)" in out
    assert "no closed ntap ring" in out


# broken rings

@pytest.mark.parametrize("name", ["Activ", "Metal1", "pSD"])
def test_ring_with_gap_fails(name, tmp_path, capsys):
    layout = gen.new_layout()
    top = gen.npn_cell(layout)
    cut(top, name, 3.5, -0.2, 5.0, 0.2)
    code, out, _ = run(capsys, save(layout, top, tmp_path / "gap.gds"))
    assert code == 1
    assert "npn13G2 (cell npn13G2) in npn_cell" in out
    assert "no closed ptap ring" in out


def test_ring_without_side_contacts_fails(tmp_path, capsys):
    layout = gen.new_layout()
    top = gen.npn_cell(layout)
    cut(top, "Cont", 3.9, -3.95, 4.5, 4.4)
    code, out, _ = run(capsys, save(layout, top, tmp_path / "side.gds"))
    assert code == 1
    assert "no closed ptap ring with Cont on every side" in out


@pytest.mark.parametrize("gap, code", [(0.95, 0), (1.0, 0), (1.05, 1)])
def test_ring_distance(gap, code, tmp_path, capsys):
    layout = gen.new_layout()
    top, box = npn_top(layout)
    ptap_ring(top, grown(box, gap))
    result, out, _ = run(capsys, save(layout, top, tmp_path / "far.gds"))
    assert result == code, out
    if code:
        assert f"ring is {gap:.3f} um from it, over the {guards.DISTANCE} um limit" in out


def test_uncontacted_ring_fails(tmp_path, capsys):
    layout = gen.new_layout()
    top, box = npn_top(layout)
    ptap_ring(top, grown(box, 0.6), contacted=False)
    code, out, _ = run(capsys, save(layout, top, tmp_path / "bare.gds"))
    assert code == 1
    assert "no closed ptap ring" in out


def test_pcell_ring_alone_fails(tmp_path, capsys):
    layout = gen.new_layout()
    top, _ = npn_top(layout)
    code, out, _ = run(capsys, save(layout, top, tmp_path / "pcell.gds"))
    assert code == 1
    assert "is not ringed" in out


def test_npn_in_ntap_ring_fails(tmp_path, capsys):
    layout = gen.new_layout()
    top, box = npn_top(layout)
    gen.guard_ring(top, grown(box, 0.6), tap="ntap")
    code, out, _ = run(capsys, save(layout, top, tmp_path / "ntap.gds"))
    assert code == 1
    assert "no closed ptap ring" in out


# one of two devices ringed

@pytest.mark.parametrize("ringed_first", [True, False])
def test_unringed_pair_is_named(ringed_first, tmp_path, capsys):
    layout = gen.new_layout()
    top = layout.create_cell("block")
    ringed = layout.create_cell("ringed_pair")
    gen.mos_pair(ringed, "nmos", 1.0, 0.13)
    bare = layout.create_cell("bare_pair")
    draw_row(bare, Row("nmos", 1.0, 0.13, gates=["GA", "GB"], diffusions=["DA", "S", "DB"]))
    order = [ringed, bare] if ringed_first else [bare, ringed]
    for index, cell in enumerate(order):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(index * 10000, 0)))
    code, out, _ = run(capsys, save(layout, top, tmp_path / "two.gds"))
    assert code == 1
    assert "MOS pair (cell bare_pair) in block" in out
    assert "(cell ringed_pair)" not in out
    assert out.count("is not ringed") == 1


# devices found from the generator's record, whatever the cell's name

def diffpair(tmp_path):
    layout = gen.new_layout()
    top = layout.create_cell("diffpair")
    gen.mos_pair(top, "nmos", 2.0, 0.13)
    return save(layout, top, tmp_path / "diffpair.gds")


def test_ringed_pair_of_any_name_passes(tmp_path, capsys):
    code, out, _ = run(capsys, diffpair(tmp_path))
    assert code == 0, out
    assert "(1 devices, 1 files)" in out


def test_unringed_pair_of_any_name_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(mos, "guard_ring", lambda cell, inner, **options: inner)
    code, out, _ = run(capsys, diffpair(tmp_path))
    assert code == 1
    assert "MOS pair (cell diffpair) in diffpair" in out
    assert "is not ringed: no closed ptap ring" in out


def test_devices_below_a_cell_with_its_own_pair_are_judged(tmp_path, capsys):
    # a block that draws a ringed pair itself and places an unringed npn13G2 below it
    layout = gen.new_layout()
    top = layout.create_cell("block")
    gen.mos_pair(top, "nmos", 2.0, 0.13)
    device = npn13g2(layout)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(40000, 0)))
    code, out, _ = run(capsys, save(layout, top, tmp_path / "block.gds"))
    assert code == 1
    assert "npn13G2" in out and "is not ringed" in out
    assert "(cell block)" not in out


def test_gate_capacitor_is_not_judged(tmp_path, capsys):
    code, out, _ = run(capsys, cells.build("mos_cap", tmp_path))
    assert code == 1
    assert "nothing to judge" in out


def test_file_without_device_fails(tmp_path, capsys):
    layout = gen.new_layout()
    top = layout.create_cell("ring_only")
    ptap_ring(top, (0, 0, 5, 5))
    code, out, _ = run(capsys, save(layout, top, tmp_path / "empty.gds"))
    assert code == 1
    assert "nothing to judge" in out


# unreadable input

def test_missing_and_garbled_files(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(os.urandom(2048))
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(cells.build("npn_cell", tmp_path).read_bytes()[:300])
    missing = tmp_path / "missing.gds"
    for path in (missing, garbled, truncated):
        code, out, err = run(capsys, path)
        assert code == 2
        assert err.startswith(f"guards: error: {path}: ")
        assert "Traceback" not in err
        assert "ringed" not in out


def test_kit_that_cannot_load_stops_the_check(tmp_path, capsys, monkeypatch):
    path = cells.build("guard_ring", tmp_path)
    monkeypatch.setattr(kitmod, "_cache", {})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, out, err = run(capsys, path)
    assert code == 2
    assert err.startswith("guards: cannot run: kit ihp-sg13g2 is not installed")
    assert "pass" not in out


def test_bad_arguments(capsys):
    with pytest.raises(SystemExit) as stop:
        guards.main([])
    assert stop.value.code == 2
    assert "GDS" in capsys.readouterr().err


@pytest.mark.parametrize("ringed", [True, False], ids=["pass", "fail"])
def test_stdout_that_cannot_be_written_fails(tmp_path, ringed):
    if ringed:
        path = cells.build("guard_ring", tmp_path)
    else:
        layout = gen.new_layout()
        top, _ = npn_top(layout)
        path = save(layout, top, tmp_path / "pcell.gds")
    result = python_into_full_stdout("-m", "howspark.checks.guards", path)
    assert result.returncode == 2
    assert result.stderr.strip() == "guards: error: cannot write to standard output (No space left on device)"
