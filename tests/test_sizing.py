"""Sizing of the spike circuit: closed forms, spread and deviation pickers, envelope, timing and written views."""

import math
import re

import numpy as np
import pytest

from howspark.sizing import bench, cb3, equations, schematics, spike, study, timing
from howspark.sizing.schematics import ROOT, Device, Schematic

# closed forms


def test_tau1_and_tau2_by_hand():
    # 3 kohm on 10 fF of CBE3 and 5 fF more is 45 ps; with 300 fF of CB3 behind 100 ohm, 945 + 30 ps
    assert equations.tau1(3000, 10e-15, 5e-15) == pytest.approx(45e-12, rel=1e-12, abs=0)
    assert equations.tau2(3000, 15e-15, 300e-15, 100) == pytest.approx(975e-12, rel=1e-12, abs=0)
    assert equations.tau1(6000, 10e-15, 5e-15) != pytest.approx(45e-12, rel=0.5, abs=0)
    assert equations.tau2(3000, 15e-15, 600e-15, 100) != pytest.approx(975e-12, rel=0.5, abs=0)


def test_omega0_by_hand():
    # two 400 fF in series with 100 fF beside them on 2 nH: 1 / sqrt(300 fF x 2 nH)
    assert equations.omega0(400e-15, 400e-15, 100e-15, 1e-9, 1e-9) == pytest.approx(
        1 / math.sqrt(300e-15 * 2e-9), rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: equations.tau1(0, 1e-15), lambda: equations.tau1(1e3, -1e-15), lambda: equations.tau1(1e3, 1e-15, -1),
    lambda: equations.tau2(1e3, 1e-15, float("nan")), lambda: equations.tau2(1e3, 1e-15, 1e-15, -1),
    lambda: equations.tau1("3k", 1e-15), lambda: equations.omega0(1e-15, 1e-15, -1e-15, 1e-9, 1e-9),
])
def test_closed_forms_refuse_bad_values(call):
    with pytest.raises(ValueError):
        call()


# spread and the solver study's pick

@pytest.mark.parametrize("values, expected", [([10.0, 15.0, 12.0], 1.5), ([15.0, 10.0, 12.0], 1.5),
                                               ([12.0, 10.0, 15.0], 1.5)])
def test_spread_in_any_order(values, expected):
    assert study.spread(values) == pytest.approx(expected)


def test_spread_just_past_and_just_inside_the_target():
    assert study.spread([10.0, 15.1]) > spike_target()
    assert study.spread([10.0, 14.9]) < spike_target()


def spike_target():
    from howspark.sizing.targets import TARGETS
    return TARGETS.spike_spread_max


@pytest.mark.parametrize("values", [[], [1.0, 0.0], [1.0, -2.0], [1.0, float("nan")], [1.0, "2"], [True, 2.0]])
def test_spread_of_bad_values_fails(values):
    with pytest.raises(study.StudyError):
        study.spread(values)


def result(coarse, fine):
    keys = [f"{mode}_{figure}" for mode in study.MODES for figure in study.COMPARED]
    return {"coarse": dict(zip(keys, coarse)), "fine": dict(zip(keys, fine))}


@pytest.mark.parametrize("coarse, expected", [
    ([10.0, 100.0, 500.0, 10.0, 1000.0, 515.0], (0.03, "long_vpp_mv")),
    ([10.0, 100.0, 485.0, 10.0, 1000.0, 500.0], (-0.03, "short_vpp_mv")),
    ([10.1, 100.0, 500.0, 10.0, 990.0, 500.0], (0.01, "short_peak_ma")),
])
def test_worst_deviation_either_way(coarse, expected):
    value, name = study.worst_deviation(result(coarse, [10.0, 100.0, 500.0, 10.0, 1000.0, 500.0]))
    assert (round(value, 6), name) == expected


def test_failed_run_has_no_deviation():
    assert study.worst_deviation({"coarse": {"failed": "timestep too small"}, "fine": {"short_peak_ma": 1}}) is None
    assert study.worst_deviation({"coarse": {}, "fine": {}}) is None


# envelope of a known burst

