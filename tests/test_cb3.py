"""The CB3 study: its two ways to C_eff, the chosen candidate and RB against the kit's numbers,
the corner picking and the study's failures."""

from pathlib import Path

import pytest

from conftest import python, python_into_full_stdout
from howspark import models, rfextract, sim
from howspark.sizing import cb3, equations

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return cb3.run(tmp_path_factory.mktemp("cb3"))


@pytest.fixture(scope="module")
def table(results):
    return cb3.summary(results)


@pytest.mark.parametrize("name", [entry.name for entry in cb3.CANDIDATES])
def test_charge_and_integrated_small_signal_agree(results, name):
    # the ramp's charge against the trapezoid sum of 35 small-signal points
    found = results["tt"]
    assert found[f"{name}_ceff_ff"] == pytest.approx(found[f"{name}_ceff_cv_ff"], rel=0.02)


def junction_charge(area, edge, swing, points=17):
    """Charge in fC of the borrowed well junction (rfextract.well_junction) from 0 to swing volts."""
    step = swing / (points - 1)
    caps = []
    for index in range(points):
        junction = rfextract.well_junction(bias=index * step)
        caps.append(junction.area * area + junction.edge * edge)
    return (sum(caps) - (caps[0] + caps[-1]) / 2) * step * 1e15


def test_chosen_ceff_against_the_oxide(results):
    chosen = cb3.candidate(cb3.CHOSEN)
    assert chosen.kind == "nmos" and not chosen.well
    oxide = models.oxide_capacitance("nmos", "tt") * chosen.area

    # The channel inverts once the gate is some 0.35 V above source, drain and body. Below that
    # the gate sees depletion and overlap, about a sixth of the oxide, above it the inversion
    # layer at 70 percent of the oxide, as mos_cap gives in strong inversion.
    threshold = 0.35
    hand = oxide * (threshold / 6 + 0.7 * (cb3.SWING - threshold)) / cb3.SWING
    assert 0.75 * hand < results["tt"][f"{chosen.name}_ceff_ff"] < 1.3 * hand


def test_well_candidate_ceff_against_the_oxide_and_junction(results):
    well_candidate = cb3.candidate("pmos_well")
    oxide = models.oxide_capacitance("pmos", "tt") * well_candidate.area
    threshold = 0.35
    gate = oxide * (threshold / 6 + 0.7 * (cb3.SWING - threshold))
    width, length = cb3.comb_well(well_candidate.fingers)
    well = junction_charge(width * length, 2 * (width + length), cb3.SWING)
    hand = (gate + well) / cb3.SWING
    assert 0.75 * hand < results["tt"]["pmos_well_ceff_ff"] < 1.3 * hand


def test_mim_ceff_against_its_area_capacitance(results):
    mim = cb3.candidate("mim")
    side = mim.side * 1e-6
    for corner, kit_corner in (("tt", "typ"), ("slow", "wcs"), ("fast", "bcs")):
        hand = models.cmim(kit_corner).capacitance(side, side) * 1e15
        assert results[corner]["mim_ceff_ff"] == pytest.approx(hand, rel=0.01)


def rppd_at(corner_name):
    entry = sim.corner(corner_name)
    resistor = models.rppd(cb3.RB_WIDTH, cb3.RB_LENGTH, entry.get("res", "typ"))
    source = models.models_folder() / models.RESISTORS
    card = models.card(source, "res_rppd")
    tc1, tc2, tc1rc = (float(card[name]) for name in ("tc1", "tc2", "tc1rc"))
    rise = entry["temp"] - 27
    body = resistor.sheet * resistor.length / resistor.width * (1 + tc1 * rise + tc2 * rise**2)
    return body + 2 * resistor.head * (1 + tc1rc * rise)


def test_rb_against_the_kit(results):
    # the r3_cmc body and head resistances with their temperature coefficients about 27 C
    for corner in cb3.CORNERS:
        assert results[corner]["rb_ohm"] == pytest.approx(rppd_at(corner), rel=0.005)
    assert 2900 < results["tt"]["rb_ohm"] < 3100


def test_cmim_moves_tau2_as_the_architecture_expects(table):
    assert table["mim"]["slow"]["rc_ratio"] == pytest.approx(1.235, rel=0.02)
    assert table["mim"]["fast"]["rc_ratio"] == pytest.approx(0.80, rel=0.02)


def test_the_chosen_candidate_moves_least(table):
    # against cap_cmim and the gate on the base, in RB C_eff and in the charging time itself
    chosen = cb3.CHOSEN
    for figure in ("rc_ratio", "t90_ratio"):
        for other in ("mim", "pmos_gate"):
            assert abs(cb3.worst(table, chosen, figure) - 1) < abs(cb3.worst(table, other, figure) - 1)
    # and no part of it lies outside the kit's models, as the pmos's n-well junction would
    assert not cb3.candidate(chosen).well


def test_gate_on_the_base_follows_rppd(table):
    # short of accumulation its capacitance rises with temperature, as RB does
    assert table["pmos_gate"]["slow"]["ceff_ratio"] > 1 > table["pmos_gate"]["fast"]["ceff_ratio"]
    assert table[cb3.CHOSEN]["slow"]["ceff_ratio"] < 1 < table[cb3.CHOSEN]["fast"]["ceff_ratio"]


