"""The spiral model answers only inside the family of geometries that the EM table solved."""

import pytest

from howspark import spiral
from howspark.sizing import pulser, tank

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