def burst(path, fwhm_ps, amplitude=0.3, centre_ns=25.0, frequency=7e9):
    time_s = np.arange(20e-9, 31e-9, 0.5e-12)
    sigma = fwhm_ps * 1e-12 / (2 * math.sqrt(2 * math.log(2)))
    signal = amplitude * np.exp(-((time_s - centre_ns * 1e-9) ** 2) / (2 * sigma**2)) * np.cos(
        2 * math.pi * frequency * (time_s - centre_ns * 1e-9))
    columns = np.zeros((time_s.size, 15))
    columns[:, 0] = time_s
    columns[:, 9], columns[:, 11] = signal / 2, -signal / 2
    np.savetxt(path, columns)
    return path, (signal.max() - signal.min()) * 1e3


@pytest.mark.parametrize("fwhm", [300.0, 2000.0])
def test_envelope_of_a_gaussian_burst(tmp_path, fwhm):
    path, swing = burst(tmp_path / "burst.dat", fwhm)
    found, peak_to_peak = study.envelope(path, 21.0, 31.0)
    assert found == pytest.approx(fwhm, rel=0.02)
    assert peak_to_peak == pytest.approx(swing, rel=1e-3)


def test_pulse_cut_by_the_window_fails(tmp_path):
    path, _ = burst(tmp_path / "burst.dat", 2000.0, centre_ns=22.0)
    with pytest.raises(study.StudyError, match="not over"):
        study.envelope(path, 21.0, 31.0)


@pytest.mark.parametrize("text", ["", "1 2 3\n4 5 6\n", "garbage line\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(study.StudyError):
        study.envelope(path, 21.0, 31.0)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read"):
        study.envelope(tmp_path / "none.dat", 21.0, 31.0)


# timing operating point

def test_timing_run_without_a_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing.sim, "run", lambda *args, **kwargs: {"vbe_on_v": 0.8, "cbe3_ff": 9.0,
                                                                    "t7_on_ohm": 160.0})
    with pytest.raises(timing.TimingError, match="no t7_drain_ff"):
        timing.operating(tmp_path, "tt")


def test_timing_run_with_a_zero_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timing.sim, "run", lambda *args, **kwargs: {"vbe_on_v": 0.8, "cbe3_ff": 0.0,
                                                                    "t7_on_ohm": 160.0, "t7_drain_ff": 2.7})
    with pytest.raises(timing.TimingError, match="cbe3_ff = 0.0"):
        timing.operating(tmp_path, "tt")


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    study_results = cb3.run(folder / "cb3", corners=("tt",))
    terms = timing.terms(folder / "timing", "tt", study_results)
    figures = study.run_bench(spike.CHOSEN, "tt", folder / "bench")
    return terms, figures


def test_rb_is_the_kit_rppd(typical):
    terms, _ = typical
    width, length = spike.CHOSEN.rb
    assert terms.rb == pytest.approx(260 * length / width + 2 * 35 / width, rel=0.02)


def test_spike_widths_follow_tau1_and_tau2(typical):
    # The spike ends when T3's base has charged to about two thirds of the step, a little over
    # one time constant. CB3 in the wrong mode would put the short spike near tau2.
    terms, figures = typical
    assert 0.7 < figures["short_fwhm_ps"] / (terms.tau1 * 1e12) < 1.4
    assert 0.5 < figures["long_fwhm_ps"] / (terms.tau2 * 1e12) < 1.0
    assert figures["long_fwhm_ps"] > 4 * figures["short_fwhm_ps"]


def test_t4_is_off_four_ns_after_the_edge(typical):
    _, figures = typical
    for mode in study.MODES:
        assert figures[f"{mode}_late_ratio"] < 0.1


# written views

def written():
    return {schematic.cell: schematic for schematic in __import__("howspark.sizing.design",
                                                                   fromlist=["schematics"]).schematics()}


@pytest.mark.parametrize("cell", ["spike"])
def test_committed_schematic_is_the_written_one(cell):
    text = schematics.render(written()[cell])
    assert (ROOT / "xschem" / f"{cell}.sch").read_text() == text


def test_committed_bench_is_the_written_one():
    assert (ROOT / "benches" / "spike.sp").read_text() == bench.deck()


def test_xschem_netlist_is_the_studied_one(xschem_netlist):
    netlisted = xschem_netlist(ROOT / "xschem" / "spike.sch")
    assert netlisted == sorted(schematics.spice(spike.schematic()).splitlines())