@pytest.mark.parametrize("ratios, expected", [
    ({"tt": 1.0, "slow": 1.2, "fast": 0.9}, 1.2),
    ({"tt": 1.0, "fast": 0.9, "slow": 1.2}, 1.2),
    ({"tt": 1.0, "slow": 1.1, "fast": 0.8}, 0.8),
    ({"tt": 1.0, "fast": 0.8, "slow": 1.1}, 0.8),
    # 0.8 lies farther from 1 than 1.2 on a ratio's scale
    ({"slow": 1.2, "fast": 0.8}, 0.8),
    ({"fast": 0.8, "slow": 1.2}, 0.8),
])
def test_farthest_picks_the_corner_farthest_from_tt(ratios, expected):
    assert cb3.farthest(ratios) == expected


@pytest.mark.parametrize("slow, fast, expected", [(1.15, 0.95, 1.15), (1.05, 0.85, 0.85)])
def test_worst_reads_each_candidate_alone(slow, fast, expected):
    table = {"a": {"tt": {"t90_ratio": 1.0}, "slow": {"t90_ratio": slow}, "fast": {"t90_ratio": fast}},
             "b": {"tt": {"t90_ratio": 1.0}, "fast": {"t90_ratio": slow}, "slow": {"t90_ratio": fast}}}
    assert cb3.worst(table, "a", "t90_ratio") == expected
    assert cb3.worst(table, "b", "t90_ratio") == expected


def test_farthest_of_nothing_fails():
    with pytest.raises(cb3.StudyError, match="no corner"):
        cb3.farthest({})


def test_summary_needs_tt(results):
    with pytest.raises(cb3.StudyError, match="no figures at tt"):
        cb3.summary({"slow": results["slow"]})


def test_size_for_tau2():
    per_um2 = 8.8e-15
    area = cb3.size_for(2e-9, 3000.0, 20e-15, per_um2)
    assert equations.tau2(3000.0, 20e-15, area * per_um2) == pytest.approx(2e-9, rel=1e-9, abs=0)
    with pytest.raises(cb3.StudyError, match="alone gives"):
        cb3.size_for(2e-9, 3000.0, 700e-15, per_um2)


def test_comb_well_is_the_drawn_one():
    gds = ROOT / "build" / "gds" / "mos_cap.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing; `make` writes it")
    area, edge = rfextract.wells(gds, "mos_cap")
    width, length = cb3.comb_well(8)
    assert width * length == pytest.approx(area, rel=1e-6)
    assert 2 * (width + length) == pytest.approx(edge, rel=1e-6)


def stand_in(tmp_path, lines):
    deck = tmp_path / "stand_in.sp"
    echoes = "".join(f'echo "{line}"\n' for line in lines)
    deck.write_text(f"* stand-in for the cb3 deck\nr1 a 0 1k\nv1 a 0 {{swing}}\n.control\nop\n{echoes}.endc\n.end\n")
    return deck


def test_a_missing_figure_fails(tmp_path):
    lines = [f"{name} = 1" for name in cb3.figure_names() if name != "pmos_well_t90_ps"]
    with pytest.raises(cb3.StudyError, match="corner tt: .* lacks pmos_well_t90_ps"):
        cb3.run(tmp_path, corners=("tt",), deck=stand_in(tmp_path, lines))


def test_a_garbled_figure_fails(tmp_path):
    lines = [f"{name} = {'6.5.2' if name == 'mim_ceff_ff' else '1'}" for name in cb3.figure_names()]
    with pytest.raises(cb3.StudyError, match=r"corner tt: .*mim_ceff_ff = 6\.5\.2 is no number"):
        cb3.run(tmp_path, corners=("tt",), deck=stand_in(tmp_path, lines))


@pytest.mark.parametrize("value", [0.0, -3.0, float("inf")])
def test_a_figure_at_or_below_zero_fails(value):
    found = dict.fromkeys(cb3.figure_names(), 1.0)
    found["nmos_gate_short_ff"] = value
    with pytest.raises(cb3.StudyError, match="corner slow: nmos_gate_short_ff = .* not a positive number"):
        cb3.check(found, "slow", "run.log")


def test_unknown_candidate_fails():
    with pytest.raises(cb3.StudyError, match="no CB3 candidate 'varactor'"):
        cb3.candidate("varactor")


# the command

def test_folder_that_is_a_file_fails(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    result = python("-m", "howspark.sizing.cb3", "--folder", taken)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip() == (f"cb3: error: {taken}: cannot be the run folder "
                                     f"(a file of that name is in the way)")
    assert taken.read_text() == "kept\n"


def test_folder_without_write_permission_fails(tmp_path):
    locked = tmp_path / "locked"
    locked.mkdir()
    locked.chmod(0o555)
    result = python("-m", "howspark.sizing.cb3", "--folder", locked, privileged=False)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip() == f"cb3: error: {locked}: cannot be the run folder (not writable)"
    assert list(locked.iterdir()) == []


def test_stdout_that_cannot_be_written_fails():
    script = ("import sys; from howspark.sizing import cb3; "
              "cb3.run = lambda folder: {corner: dict.fromkeys(cb3.figure_names(), 1.0) for corner in cb3.CORNERS}; "
              "sys.exit(cb3.main([]))")
    result = python_into_full_stdout("-c", script)
    assert result.returncode == 2
    assert result.stderr.strip() == "cb3: error: cannot write to standard output (No space left on device)"
