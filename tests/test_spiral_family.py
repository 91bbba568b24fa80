"""The spiral model answers only inside the family of geometries that the EM table solved."""

import re
from pathlib import Path

import pytest

from howspark import cells, em, spiral
from howspark.sizing import pulser, tank

ROOT = Path(__file__).resolve().parents[1]
UNSOLVED = (12e-6, 3e-6, 200e-6, 2)
WIDE = pulser.variant(spiral=(12.0, 3.0, 200.0, 2))
GUARDED = [
    ("inductance", lambda sizes, **options: spiral.inductance(*sizes, **options)),
    ("halves", lambda sizes, **options: spiral.halves(*sizes, **options)),
    ("resistance", lambda sizes, **options: spiral.resistance(*sizes, **options)),
    ("quality", lambda sizes, **options: spiral.quality(*sizes, 8e9, **options)),
    ("impedance", lambda sizes, **options: spiral.impedance(*sizes, 8e9, **options)),
    ("shunt_capacitance", lambda sizes, **options: spiral.shunt_capacitance(*sizes, **options)),
]
NAMES = [name for name, _ in GUARDED]
CALLS = [call for _, call in GUARDED]
ROWS = "geometry,metal,mesh_um,f_ghz,r_ohm,l_nh,q\n" + "".join(
    f"{name},{metal},3,8,3.0,1.4,20.0\n" for name in ("spiral_ct", "pulser", "wide") for metal in ("surface", "volume"))
SIZES = ("# spiral_ct: w = 8 um, s = 3 um, d = 120 um, 2 turns; pulser: w = 8 um, s = 3 um, d = 161 um, 2 turns; "
         "wide: w = 12 um, s = 3 um, d = 200 um, 4 turns\n")


def table(tmp_path, sizes=SIZES, rows=ROWS):
    path = tmp_path / "spiral_em.csv"
    path.write_text("# generated\n" + sizes + rows)
    return path


# the family

def test_committed_table_solves_two_turns_of_8_um_at_3_um_from_120_to_161_um():
    assert spiral.family() == (spiral.Family(width=8000, space=3000, turns=2, smallest=120000, largest=161000),)
    assert spiral.family()[0].describe() == "w = 8 um, s = 3 um, 2 turns, d from 120 to 161 um"


def test_family_groups_the_table_by_width_spacing_and_turns(tmp_path):
    assert spiral.family(table(tmp_path)) == (spiral.Family(8000, 3000, 2, 120000, 161000),
                                              spiral.Family(12000, 3000, 4, 200000, 200000))


@pytest.mark.parametrize("sizes", [
    (8e-6, 3e-6, 120e-6, 2),
    (8e-6, 3e-6, 161e-6, 2),
    (8e-6, 3e-6, 140.5e-6, 2),
    (8e-6, 3e-6, 161.0004e-6, 2),
    (7.9999999999e-6, 3.0000000001e-6, 1.2e-4, 2.0),
    ("8e-6", "3e-6", "161e-6", "2"),
], ids=["smallest", "largest", "between", "under a nanometre over", "float noise", "text"])
def test_sizes_inside_the_family_pass(sizes):
    assert spiral.solved(*sizes) == spiral.check(*sizes)


@pytest.mark.parametrize("sizes", [
    (8e-6, 3e-6, 161.005e-6, 2),
    (8e-6, 3e-6, 119.995e-6, 2),
    (8e-6, 3.005e-6, 140e-6, 2),
    (8.005e-6, 3e-6, 140e-6, 2),
    (8e-6, 3e-6, 140e-6, 4),
    UNSOLVED,
], ids=["a grid step over", "a grid step under", "spacing", "width", "turns", "12 um at 200 um"])
def test_sizes_outside_the_family_fail(sizes):
    with pytest.raises(spiral.SpiralError, match="make em"):
        spiral.solved(*sizes)


def test_bad_sizes_fail_as_bad_sizes_before_the_family():
    with pytest.raises(ValueError, match="w = 0.0 is not above zero") as error:
        spiral.solved(0.0, 3e-6, 120e-6, 2)
    assert not isinstance(error.value, spiral.SpiralError)


# the model at 12 um and 200 um