@pytest.mark.parametrize("devices, message", [
    ([Device("A", "npn13G2", {"C": "a", "B": "b", "E": "c"}, {"Nx": "1"})], "connects"),
    ([Device("A", "rppd", {"P": "a", "M": "b"}), Device("A", "rppd", {"P": "a", "M": "b"})], "repeat"),
    ([Device("A", "diode", {"P": "a", "M": "b"})], "no symbol"),
    ([Device("A", "rppd", {"P": "x", "M": "y"})], "reach no device"),
])
def test_bad_schematic_is_refused(devices, message):
    with pytest.raises(ValueError, match=message):
        schematics.render(Schematic("bad", "a bad one", ["a", "b"], devices))


def test_spike_refuses_an_unknown_scheme():
    with pytest.raises(ValueError, match="scheme"):
        spike.schematic(spike.variant(scheme="pmos"))
    with pytest.raises(ValueError, match="at most 10 emitters"):
        spike.schematic(spike.variant(t4_emitters=20))


def test_schematic_has_no_multiplier_on_our_own_cells():
    text = (ROOT / "xschem" / "spike.sch").read_text()
    for line in text.splitlines():
        if line.startswith("C {") and "sg13g2_pr/" not in line:
            assert not re.search(r"\bm=", line), line


# the report's page names no path of this machine

def test_failure_cells_name_paths_within_the_project():
    from howspark.sizing import report

    failed = {"failed": f"{ROOT}/build/sizing/solver/gear/slow/run/run.sp: ngspice exited with 1; see "
                        f"{ROOT}/build/sizing/solver/gear/slow/run/run.log"}
    results = {"gear 2, 20 ps": {corner: {"coarse": failed, "fine": {}} for corner in study.CORNERS}}
    section = report.solver_section(results)
    assert str(ROOT) not in section
    assert "ngspice exited with 1; see build/sizing/solver/gear/slow/run/run.log" in section


def test_portable_paths(monkeypatch):
    from howspark.sizing import report

    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    assert report.portable(f"see {ROOT}/build/a.log and {ROOT}") == "see build/a.log and ."
    assert report.portable("/opt/pdk/ihp-sg13g2/libs.tech") == "$PDK_ROOT/ihp-sg13g2/libs.tech"


MACHINE_PATH = re.compile(r"(?<![\w.$])/(?:work|tmp|root|home|opt|usr|var)/")


def test_committed_report_names_no_path_of_this_machine():
    text = (ROOT / "doc" / "sizing.md").read_text()
    found = [line for line in text.splitlines() if MACHINE_PATH.search(line) or str(ROOT) in line]
    assert found == []


@pytest.mark.parametrize("error", ["study", "pulse", "report"])
def test_report_without_its_inputs_fails_plainly(monkeypatch, capsys, error):
    from howspark.sizing import __main__ as command, pulse, report

    kinds = {"study": study.StudyError, "pulse": pulse.PulseError, "report": report.ReportError}

    def fail(path, *args, **options):
        raise kinds[error]("build/spice/schmitt.spice is missing; `make` writes it")

    monkeypatch.setattr(report, "write", fail)
    assert command.main(["report"]) == 2
    assert capsys.readouterr().err == "sizing: error: build/spice/schmitt.spice is missing; `make` writes it\n"


def test_crossings_failure_and_bad_workers_fail_plainly(monkeypatch, capsys):
    from howspark.sizing import __main__ as command, crossings, report

    monkeypatch.setattr(report, "commit", lambda own=None: "abc1234")
    monkeypatch.setattr(crossings, "study", lambda *args, **options: (_ for _ in ()).throw(
        crossings.CrossingError("3 runs failed, the first short at x: stopped")))
    assert command.main(["crossings"]) == 2
    assert capsys.readouterr().err == "sizing: error: 3 runs failed, the first short at x: stopped\n"
    monkeypatch.undo()
    monkeypatch.setattr(report, "commit", lambda own=None: "abc1234")
    monkeypatch.setattr(crossings, "cells", lambda folder: folder / "cells.spice")
    assert command.main(["crossings", "--workers", "0", "--folder", "/dev/null/crossings.md"]) == 2
    assert "at least one" in capsys.readouterr().err


def test_report_shows_the_shift_of_the_fitted_inductance(tmp_path):
    from howspark import spiral
    from howspark.sizing import report

    section = report.inductance_section(tmp_path)
    shift = (math.sqrt(spiral.MOHAN[0] / spiral.C1_FIT) - 1) * 100
    rows = [line for line in section.splitlines() if line.startswith(("| 0 |", "| 31 |"))]
    assert len(rows) == 2
    assert all(line.rstrip(" |").endswith(f"{shift:+.2f}") for line in rows)
