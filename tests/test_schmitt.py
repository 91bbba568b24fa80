"""The schmitt cell: written schematic, xschem netlist, tt figures against hand calculations, bad input."""

import re
from pathlib import Path

import pytest

from conftest import python, python_into_full_stdout
from howspark import models, sim
from howspark.sizing import schmitt
from howspark.sizing.schematics import render
from test_schematics import netlist

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 100e6
STUB = """* prints one figure only
r1 a 0 1k
.control
op
echo "rise_ps = 20"
.endc
.end
"""


def subcircuit(ports="in out vdd vss", drop=None, change=None):
    lines = [f".subckt schmitt {ports}"]
    for name, (nets, model, params) in schmitt.expected_lines().items():
        if name != drop:
            lines.append(" ".join([name, *nets, model, *(f"{key}={value}" for key, value in params.items())]))
    text = "\n".join(lines + [".ends"]) + "\n"
    return text.replace(*change) if change else text


def written(tmp_path, text, name="schmitt.spice"):
    path = tmp_path / name
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)
    return path


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return schmitt.study(tmp_path_factory.mktemp("schmitt"), corners=["tt"])["tt"]


# schematic and netlist

def test_schematic_writes_again_as_committed():
    assert render(schmitt.schematic()) == (ROOT / "xschem" / "schmitt.sch").read_text()


def test_schematic_netlists_to_the_subcircuit(tmp_path):
    text = netlist("schmitt", tmp_path)
    assert re.search(r"^\.subckt schmitt in out vdd vss$", text, re.M), text
    assert schmitt.read_netlist(tmp_path / "schmitt.spice") == schmitt.expected_lines()


def test_only_kit_devices_with_fingers_of_at_most_5_um():
    for device in schmitt.schematic().devices:
        assert device.model in ("sg13_lv_nmos", "sg13_lv_pmos")
        assert set(device.params) == {"w", "l", "ng", "m"}
        assert float(device.params["w"].rstrip("u")) / int(device.params["ng"]) <= 5


# figures at tt

def test_thresholds_straddle_half_supply_with_hysteresis(typical):
    half = sim.corner("tt")["vdd"] / 2
    assert typical["vt_plus_v"] > half > typical["vt_minus_v"]
    assert 50 < typical["hysteresis_mv"] < 200
    assert typical["hysteresis_mv"] == pytest.approx(1000 * (typical["vt_plus_v"] - typical["vt_minus_v"]), rel=1e-3)


def test_power_against_the_gate_oxide(typical):
    # Every gate in the cell is charged and discharged once a period. Cox W L overstates the gates
    # themselves, while overlap, drain junctions, the load's capacitance and the crowbar current
    # add to it; at tt the bench comes to 1.1 times the oxide alone.
    vdd = sim.corner("tt")["vdd"]
    oxide = sum(models.oxide_capacitance(device.kind) * device.width * schmitt.LENGTH
                for device in schmitt.TRANSISTORS) * 1e-15
    estimate = oxide * vdd**2 * FREQUENCY * 1e6
    assert 0.75 < typical["power_uw"] / estimate < 1.5


def test_pmos_on_resistance_against_the_kit_model(typical, tmp_path):
    pmos = schmitt.transistor(schmitt.OUTPUT_PMOS)
    deck = written(tmp_path, f"""* output pmos alone at the bench's high level
vdd vdd 0 {{vdd}}
vd d 0 {typical["high_v"]}
XM d 0 vdd vdd sg13_lv_pmos w={pmos.width}u l={schmitt.LENGTH}u ng={pmos.fingers} m=1
.control
op
let on_ohm = (v(vdd) - v(d)) / i(vd)
echo "on_ohm = $&on_ohm"
.endc
.end
""", "pmos.sp")
    model = sim.run(deck, [], tmp_path / "pmos", "tt")["on_ohm"]
    assert typical["pmos_on_ohm"] == pytest.approx(model, rel=0.02)


