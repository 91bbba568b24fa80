"""tune_dac: the written schematic, the switch choice, the tree's logic, and hand calculations
of the static bench's step, output resistance and supply current."""

import pytest

from conftest import python, python_into_full_stdout
from howspark import sim
from howspark.sizing import dac, schematics
from howspark.sizing.schematics import ROOT


# written views

def test_committed_schematic_and_bench_are_the_written_ones():
    assert (ROOT / "xschem" / "tune_dac.sch").read_text() == schematics.render(dac.schematic())
    assert (ROOT / "benches" / "static.sp").read_text() == dac.static_deck()


def test_xschem_netlist_is_the_simulated_one(xschem_netlist):
    netlisted = xschem_netlist(ROOT / "xschem" / "tune_dac.sch")
    assert netlisted == sorted(schematics.spice(dac.schematic()).splitlines())


def test_ports_segments_and_dummies():
    written = dac.schematic()
    assert written.ports == ["vdd", "vss", "code0", "code1", "code2", "code3", "code4", "out"]
    resistors = [device for device in written.devices if device.model == "rppd"]
    active = [device for device in resistors if device.pins != {"P": "vss", "M": "vss"}]
    assert len(active) == 32 and len(resistors) == 32 + 2 * dac.COLUMNS
    assert {device.params["w"] for device in resistors} == {"1e-6"}
    assert {device.params["l"] for device in resistors} == {"10e-6"}
    # a string from vss to vdd, each segment one tap above the last
    assert [(device.pins["M"], device.pins["P"]) for device in active] == \
        [(dac.tap(index), dac.tap(index + 1)) for index in range(32)]


# switch choice

@pytest.mark.parametrize("low, high, expected", [
    (13, 13, "nmos"), (14, 14, "tg"), (12, 13, "nmos"), (12, 15, "tg"),
    (21, 21, "pmos"), (20, 20, "tg"), (20, 21, "tg"), (24, 31, "pmos"), (0, 31, "tg"), (0, 0, "nmos"),
])
def test_kind_just_either_side_of_each_threshold(low, high, expected):
    assert dac.kind(low, high) == expected


@pytest.mark.parametrize("low, high", [(-1, 3), (5, 4), (0, 32), (31, 32)])
def test_kind_refuses_a_range_outside_the_string(low, high):
    with pytest.raises(dac.DacError, match="not a range"):
        dac.kind(low, high)


def table(nmos, pmos):
    return {"nmos": list(nmos), "pmos": list(pmos)}


def ramp(edge, rising, low=1e3, high=1e6):
    """32 resistances, low up to tap edge and high after it (rising) or the reverse."""
    return [(low if index <= edge else high) if rising else (high if index < edge else low) for index in range(32)]


def test_choose_takes_the_worst_corner_in_either_order():
    good = table(ramp(15, True), ramp(18, False))
    bad = table(ramp(10, True), ramp(22, False))
    assert dac.choose({"a": good, "b": bad}) == (10, 22)
    assert dac.choose({"a": bad, "b": good}) == (10, 22)


def test_choose_at_and_just_past_the_limit():
    nmos = ramp(13, True)
    pmos = ramp(21, False)
    nmos[14] = dac.R_MAX          # at the limit passes
    pmos[20] = dac.R_MAX * 1.001  # just past it fails
    assert dac.choose({"tt": table(nmos, pmos)}) == (14, 21)


def test_choose_stops_at_the_first_tap_over_the_limit():
    nmos = ramp(13, True)
    nmos[5] = 2 * dac.R_MAX       # a bad tap low down ends the run, whatever follows
    assert dac.choose({"tt": table(nmos, ramp(21, False))})[0] == 4


@pytest.mark.parametrize("broken", [
    {},
    {"tt": {"nmos": [1.0] * 31, "pmos": [1.0] * 32}},
    {"tt": {"nmos": [1.0] * 32}},
    {"tt": {"nmos": [1.0] * 31 + [float("nan")], "pmos": [1.0] * 32}},
    {"tt": {"nmos": [1.0] * 31 + [-5.0], "pmos": [1.0] * 32}},
    {"tt": {"nmos": ["x"] * 32, "pmos": [1.0] * 32}},
    {"tt": "garbled"},
])
def test_choose_refuses_a_broken_table(broken):
    with pytest.raises(dac.DacError):
        dac.choose(broken)


def test_choose_fails_when_no_tap_passes():
    with pytest.raises(dac.DacError, match="bottom"):
        dac.choose({"tt": table([1e6] * 32, ramp(21, False))})


@pytest.fixture(scope="module")
def switch_table(tmp_path_factory):
    return dac.on_resistance(tmp_path_factory.mktemp("ron"))


def test_committed_thresholds_are_the_characterised_ones(switch_table):
    assert dac.choose(switch_table) == (dac.NMOS_TAP_MAX, dac.PMOS_TAP_MIN)


# the tree's logic

def conducting(code):
    """Taps that reach out when the switches are set for code, by walking the tree."""
    level = {f"code{bit}": bool((code >> bit) & 1) for bit in range(dac.BITS)}
    level.update({f"cb{bit}": not (code >> bit) & 1 for bit in range(dac.BITS)})
    edges = []
    for device in dac.schematic().devices:
        if device.name.startswith(("MNI", "MPI")) or not device.name.startswith(("MN", "MP")):
            continue
        gate_high = level[device.pins["G"]]
        if gate_high == (device.model == "sg13_lv_nmos"):
            edges.append((device.pins["D"], device.pins["S"]))
    reached, frontier = {"out"}, ["out"]
    while frontier:
        net = frontier.pop()
        for a, b in edges:
            for here, there in ((a, b), (b, a)):
                if here == net and there not in reached:
                    reached.add(there)
                    frontier.append(there)
    return sorted(net for net in reached if net == "vss" or net.startswith("t"))