@pytest.mark.parametrize("call", CALLS, ids=NAMES)
def test_a_12_um_track_at_200_um_is_refused(call):
    with pytest.raises(spiral.SpiralError) as error:
        call(UNSOLVED)
    message = str(error.value)
    assert "`make em`" in message
    assert "w = 12 um, s = 3 um, d = 200 um, 2 turns" in message
    assert "w = 8 um, s = 3 um, 2 turns, d from 120 to 161 um" in message
    assert isinstance(error.value, ValueError)


@pytest.mark.parametrize("call", CALLS, ids=NAMES)
def test_an_untrusted_call_answers_outside_the_family(call):
    assert call(UNSOLVED, trusted=False)


def test_published_expressions_answer_outside_the_family():
    published = spiral.inductance(*UNSOLVED, spiral.MOHAN)
    assert published == pytest.approx(spiral.inductance(*UNSOLVED, trusted=False) * 1.07 / spiral.C1_FIT, rel=1e-12)
    assert spiral.wheeler(*UNSOLVED) > 0


def test_a_table_that_solved_the_geometry_lets_the_model_answer(tmp_path, monkeypatch):
    wide = (12e-6, 3e-6, 200e-6, 4)
    with pytest.raises(spiral.SpiralError):
        spiral.inductance(*wide)
    monkeypatch.setattr(spiral, "EM_TABLE", table(tmp_path))
    assert spiral.inductance(*wide) == spiral.inductance(*wide, trusted=False)


# a table that cannot be read

@pytest.mark.parametrize("sizes, rows, message", [
    (None, None, "cannot read"),
    (SIZES, ROWS.replace("q\n", "quality\n"), "the header is not"),
    ("", ROWS, "no line of solved sizes"),
    (SIZES.replace("wide: ", "narrow: "), ROWS, "rows for wide but no sizes"),
    (SIZES.replace("d = 200 um", "d = 2OO um"), ROWS, "'2OO' is not a size"),
], ids=["missing", "garbled header", "no sizes", "rows unsized", "garbled size"])
def test_missing_or_garbled_table_fails(tmp_path, monkeypatch, sizes, rows, message):
    path = tmp_path / "none.csv" if sizes is None else table(tmp_path, sizes, rows)
    monkeypatch.setattr(spiral, "EM_TABLE", path)
    for call in CALLS:
        with pytest.raises(spiral.SpiralError, match=message) as error:
            call((8e-6, 3e-6, 120e-6, 2))
        assert "`make em`" in str(error.value) and str(path) in str(error.value)


# the sizing's tank

def test_schematic_with_an_unsolved_spiral_is_refused():
    with pytest.raises(spiral.SpiralError, match="make em"):
        pulser.schematic(WIDE)


def test_tank_benches_with_an_unsolved_spiral_are_refused(tmp_path):
    with pytest.raises(spiral.SpiralError, match="make em"):
        tank.params(WIDE, "tt", 0, 8e9, 1e-3)
    for study in (lambda: tank.estimate(tmp_path, "tt", 0, 12e-3, tank=WIDE),
                  lambda: tank.loss(tmp_path, "tt", 0, 8e9, tank=WIDE)):
        with pytest.raises(spiral.SpiralError, match="make em"):
            study()
    assert list(tmp_path.iterdir()) == []


# every spiral that a schematic or a netlist holds

def schematic_spirals(path):
    """(where, {size: text}) of every inductor3 symbol in an xschem schematic."""
    found = []
    text = path.read_text()
    for match in re.finditer(r"^C \{[^}]*inductor3\.sym\} [^{\n]*\{", text, re.M):
        end = match.end()
        quoted = False
        while end < len(text) and (quoted or text[end] != "}"):
            quoted ^= text[end] == '"' and text[end - 1] != "\\"
            end += 1
        # the format attribute quotes w=@w and the like, which are no sizes
        attributes = re.sub(r'\w+="(?:[^"\\]|\\.)*"', "", text[match.end():end])
        pairs = dict(re.findall(r"(\w+)=(\S+)", attributes))
        found.append((f"xschem/{path.name} {pairs.get('name', '?')}", {key: pairs.get(key) for key in spiral.SIZES}))
    return found


