import os
import random
import subprocess
from pathlib import Path

import pytest

from howspark import extract

FIXTURES = Path(__file__).resolve().parent / "fixtures"
KIT = (FIXTURES / "kit_lvs_inductor3.cir").read_text()
# the kit's small probe spiral lies outside the EM table's family, so the whole run takes spiral_ct's sizes
SOLVED = KIT.replace("w=2u s=2.097u d=25.866u", "w=8u s=3u d=120u")
MAGIC = (FIXTURES / "magic_spiral.spice").read_text()
PORTS = ["LA", "LC", "LB", "SUB"]


def test_kit_deck_sizes_are_read():
    (inductor,) = extract.kit_inductors(KIT)
    assert inductor.nodes == ["LA", "LC", "LB", "$1"]
    assert inductor.sizes == pytest.approx({"w": 2e-6, "s": 2.097e-6, "d": 25.866e-6, "nr_r": 2})


def test_magic_capacitance_is_read():
    capacitors = extract.magic_capacitors(MAGIC)
    assert extract.spiral_capacitance(capacitors, {"substrate": {"SUB"}}) == pytest.approx(2.73802e-15, rel=1e-6, abs=0)


def test_written_netlist_spreads_the_capacitance_over_the_terminals():
    (inductor,) = extract.kit_inductors(KIT)
    text = extract.write("spiral_ct", PORTS, inductor, 4e-15)
    assert ".subckt spiral_ct LA LC LB SUB" in text
    assert "XL1 LA LC LB SUB inductor3 w=2e-06 s=2.097e-06 d=2.5866e-05 nr_r=2 shunt=0" in text
    caps = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("C")}
    assert caps == pytest.approx({"LA": 1e-15, "LC": 2e-15, "LB": 1e-15}, rel=1e-6, abs=0)


def test_port_order_follows_the_schematic():
    (inductor,) = extract.kit_inductors(KIT)
    text = extract.write("spiral_ct", ["SUB", "LB", "LA", "LC"], inductor, 4e-15)
    assert ".subckt spiral_ct SUB LB LA LC" in text
    assert "XL1 LA LC LB SUB inductor3" in text


@pytest.mark.parametrize("ports", [["LA", "LB", "SUB"], ["LA", "LC", "LB", "SUB", "VDD"], ["LA", "LC", "LX", "SUB"]])
def test_wrong_ports_fail(ports):
    (inductor,) = extract.kit_inductors(KIT)
    with pytest.raises(extract.ExtractError, match="not LA, LC, LB and one substrate port"):
        extract.write("spiral_ct", ports, inductor, 4e-15)


@pytest.mark.parametrize("old, new, message", [
    (" nr_r=2", "", "has no nr_r"),
    ("s=2.097u", "s=2.O97u", "not a number"),
    ("d=25.866u", "d=25.866q", "unknown unit"),
])
def test_garbled_kit_netlist_fails(old, new, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.kit_inductors(KIT.replace(old, new))


def test_magic_output_cut_short_fails():
    with pytest.raises(extract.ExtractError, match="did not finish"):
        extract.magic_capacitors(MAGIC.replace(".ends", ""))


def test_magic_output_with_a_garbled_value_fails():
    with pytest.raises(extract.ExtractError, match="not a number"):
        extract.magic_capacitors(MAGIC.replace("2.73802f", "2.7x3802f"))


def test_coupling_between_two_nets_fails():
    capacitors = [("LA", "sub", 1e-15), ("LA", "VDD", 2e-15)]
    with pytest.raises(extract.ExtractError, match="neither is substrate"):
        extract.spiral_capacitance(capacitors, {"substrate": {"SUB"}})


def test_no_substrate_capacitance_fails():
    with pytest.raises(extract.ExtractError, match="no capacitance to substrate"):
        extract.spiral_capacitance([("sub", "SUB", 1e-15)], {"substrate": {"SUB"}})


def test_missing_inputs_fail(tmp_path, capsys):
    code = extract.main(["spiral_ct", "--gds", str(tmp_path / "none.gds"), "--schematic", str(tmp_path / "x.spice"),
                         "--out", str(tmp_path / "out.spice"), "--folder", str(tmp_path / "run")])
    assert code == 2
    assert "none.gds: no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text", ["2m", "2M", "0.002", "2e-3"])