@pytest.mark.parametrize("code", range(32))
def test_each_code_connects_its_own_tap_alone(code):
    assert conducting(code) == [dac.tap(code)]


def test_selected_path_has_one_switch_per_level():
    for code in (0, 13, 14, 20, 21, 31):
        path = dac.selected_path(code)
        assert [name.split("_")[0] for name, _ in path] == ["1", "2", "3", "4", "5"]
    assert [sort for _, sort in dac.selected_path(0)][0] == "nmos"
    assert [sort for _, sort in dac.selected_path(31)][0] == "pmos"


# hand calculations against the static bench

SEGMENT_TT = 260 * 10 / 1.012 + 70     # the kit's rppd numbers: sheet, width bias and two heads


@pytest.fixture(scope="module")
def static_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("static")
    netlist = folder / "tune_dac.spice"
    netlist.write_text(schematics.spice(dac.schematic()))
    return dac.static(netlist, folder, "tt", deck=ROOT / "benches" / "static.sp")


def test_step_is_the_range_over_32(static_tt):
    vdd = sim.corner("tt")["vdd"]
    assert static_tt["lsb_mv"] == pytest.approx(vdd / 32 * 1e3, rel=0.005)
    assert static_tt["out_code31_v"] - static_tt["out_code0_v"] == pytest.approx(31 * vdd / 32, rel=0.005)
    assert static_tt["out_code0_v"] < 1e-3
    assert static_tt["monotonic"] == 1 and static_tt["dnl_max_lsb"] < 0.01


def test_supply_current_is_vdd_over_the_string(static_tt):
    vdd = sim.corner("tt")["vdd"]
    expected = vdd / (32 * SEGMENT_TT) * 1e6
    assert static_tt["isup_code0_ua"] == pytest.approx(expected, rel=0.03)
    assert static_tt["isup_code31_ua"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("code", [0, 31])
def test_output_resistance_is_the_string_plus_its_switches(static_tt, switch_table, code):
    switches = sum(switch_table["tt"]["pmos" if code >= dac.PMOS_TAP_MIN else "nmos"][code]
                   for _ in dac.selected_path(code))
    expected = dac.thevenin(code, SEGMENT_TT) + switches
    assert static_tt[f"rout_code{code}_kohm"] * 1e3 == pytest.approx(expected, rel=0.1)


def test_thevenin_by_hand():
    assert dac.thevenin(0, 1000) == 0
    assert dac.thevenin(16, 1000) == 8000
    assert dac.thevenin(31, 1000) == pytest.approx(968.75)
    with pytest.raises(dac.DacError):
        dac.thevenin(32, 1000)
    with pytest.raises(dac.DacError):
        dac.thevenin(3, 0)


@pytest.mark.parametrize("code", [-1, 32, 1.5, True, "3"])
def test_share_refuses_a_code_outside_five_bits(code):
    with pytest.raises(dac.DacError):
        dac.share(code)


def test_static_refuses_a_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(dac.DacError, match="no such netlist"):
        dac.static(tmp_path / "none.spice", tmp_path)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(dac.DacError, match="no subcircuit tune_dac"):
        dac.static(garbled, tmp_path)
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(sim.SimError):
        dac.static(binary, tmp_path)


# the command

def command(tmp_path, what, folder, **kwargs):
    netlist = tmp_path / "tune_dac.spice"
    netlist.write_text(schematics.spice(dac.schematic()))
    return python("-m", "howspark.sizing.dac", what, "--netlist", netlist, "--folder", folder, **kwargs)


@pytest.mark.parametrize("what", ["switches", "static"])
def test_folder_that_is_a_file_fails(tmp_path, what):
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    result = command(tmp_path, what, taken)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip() == f"dac: error: {taken / what}: cannot be the run folder (Not a directory)"
    assert taken.read_text() == "kept\n"


@pytest.mark.parametrize("what", ["switches", "static"])
def test_folder_without_write_permission_fails(tmp_path, what):
    locked = tmp_path / "locked"
    locked.mkdir()
    locked.chmod(0o555)
    result = command(tmp_path, what, locked, privileged=False)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip() == f"dac: error: {locked / what}: cannot be the run folder (Permission denied)"
    assert list(locked.iterdir()) == []


@pytest.mark.parametrize("what, stand_in", [
    ("switches", "dac.on_resistance = lambda folder, corners: "
                 "{corner: {'nmos': [1e3] * dac.CODES, 'pmos': [1e3] * dac.CODES} for corner in corners}"),
    ("static", "dac.static = lambda netlist, folder, corner: dict.fromkeys(dac.STATIC_FIGURES, 1.0)"),
], ids=["switches", "static"])
def test_stdout_that_cannot_be_written_fails(what, stand_in):
    script = f"import sys; from howspark.sizing import dac; {stand_in}; sys.exit(dac.main([{what!r}]))"
    result = python_into_full_stdout("-c", script)
    assert result.returncode == 2
    assert result.stderr.strip() == "dac: error: cannot write to standard output (No space left on device)"