def netlist_spirals(text, source, values=None):
    """(where, {size: text}) of every inductor3 instance in SPICE text, with {name} taken from values."""
    from howspark import netlist
    from howspark.extract import lines

    found = []
    for line in lines(text):
        words = netlist.EQUALS.sub("=", line).split()
        names = [word for word in words if "=" not in word]
        # xschem writes an X line and the kit's deck an L line, each with four nets before the model
        if words[0][0].lower() not in "xl" or len(names) != 6 or names[5].lower() != "inductor3":
            continue
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        sizes = {}
        for key in spiral.SIZES:
            value = params.get(key)
            if value is not None and value.startswith("{"):
                value = (values or {}).get(value.strip("{}"), value)
            sizes[key] = value
        found.append((f"{source} {words[0]}", sizes))
    return found


def file_spirals(folder, pattern, values=None):
    return [entry for path in sorted((ROOT / folder).glob(pattern))
            for entry in netlist_spirals(path.read_text(), f"{folder}/{path.name}", values)]


def every_spiral():
    """{source: [(where, {size: text})]} of every spiral that a schematic, netlist, bench or the sizing holds."""
    from howspark.sizing import bench

    # the tank bench's spiral takes the sizes that the sizing writes into its header
    header = tank.params(pulser.CHOSEN, "tt", 0, 8e9, 1e-3)
    values = dict(pair.split("=") for pair in header.split()[1:])
    width, space, diameter, turns = pulser.CHOSEN.spiral
    return {
        "schematics": [entry for path in sorted((ROOT / "xschem").glob("*.sch")) for entry in schematic_spirals(path)],
        "netlists": file_spirals("build/spice", "*.spice"),
        "extracted": file_spirals("build/own", "*.spice"),
        "models": file_spirals("models", "*"),
        "benches": file_spirals("benches", "*.sp", values)
                   + netlist_spirals(bench.TANK, "howspark.sizing.bench TANK"),
        "sizing": [("howspark.sizing.pulser CHOSEN", {"w": f"{width}u", "s": f"{space}u", "d": f"{diameter}u",
                                                       "nr_r": str(turns)})],
    }


def built(path):
    path = ROOT / path
    if not path.is_file():
        pytest.fail(f"{path} is missing; `make` writes it")
    return path


def test_every_schematic_with_a_spiral_was_netlisted_and_extracted():
    owned = re.search(r"^OWN := (.*)$", (ROOT / "Makefile").read_text(), re.M).group(1).split()
    schematics = {path.stem for path in (ROOT / "xschem").glob("*.sch") if schematic_spirals(path)}
    assert {"spiral_ct", "uwb_pulser"} <= schematics
    assert set(owned) <= schematics
    for cell in schematics:
        count = len(schematic_spirals(ROOT / "xschem" / f"{cell}.sch"))
        assert len(netlist_spirals(built(f"build/spice/{cell}.spice").read_text(), cell)) == count
    for cell in owned:
        assert len(netlist_spirals(built(f"build/own/{cell}.spice").read_text(), cell)) == 1


def test_every_spiral_drawn_netlisted_or_sized_lies_in_the_solved_family():
    from howspark.extract import ExtractError, number

    found = every_spiral()
    assert [source for source, entries in found.items() if not entries] == ["models"]
    outside = []
    for where, sizes in (entry for entries in found.values() for entry in entries):
        try:
            metres = [number(sizes[key] or "", f"{where}: {key}") for key in spiral.SIZES[:3]]
            spiral.solved(*metres, sizes["nr_r"])
        except (ValueError, ExtractError) as error:
            outside.append(f"{where}: {error}")
    assert outside == []


def test_spiral_ct_and_the_pulser_spiral_are_both_rows_of_the_table():
    def nanometres(width, space, diameter, turns):
        return tuple(spiral.nanometres(size * 1e-6) for size in (width, space, diameter)) + (turns,)

    solved = {nanometres(*geometry.sizes) for geometry in em.read_geometries(spiral.EM_TABLE)}
    drawn = nanometres(cells.SPIRAL_WIDTH, cells.SPIRAL_SPACE, cells.SPIRAL_DIAMETER, cells.SPIRAL_TURNS)
    assert drawn in solved
    assert nanometres(*pulser.CHOSEN.spiral) in solved