def test_milli_suffix(text):
    assert extract.number(text, "C1") == pytest.approx(2e-3, rel=1e-12)


def test_capacitor_line_of_three_words_fails():
    with pytest.raises(extract.ExtractError, match="cannot read 'C0 LA sub'"):
        extract.magic_capacitors(".subckt probe\nC0 LA sub\n.ends\n")


# bad input to the whole run, with the kit's deck and Magic stood in

SCHEMATIC = ".subckt spiral_ct LA LC LB SUB\n.ends\n"


def arguments(tmp_path, schematic=SCHEMATIC.encode()):
    from howspark.layout.base import new_layout, rect

    layout = new_layout()
    rect(layout.create_cell("spiral_ct"), "TopMetal2", 0, 0, 10, 10)
    layout.write(str(tmp_path / "spiral_ct.gds"))
    (tmp_path / "spiral_ct.spice").write_bytes(schematic)
    return ["spiral_ct", "--gds", str(tmp_path / "spiral_ct.gds"), "--schematic", str(tmp_path / "spiral_ct.spice"),
            "--out", str(tmp_path / "out.spice"), "--folder", str(tmp_path / "run")]


def stand_in(lvs_writes=True, magic_writes=True, magic_finishes=True, deck=SOLVED):
    def run(command, folder, log, timeout):
        folder.mkdir(parents=True, exist_ok=True)
        if command[0] == "magic":
            if magic_writes:
                (folder / "spiral_ct.magic.spice").write_text(MAGIC)
            status = "EXTRACT DONE" if magic_finishes else "EXTRACT FAILED"
            return subprocess.CompletedProcess(command, 0, status + "\n", "")
        if lvs_writes:
            (folder / "lvs").mkdir(exist_ok=True)
            (folder / "lvs" / "spiral_ct_extracted.cir").write_text(deck)
        return subprocess.CompletedProcess(command, 0, "", "")
    return run


def old_file(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (0, 0))


@pytest.mark.parametrize("schematic", [
    random.Random(8).randbytes(2000),
    SCHEMATIC.replace("\n.ends", "\n* r\xe9sum\xe9\n.ends").encode("latin-1"),
], ids=["random bytes", "one Latin-1 byte"])
def test_unreadable_schematic_fails(tmp_path, capsys, monkeypatch, schematic):
    monkeypatch.setattr(extract, "run", stand_in())
    code = extract.main(arguments(tmp_path, schematic))
    assert code == 2
    assert f"{tmp_path / 'spiral_ct.spice'}: " in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_another_cells_netlist_in_the_run_folder_is_not_read(tmp_path, monkeypatch):
    old_file(tmp_path / "run" / "lvs" / "tank_extracted.cir", SOLVED.replace("w=8u", "w=9u"))
    monkeypatch.setattr(extract, "run", stand_in())
    assert extract.main(arguments(tmp_path)) == 0
    assert " w=8e-06 " in (tmp_path / "out.spice").read_text()


