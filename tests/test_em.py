"""The EM flow's own code: the port sheet, S11 to L, R and Q, Palace's files and the table, with
the solver stood in for where it would run."""

import cmath
import math
import os
import sys

import pytest

from howspark import em

GOOD_S = " f (GHz), |S[1][1]| (dB), arg(S[1][1]) (deg.)\n"


def s_line(frequency, impedance):
    reflection = (impedance - 50) / (impedance + 50)
    return f" {frequency:.6e}, {20 * math.log10(abs(reflection)):+.12e}, {math.degrees(cmath.phase(reflection)):+.12e}\n"


def test_port_sheet_by_hand():
    # Terman's flat strip of 14 um by 8 um: 2e-7 x 14e-6 x (ln 3.5 + 0.5 + 0.2235 x 8 / 14) = 5.27 pH
    assert em.port_inductance(14, 8) == pytest.approx(5.265e-12, rel=1e-3, abs=0)
    with pytest.raises(em.EmError, match="port sheet"):
        em.port_inductance(0, 8)


def test_impedance_from_s11_by_hand():
    # 2 ohm and 1 nH at 8 GHz is 2 + j50.27 ohm, and the port's 5 pH comes off the inductance
    impedance = complex(2, 2 * math.pi * 8e9 * 1e-9)
    reflection = (impedance - 50) / (impedance + 50)
    ((frequency, resistance, inductance, quality),) = em.impedances([(8.0, reflection)], 5e-12)
    assert (frequency, resistance) == (8.0, pytest.approx(2.0))
    assert inductance == pytest.approx(0.995e-9, rel=1e-6, abs=0)
    assert quality == pytest.approx(2 * math.pi * 8e9 * 0.995e-9 / 2)


def test_capacitive_port_fails():
    impedance = complex(2, -30)
    with pytest.raises(em.EmError, match="negative inductance .* at 9 GHz: the spiral is above its self-resonance"):
        em.impedances([(9.0, (impedance - 50) / (impedance + 50))], 5e-12)
    with pytest.raises(em.EmError, match="an open port"):
        em.impedances([(1.0, 1 + 0j)], 0)


def test_port_file_round_trip(tmp_path):
    path = tmp_path / "port-S.csv"
    path.write_text(GOOD_S + s_line(1.0, complex(1.5, 6.1)) + s_line(8.0, complex(2.4, 49.6)))
    rows = em.impedances(em.read_s11(path), 0)
    assert em.at(rows, 8.0)[1] == pytest.approx(2.4)
    assert em.at(rows, 1.0)[2] == pytest.approx(6.1 / (2 * math.pi * 1e9), rel=1e-6, abs=0)
    with pytest.raises(em.EmError, match="no point at 3 GHz"):
        em.at(rows, 3.0)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "empty file"),
    (" f (GHz), |S[1][1]| (dB)\n 1, -3\n", r"no column arg\(S\[1\]\[1\]\) \(deg.\)"),
    (GOOD_S, "no data rows"),
    (GOOD_S + " 1.0, -0.1, nan\n", "line 2"),
    (GOOD_S + " 1.0, -0.1\n", "is not three numbers"),
    (GOOD_S + " 0, -0.1, 20\n", "line 2"),
], ids=["missing", "empty", "no phase", "header only", "nan", "short row", "zero frequency"])
def test_bad_port_file_fails(tmp_path, text, message):
    path = tmp_path / "port-S.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(em.EmError, match=message):
        em.read_s11(path)


def rows(inductances, resistance_8):
    return [(frequency, resistance_8 if frequency == 8.0 else 1.5, inductance, 10.0)
            for frequency, inductance in zip(em.REPORTED_GHZ, inductances)]


@pytest.mark.parametrize("order", [0, 1])
def test_mesh_check_takes_the_largest_change(order):
    coarse = rows((1.00e-9, 1.00e-9, 1.00e-9), 2.40)
    fine = rows((1.002e-9, 0.989e-9, 1.004e-9), 2.52)
    first, second = (coarse, fine) if order == 0 else (fine, coarse)
    inductance, resistance = em.mesh_check(first, second)
    assert inductance == pytest.approx(0.011 if order == 0 else 0.01112, rel=1e-3)
    assert resistance == pytest.approx(0.05 if order == 0 else 0.04762, rel=1e-3)


def table(tmp_path, body):
    path = tmp_path / "spiral_em.csv"
    path.write_text("# generated\n" + ",".join(em.COLUMNS) + "\n" + body)
    return path


def test_table_is_read(tmp_path):
    found = em.read_table(table(tmp_path, "pulser,surface,3,8,2.41,1.38,28.9\npulser,volume,3,8,3.38,1.39,20.6\n"))
    assert found["pulser", "volume", 3.0, 8.0] == (3.38, 1.39, 20.6)


@pytest.mark.parametrize("body, message", [
    ("pulser,surface,3,8,2.41,1.38\n", "is not geometry"),
    ("pulser,copper,3,8,2.41,1.38,28.9\n", "unknown metal model"),
    ("pulser,surface,3,8,2.41,-1.38,28.9\n", "not above zero"),
    ("pulser,surface,3,8,2.41,1.38,28.9\npulser,surface,3,8,2.40,1.38,28.9\n", "repeats pulser surface 3 um"),
    ("", "no rows"),
], ids=["short row", "unknown metal", "negative", "repeated", "empty"])
def test_bad_table_fails(tmp_path, body, message):
    with pytest.raises(em.EmError, match=message):
        em.read_table(table(tmp_path, body))
    with pytest.raises(em.EmError, match="cannot read"):
        em.read_table(tmp_path / "none.csv")