def test_targets_met_at_tt(typical):
    assert schmitt.misses({"tt": typical}) == []


# bad input

def test_missing_or_unreadable_netlist_fails(tmp_path):
    with pytest.raises(schmitt.StudyError, match="no such netlist"):
        schmitt.study(tmp_path, tmp_path / "none.spice", ["tt"])
    with pytest.raises(schmitt.StudyError, match="not a text file"):
        schmitt.study(tmp_path, written(tmp_path, b"\xff\xfe\x00schmitt"), ["tt"])


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "no subcircuit schmitt"),
    (subcircuit().replace(".ends\n", ""), "no subcircuit schmitt"),
    (subcircuit(ports="in out vss vdd"), r"ports \['in', 'out', 'vss', 'vdd'\]"),
    (subcircuit(change=("w=240u", "w=120u")), "XMP6"),
    (subcircuit(drop="XMN3"), "XMN3"),
    (subcircuit(change=("XMN1 n1 in vss vss sg13_lv_nmos", "XMN1 n1 in")), "cannot read the line"),
    (subcircuit().replace(".ends", "XMN7 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n.ends"), "XMN7"),
])
def test_garbled_or_stale_netlist_fails(tmp_path, text, message):
    with pytest.raises(schmitt.StudyError, match=message):
        schmitt.study(tmp_path, written(tmp_path, text), ["tt"])


def test_bad_corners_and_steps_fail(tmp_path):
    good = written(tmp_path, subcircuit())
    with pytest.raises(sim.SimError, match="no corner 'warm'"):
        schmitt.study(tmp_path, good, ["warm"])
    for corners in ("tt", []):
        with pytest.raises(schmitt.StudyError, match="not a list of corner names"):
            schmitt.study(tmp_path, good, corners)
    for refine in (0, 2.5, True):
        with pytest.raises(schmitt.StudyError, match="not a whole number"):
            schmitt.study(tmp_path, good, ["tt"], refine)


def test_missing_bench_or_figure_fails(tmp_path):
    good = written(tmp_path, subcircuit())
    with pytest.raises(schmitt.StudyError, match="no such bench"):
        schmitt.study(tmp_path, good, ["tt"], deck=tmp_path / "none.sp")
    stub = written(tmp_path, STUB, "stub.sp")
    with pytest.raises(schmitt.StudyError, match="no single line 'set refine = 1'"):
        schmitt.study(tmp_path, good, ["tt"], refine=10, deck=stub)
    with pytest.raises(schmitt.StudyError, match="printed no vt_plus_v"):
        schmitt.study(tmp_path, good, ["tt"], deck=stub)


# the command

def test_folder_that_is_a_file_fails(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    result = python("-m", "howspark.sizing.schmitt", "--netlist", written(tmp_path, subcircuit()), "--folder", taken)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip() == (f"schmitt: error: {taken}: cannot be the run folder "
                                     f"(a file of that name is in the way)")
    assert taken.read_text() == "kept\n"


def test_folder_without_write_permission_fails(tmp_path):
    locked = tmp_path / "locked"
    locked.mkdir()
    locked.chmod(0o555)
    result = python("-m", "howspark.sizing.schmitt", "--netlist", written(tmp_path, subcircuit()), "--folder", locked,
                    privileged=False)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip() == f"schmitt: error: {locked}: cannot be the run folder (not writable)"
    assert list(locked.iterdir()) == []


def test_stdout_that_cannot_be_written_fails():
    script = ("import sys; from howspark.sizing import schmitt; "
              "schmitt.study = lambda *args, **kwargs: {'tt': dict.fromkeys(schmitt.FIGURES, 1.0)}; "
              "sys.exit(schmitt.main([]))")
    result = python_into_full_stdout("-c", script)
    assert result.returncode == 2
    assert result.stderr.strip() == "schmitt: error: cannot write to standard output (No space left on device)"