def test_spiral_outside_the_solved_family_is_not_written(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(extract, "run", stand_in(deck=KIT))
    assert extract.main(arguments(tmp_path)) == 2
    err = capsys.readouterr().err
    assert "L$1: spiral: w = 2 um, s = 2.097 um, d = 25.866 um, 2 turns lies outside" in err
    assert "`make em`" in err
    assert not (tmp_path / "out.spice").exists()


def test_deck_that_writes_nothing_beside_an_old_netlist_fails(tmp_path, capsys, monkeypatch):
    old_file(tmp_path / "run" / "lvs" / "spiral_ct_extracted.cir", KIT)
    old_file(tmp_path / "out.spice", "* old netlist\n")
    monkeypatch.setattr(extract, "run", stand_in(lvs_writes=False))
    assert extract.main(arguments(tmp_path)) == 2
    assert "the kit's LVS deck wrote no netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("writes", [False, True], ids=["old netlist left", "netlist written"])
def test_magic_failure_fails(tmp_path, capsys, monkeypatch, writes):
    old_file(tmp_path / "run" / "spiral_ct.magic.spice", MAGIC)
    monkeypatch.setattr(extract, "run", stand_in(magic_writes=writes, magic_finishes=False))
    assert extract.main(arguments(tmp_path)) == 2
    assert "Magic did not extract spiral_ct" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


# the netlist that make writes for spiral_ct

ROOT = Path(__file__).resolve().parents[1]


def built(path):
    path = ROOT / path
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make` writes it")
    return path.read_text()


def instance_sizes(text):
    (line,) = [line for line in text.splitlines() if " inductor3 " in line]
    return {key: extract.number(value, line) for key, _, value in
            (word.partition("=") for word in line.split()) if key in extract.SIZES}


def test_written_devices_match_the_schematic():
    own = built("build/own/spiral_ct.spice")
    schematic = built("build/spice/spiral_ct.spice")
    assert sum(" inductor3 " in line for line in own.splitlines()) == 1
    assert instance_sizes(own) == pytest.approx(instance_sizes(schematic), rel=0.01)
    assert "shunt=0" in own
    assert extract.schematic_ports(own, "spiral_ct") == extract.schematic_ports(schematic, "spiral_ct")


def test_written_netlist_holds_all_of_magics_capacitance():
    own = built("build/own/spiral_ct.spice")
    magic = built("build/own/spiral_ct/spiral_ct.magic.spice")
    written = sum(float(line.split()[3]) for line in own.splitlines() if line.startswith("C"))
    found = extract.spiral_capacitance(extract.magic_capacitors(magic), {"substrate": {"SUB"}})
    assert written * 1e15 == pytest.approx(found * 1e15, rel=1e-4, abs=0)


def test_magic_capacitance_agrees_with_the_model_shunt():
    from howspark import cells, spiral

    magic = built("build/own/spiral_ct/spiral_ct.magic.spice")
    found = extract.spiral_capacitance(extract.magic_capacitors(magic), {"substrate": {"SUB"}})
    model = sum(spiral.shunt_capacitance(cells.SPIRAL_WIDTH * 1e-6, cells.SPIRAL_SPACE * 1e-6,
                                         cells.SPIRAL_DIAMETER * 1e-6, cells.SPIRAL_TURNS))
    assert found * 1e15 == pytest.approx(model * 1e15, rel=0.3, abs=0)


def test_fill_blockers_are_left_out_of_magics_copy(tmp_path):
    import klayout.db as db

    from howspark.kit import kit
    from howspark.layout.base import new_layout, rect

    layout = new_layout()
    top = layout.create_cell("plate")
    rect(top, "TopMetal2", 0, 0, 10, 10)
    rect(top, "TopMetal2.nofill", -5, -5, 15, 15)
    rect(top, "Metal1.nofill", -5, -5, 15, 15)
    layout.write(str(tmp_path / "plate.gds"))

    copy = db.Layout()
    copy.read(str(extract.strip_fill_blockers(tmp_path / "plate.gds", tmp_path / "copy.gds")))
    kept = {kit_name for kit_name, number in kit().layers.items()
            if any((copy.get_info(index).layer, copy.get_info(index).datatype) == number
                   and not copy.top_cell().shapes(index).is_empty() for index in copy.layer_indexes())}
    assert "TopMetal2.drawing" in kept
    assert not {"TopMetal2.nofill", "Metal1.nofill"} & kept


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(extract.ExtractError, match="cannot read"):
        extract.strip_fill_blockers(garbled, tmp_path / "copy.gds")
