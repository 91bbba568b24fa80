"""The pulse benches' own logic: signoff's settings, the rows a pulse must meet, and the prf and
sensitivity searches, with the simulations stood in for."""

import math
from pathlib import Path

import pytest

from conftest import python, python_into_full_stdout
from howspark import bench, sim

ROOT = Path(__file__).resolve().parents[1]


def environ(tmp_path, **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    found = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
             "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_SEED": ""}
    found.update(changes)
    return {key: value for key, value in found.items() if value is not None}


def test_settings_of_a_corner_and_a_sample(tmp_path):
    assert bench.settings(environ(tmp_path))["sample"] is False
    assert bench.settings(environ(tmp_path, SIGNOFF_SEED="7"))["sample"] is True
    assert bench.settings(environ(tmp_path))["vdd"] == 1.2


def test_settings_record_the_netlist_as_it_is_at_run_time(tmp_path):
    import hashlib

    settings = environ(tmp_path)
    bench.settings(settings)
    recorded = (tmp_path / "netlist.sha256").read_text().split()
    assert recorded == [hashlib.sha256(b"* cells\n").hexdigest(), "cells.spice"]
    Path(settings["SIGNOFF_NETLIST"]).write_text("* other cells\n")
    bench.settings(settings)
    assert (tmp_path / "netlist.sha256").read_text().split()[0] == hashlib.sha256(b"* other cells\n").hexdigest()


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR not set"),
    ({"SIGNOFF_VDD": "1,2"}, "no number"),
    ({"SIGNOFF_VDD": "-1.2"}, "SIGNOFF_VDD"),
    ({"SIGNOFF_VDD": "nan"}, "SIGNOFF_VDD"),
    ({"SIGNOFF_HEADER": "/nonexistent/header.spice"}, "no such file"),
])
def test_bad_settings_fail(tmp_path, changes, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.settings(environ(tmp_path, **changes))


def test_limits_are_the_locked_rows():
    rows = bench.limits(bench.PRF_ROWS["short"] + bench.PRF_ROWS["long_low"])
    assert rows["short_fwhm"] == ("fwhm_max_ps", None, 500)
    assert rows["short_vpp"] == ("vpp_min_mv", 200, None)
    assert rows["low_fwhm_min"] == ("fwhm_min_ps", 1500, None)
    assert rows["low_polarity"] == ("polarity", 1, None)
    with pytest.raises(bench.BenchError, match="no row nokit_row"):
        bench.limits(("nokit_row",))


def test_limits_of_a_garbled_file_fail(tmp_path):
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.limits(("short_vpp",), garbled)


ROWS = {"short_fwhm": ("fwhm_max_ps", None, 500), "short_vpp": ("vpp_min_mv", 200, None)}


@pytest.mark.parametrize("fwhm, vpp, missed", [
    (500, 200, []), (500.01, 200, ["short_fwhm"]), (500, 199.99, ["short_vpp"]), (600, 100, ["short_fwhm", "short_vpp"]),
])
def test_meets_at_and_just_past_each_limit(fwhm, vpp, missed):
    assert bench.meets({"fwhm_max_ps": fwhm, "vpp_min_mv": vpp}, ROWS) == missed


def test_meets_without_the_figure_fails():
    with pytest.raises(bench.BenchError, match="no figure vpp_min_mv"):
        bench.meets({"fwhm_max_ps": 300}, ROWS)


def test_sine_peak_for_an_available_power_by_hand():
    # -16 dBm = 25.1 uW available from 50 ohm: Vrms = sqrt(4 x 50 x 25.1 uW) = 70.9 mV, so 100.2 mV peak
    assert bench.sine_mv(-16) == pytest.approx(math.sqrt(4 * 50 * 10 ** -1.6 * 1e-3) * math.sqrt(2) * 1e3)
    assert bench.sine_mv(-16) == pytest.approx(100.2, abs=0.1)
    assert bench.sine_mv(-10) / bench.sine_mv(-16) == pytest.approx(10 ** 0.3)


@pytest.fixture
def stood_in(tmp_path, monkeypatch):
    """The DAC and the transients stood in for: passes() is answered by a rule per test."""
    monkeypatch.setattr(bench, "converter", lambda *args: {"dac_out_v": 0.0, "dac_rout_kohm": 3.5, "dac_supply_ua": 14})
    calls = []

    def use(rule):
        def passes(case, found, head, netlist, converted, rows, label, **trigger):
            calls.append((case, trigger))
            return rule(case, trigger)
        monkeypatch.setattr(bench, "passes", passes)
        return calls
    return environ(tmp_path), use


def test_prf_stops_at_the_first_failing_rate(stood_in):
    settings, use = stood_in
    limit = {"short": 1000, "long_low": 200}
    calls = use(lambda case, trigger: 1e3 / trigger["period_ns"] <= limit[case] * 1.001)
    found = bench.prf(settings)
    assert found == {"short_max_mhz": 1000, "long_max_mhz": 200}
    long_rates = [round(1e3 / trigger["period_ns"]) for case, trigger in calls if case == "long_low"]
    assert long_rates == [100, 200, 300]


def test_prf_with_no_rate_met_is_zero(stood_in):
    settings, use = stood_in
    use(lambda case, trigger: case == "short")
    assert bench.prf(settings) == {"short_max_mhz": 2000, "long_max_mhz": 0}


def test_prf_periods_are_whole_picoseconds(stood_in):
    settings, use = stood_in
    calls = use(lambda case, trigger: True)
    bench.prf(settings)
    periods = [trigger["period_ns"] for _, trigger in calls]
    assert all(abs(period * 1e3 - round(period * 1e3)) < 1e-9 for period in periods)
    assert 1.429 in periods and 0.667 in periods


@pytest.mark.parametrize("threshold", [-21.3, -8.2, -29.4])
def test_sens_bisects_to_the_resolution(stood_in, threshold):
    settings, use = stood_in
    use(lambda case, trigger: trigger["sine_mv"] >= bench.sine_mv(threshold))
    found = bench.sens(settings)
    assert found["min_input_at_bound"] == 0
    assert threshold <= found["min_input_dbm"] <= threshold + bench.SENS_RESOLUTION_DB


def test_sens_met_at_the_weakest_says_so(stood_in):
    settings, use = stood_in
    use(lambda case, trigger: True)
    assert bench.sens(settings) == {"min_input_dbm": bench.SENS_RANGE_DBM[0], "min_input_at_bound": 1}


def test_sens_missed_at_the_strongest_fails(stood_in):
    settings, use = stood_in
    use(lambda case, trigger: False)
    with pytest.raises(bench.BenchError, match="even at"):
        bench.sens(settings)


def test_unknown_case_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no pulse case"):
        bench.run("nokit", environ(tmp_path))


# signoff's run folder, stale waveforms and stdout

@pytest.mark.parametrize("kind, message", [("missing", "no such folder"), ("file", "not a folder")])
def test_run_folder_that_cannot_serve_fails(tmp_path, kind, message):
    folder = tmp_path / "run"
    if kind == "file":
        folder.write_text("kept\n")
    settings = environ(tmp_path, SIGNOFF_DIR=str(folder))
    with pytest.raises(bench.BenchError, match=f"SIGNOFF_DIR = {folder}: {message}"):
        bench.settings(settings)
    result = python("-m", "howspark.bench", "short", env=settings)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip() == f"bench: error: SIGNOFF_DIR = {folder}: {message}"
    if kind == "file":
        assert folder.read_text() == "kept\n"


def test_run_folder_without_write_permission_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    settings = environ(tmp_path, SIGNOFF_DIR=str(folder))
    folder.chmod(0o555)
    result = python("-m", "howspark.bench", "short", env=settings, privileged=False)
    assert result.returncode == 2
    assert result.stderr.strip() == f"bench: error: SIGNOFF_DIR = {folder}: not writable"


def test_stale_waveform_fails_the_transient(tmp_path, monkeypatch):
    from test_pulse import stand_in

    from howspark.sizing import pulse

    settings = bench.settings(environ(tmp_path, SIGNOFF_NETLIST=str(ROOT / "build" / "spice" / "uwb_pulser.spice")))
    converted = {"dac_out_v": 0.0, "dac_rout_kohm": 3.5, "dac_supply_ua": 14}
    head = "* tt\n.param vdd=1.2\n"
    netlist = Path(settings["SIGNOFF_NETLIST"])
    monkeypatch.setattr(pulse, "deck", lambda *args, **kwargs: stand_in())
    found = bench.transient("short", settings, head, netlist, converted, "pulse")
    assert found["peak_ghz"] == pytest.approx(7, abs=1e-9)
    monkeypatch.setattr(pulse, "deck", lambda *args, **kwargs: stand_in(write=False))
    with pytest.raises(sim.SimError, match=f"ngspice wrote no {pulse.WAVEFORM} in this run"):
        bench.transient("short", settings, head, netlist, converted, "pulse")


def test_stdout_that_cannot_be_written_fails():
    script = ("import sys; from howspark import bench; "
              "bench.run = lambda case, environ=None: {'vpp_min_mv': 412.0}; sys.exit(bench.main(['short']))")
    result = python_into_full_stdout("-c", script)
    assert result.returncode == 2
    assert result.stderr.strip() == "bench: error: cannot write to standard output (No space left on device)"


# the tank figure that the estimate check reads, against a hand calculation at tt and code 0

def test_tank_cap_by_hand_at_tt_and_code_0(tmp_path):
    from howspark import models, spiral
    from howspark.kit import kit
    from howspark.sizing import pulser, tank

    netlist = ROOT / "build" / "spice" / "uwb_pulser.spice"
    head = sim.header(sim.corner("tt"), kit().path("ngspice") / "models")
    measured = bench.tank_cap(netlist, tmp_path / "bench", head, 0.0)
    figure = measured.total

    # The sizing's own operating-point deck gives the varactor and the pair's junctions (at tt and
    # vtune 0: 430.7 fF a varactor, Cbe 34.7 and 69.3 fF, Cbc 1.6 and 3.2 fF). The output
    # capacitor is 9 um square into 50 ohm (about 121 fF, 111 fF loaded) and the spiral's shunt
    # branch puts 26.3 fF at each end. Each side's capacitance goes in series with the other's,
    # which for two nearly equal sides is a quarter of their sum; the Cbc lie across the tank.
    _, found = tank.estimate(tmp_path / "sizing", "tt", 0, bench.TAIL_PEAK_A, level=0.0)
    side = pulser.CHOSEN.output_cap * 1e-6
    output = models.cmim("typ").capacitance(side, side)
    loaded = output / (1 + (2 * math.pi * 8e9 * 50 * output) ** 2)
    width, space, diameter, turns = pulser.CHOSEN.spiral
    end_a, _, end_b = spiral.shunt_capacitance(width * 1e-6, space * 1e-6, diameter * 1e-6, turns)
    by_hand = (found["varactor_ff"] * 1e-15 / 2
               + (found["cbe5_ff"] + found["cbe6_ff"]) * 1e-15 / 4
               + (found["cbc5_ff"] + found["cbc6_ff"]) * 1e-15
               + loaded / 2
               + (end_a + end_b) / 4)
    assert 300e-15 < by_hand < 330e-15
    assert figure == pytest.approx(by_hand, rel=0.005, abs=0)

    # The 50 ohm load takes each output capacitor from 122.9 to 112.2 fF, which lowers the figure
    # by 5.4 fF (1.7 percent); at 25 ohm it would lower it by 1.4 fF. The load's share is held on
    # its own as well, term by term.
    assert measured.of_kind("output") == pytest.approx(2 * loaded, rel=0.005, abs=0)
    assert (output - loaded) / 2 > 0.015 * figure