# the sizes each geometry was solved at

SIZES = "# spiral_ct: w = 8 um, s = 3 um, d = 120 um, 2 turns; pulser: w = 8 um, s = 3 um, d = 161 um, 2 turns\n"
ROWS = ("spiral_ct,surface,3,8,2.40,0.99,20.6\nspiral_ct,volume,3,8,3.38,0.99,14.8\n"
        "pulser,surface,3,8,3.24,1.44,22.4\npulser,volume,3,8,4.57,1.45,15.9\n")


def sized(tmp_path, sizes, body=ROWS):
    path = tmp_path / "spiral_em.csv"
    path.write_text("# generated\n" + sizes + ",".join(em.COLUMNS) + "\n" + body)
    return path


def test_solved_sizes_are_read(tmp_path):
    found = em.read_geometries(sized(tmp_path, SIZES))
    assert found == (em.Geometry("spiral_ct", 8.0, 3.0, 120.0, 2), em.Geometry("pulser", 8.0, 3.0, 161.0, 2))


def test_sizes_line_reads_back():
    geometries = (em.Geometry("spiral_ct", 8.0, 3.0, 120.0, 2), em.Geometry("wide", 12.005, 3.5, 200.01, 4))
    line = em.sizes_line(geometries)
    assert line == "# spiral_ct: w = 8 um, s = 3 um, d = 120 um, 2 turns; wide: w = 12.005 um, s = 3.5 um, d = 200.01 um, 4 turns"
    assert em.parse_sizes(line[2:], "table") == geometries


def test_committed_table_names_the_sizes_of_its_rows():
    path = em.ROOT / "tests" / "cases" / "spiral_em.csv"
    found = {geometry.name: geometry.sizes for geometry in em.read_geometries(path)}
    assert found == {"spiral_ct": (8.0, 3.0, 120.0, 2), "pulser": (8.0, 3.0, 161.0, 2)}


@pytest.mark.parametrize("sizes, body, message", [
    ("", ROWS, "no line of solved sizes"),
    (SIZES + SIZES, ROWS, "2 lines of solved sizes"),
    (SIZES.replace("d = 120 um", "d = 1x0 um"), ROWS, "'1x0' is not a size"),
    (SIZES.replace("d = 161 um", "d = 0 um"), ROWS, "'0' is not a size"),
    (SIZES.replace(", 2 turns;", ", 0 turns;"), ROWS, "0 turns"),
    (SIZES.replace("; pulser:", ", pulser:"), ROWS, "is not name: w = "),
    (SIZES.replace("pulser:", "spiral_ct:"), ROWS, "names spiral_ct twice"),
    (SIZES, ROWS.replace("pulser,", "other,"), "rows for other but no sizes"),
    (SIZES, "spiral_ct,surface,3,8,2.40,0.99,20.6\n", "sizes for pulser but no rows"),
    (SIZES, "", "no rows"),
], ids=["no sizes", "two lines", "not a number", "zero", "no turns", "one entry", "repeated", "rows unsized",
        "sizes without rows", "empty"])
def test_garbled_sizes_fail(tmp_path, sizes, body, message):
    with pytest.raises(em.EmError, match=message):
        em.read_geometries(sized(tmp_path, sizes, body))
    with pytest.raises(em.EmError, match="cannot read"):
        em.read_geometries(tmp_path / "none.csv")


def test_without_the_group_the_error_names_it(monkeypatch, capsys):
    monkeypatch.setitem(sys.modules, "gds2palace", None)
    with pytest.raises(em.EmError, match="the optional group 'em' is not installed"):
        em.modules()
    assert em.main(["--folder", "/nonexistent/em"]) == 2
    assert "make em" in capsys.readouterr().err


def test_drawing_has_the_top_layers_and_the_port(tmp_path):
    import klayout.db as db

    length, width = em.draw(em.geometries()[0], tmp_path / "spiral_ct.gds")
    assert (length, width) == (pytest.approx(14.0), pytest.approx(8.0))
    layout = db.Layout()
    layout.read(str(tmp_path / "spiral_ct.gds"))
    layers = sorted((info.layer, info.datatype) for info in layout.layer_infos()
                    if not layout.top_cell().shapes(layout.layer(info)).is_empty())
    assert layers == [(126, 0), (133, 0), (134, 0), (em.PORT_LAYER, 0)]


def test_geometry_the_generator_refuses_fails(tmp_path):
    with pytest.raises(em.EmError, match=r"tight \(w = 8 um.*\): diameter 20 um is too small"):
        em.draw(em.Geometry("tight", 8.0, 3.0, 20.0, 2), tmp_path / "tight.gds")


@pytest.mark.parametrize("script, message", [
    ("exit 3", "palace exited with 3"),
    ("exit 0", "palace wrote no"),
], ids=["exit", "no output"])
def test_palace_that_fails_fails(tmp_path, monkeypatch, script, message):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    palace = bin_folder / "palace"
    palace.write_text(f"#!/bin/sh\n{script}\n")
    palace.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    config = tmp_path / "model" / "config.json"
    config.parent.mkdir()
    config.write_text('{"Problem": {"Output": "output/spiral_ct"}}')
    with pytest.raises(em.EmError, match=message):
        em.solve(config)
