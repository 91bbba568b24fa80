import json
import subprocess
from collections import Counter

import pytest

from howspark import sim
from howspark.sizing import crossings, report

ROWS = [("low_power", "long_low", "power_mw", None, 6.0), ("low_vpp", "long_low", "vpp_min_mv", 200.0, None),
        ("low_band_high", "long_low", "band_high_ghz", None, 8.5)]


def figures(power=5.0, vpp=400.0, band=8.0, **more):
    return {"power_mw": power, "vpp_min_mv": vpp, "band_high_ghz": band, "fwhm_max_ps": 2000.0, "peak_ghz": 7.5,
            "band_low_ghz": 6.5, **more}


# the combinations

def test_sixty_four_distinct_combinations_each_level_half_the_time():
    entries = crossings.combinations()
    assert len(entries) == 64
    assert len({entry["name"] for entry in entries}) == 64
    assert len({crossings.content(entry) for entry in entries}) == 64
    for key, levels in crossings.FACTORS:
        assert Counter(entry[key] for entry in entries) == {levels[0]: 32, levels[1]: 32}


def test_names_by_content():
    assert crossings.name({"process": "ff", "hbt": "bcs", "res": "bcs", "cap": "bcs", "temp": 125,
                           "vdd": 1.32}) == "ff_hbcs_rbcs_cbcs_125c_1v32"
    assert crossings.name({"process": "sf", "hbt": "wcs", "res": "bcs", "cap": "wcs", "temp": -40,
                           "vdd": 1.08}) == "sf_hwcs_rbcs_cwcs_m40c_1v08"


def test_locked_corners_are_found_among_the_combinations():
    found = crossings.locked_names(crossings.combinations(), crossings.locked())
    assert sorted(found.values()) == ["fast", "slow"]
    assert found["ss_hwcs_rwcs_cwcs_125c_1v08"] == "slow"


def test_reruns_change_one_factor_each():
    entry = crossings.combinations()[0]
    again = crossings.reruns(entry)
    assert [item["process"] for item in again] == ["sf", "fs", entry["process"]]
    assert again[2]["temp"] == 27 and again[0]["temp"] == entry["temp"]
    assert len({item["name"] for item in again}) == 3


def test_unknown_corner_section_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "nokit"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(crossings.CrossingError, match="no MOS section 'nokit'"):
        crossings.locked(limits)
    with pytest.raises(sim.SimError, match="not one word"):
        crossings.head({"name": "ff hot", "process": "ff", "vdd": 1.2, "temp": 27})
    limits.write_text("")
    with pytest.raises(crossings.CrossingError, match="no corner"):
        crossings.locked(limits)


# the worst pick

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_a_max_row_and_a_min_row_in_both_orders(order):
    values = {"a": figures(power=5.5, vpp=300.0), "b": figures(power=5.0, vpp=250.0)}
    results = {("long_low", name): values[name] for name in order}
    found = crossings.worst(ROWS, results)
    assert found["low_power"][:2] == (5.5, "a")
    assert found["low_vpp"][:2] == (250.0, "b")
    assert found["low_power"][2] == pytest.approx(0.5 / 6, abs=0)
    assert found["low_vpp"][2] == pytest.approx(0.25, abs=0)


def test_worst_of_a_failing_row_is_negative():
    found = crossings.worst(ROWS, {("long_low", "a"): figures(power=6.1)})
    assert found["low_power"][2] == pytest.approx(-0.1 / 6, rel=1e-9, abs=0)


@pytest.mark.parametrize("run, message", [
    ({"vpp_min_mv": 300.0, "band_high_ghz": 8.0}, "printed no power_mw"),
    (figures(power=float("nan")), "power_mw = nan"), (figures(power="5"), "power_mw = '5'"),
])
def test_a_garbled_run_fails_the_study(run, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.worst(ROWS, {("long_low", "a"): figures(), ("long_low", "b"): run})


def test_a_stopped_run_is_listed_and_left_out_of_the_worst():
    results = {("short", "a"): figures(), ("short", "b"): {"failed": "stopped"}}
    assert crossings.stopped(results) == [("short", "b", "stopped")]
    assert crossings.worst([("short_power", "short", "power_mw", None, 6.0)], results)["short_power"][1] == "a"


def test_no_run_of_a_case_fails():
    with pytest.raises(crossings.CrossingError, match="no finished run of long_low"):
        crossings.worst(ROWS, {("short", "a"): figures()})


# holding a worst value

def test_two_percent_and_one_line():
    assert crossings.holds(5.88, 6.0, "power_mw")
    assert not crossings.holds(5.87, 6.0, "power_mw")
    assert crossings.holds(8.4, 8.5, "band_high_ghz")
    assert not crossings.holds(8.39, 8.5, "band_high_ghz")


def test_choose_the_fewest_corners():
    results = {("long_low", "tt"): figures(), ("long_low", "fast"): figures(power=5.9),
               ("long_low", "x"): figures(power=5.0, vpp=210.0, band=8.0),
               ("long_low", "y"): figures(power=5.0, vpp=400.0, band=8.45),
               ("long_low", "z"): figures(power=5.0, vpp=211.0, band=8.44)}
    worsts = crossings.worst(ROWS, results)
    # z alone holds vpp (211 against 210) and the band (8.44 against 8.45); fast holds the power
    assert crossings.choose(ROWS, results, worsts, ["tt", "fast"]) == ["z"]
    assert crossings.choose(ROWS, results, worsts, ["tt", "fast", "z"]) == []
    # without fast, no other run holds the power's worst
    assert crossings.choose(ROWS, results, worsts, ["tt"]) == ["fast", "z"]


def test_choose_ties_go_to_the_first_names_in_both_orders():
    for names in (("p", "q"), ("q", "p")):
        results = {("long_low", name): figures(power=5.9) for name in names}
        results[("long_low", "tt")] = figures()
        worsts = crossings.worst(ROWS, results)
        assert crossings.choose(ROWS, results, worsts, ["tt"]) == ["p"]


# tune_dac

def static(**change):
    return {"monotonic": 1.0, "dnl_max_lsb": 0.1, **change}


def test_dac_misses_just_past_each_row():
    assert crossings.dac_misses({"a": static(dnl_max_lsb=0.5)}) == []
    assert crossings.dac_misses({"a": static(dnl_max_lsb=0.5001), "b": static(monotonic=0.0)}) == [
        ("a", "dac_dnl", 0.5001), ("b", "dac_monotonic", 0.0)]
    with pytest.raises(crossings.CrossingError, match="static at a: printed no dnl_max_lsb"):
        crossings.dac_misses({"a": {"monotonic": 1.0}})
    with pytest.raises(crossings.CrossingError, match="the run failed"):
        crossings.dac_misses({"a": {"failed": "ngspice exited with 1"}})


# the study with its runs replaced

def test_study_reruns_the_worst_with_skewed_mos_and_room_temperature(tmp_path, monkeypatch):
    ran = []

    def fake(function, jobs, workers):
        ran.append(jobs)
        if function is crossings.run_static:
            return [static() for _ in jobs]
        out = []
        for case, entry, folder, netlist, fine in jobs:
            hot = entry["temp"] == 125 and entry["vdd"] == 1.32 and entry["process"] == "ff"
            out.append(figures(power=5.8 if hot and entry["res"] == "bcs" else 5.0))
        return out

    monkeypatch.setattr(crossings, "batch", fake)
    monkeypatch.setattr(crossings, "cells", lambda folder: tmp_path / "cells.spice")
    rows = ROWS[:1]
    entries, results, statics, checked = crossings.study(tmp_path, 2, rows=rows, cases=("long_low",))
    assert len(ran[0]) == 65
    worst_name = crossings.worst(rows, results)["low_power"][1]
    assert worst_name.startswith("ff_") and "_125c_1v32" in worst_name
    rerun = {job[1]["name"] for job in ran[1]}
    assert len(rerun) == 3 and any(name.startswith("sf_") for name in rerun)
    assert set(statics) == set(entries) and len(entries) == 68
    # the added corner runs again at a tenth of the step, and agrees with itself here
    assert [job[4] for job in ran[3]] == [True] and ran[3][0][1]["name"] == worst_name
    assert checked == {("long_low", worst_name): (0.0, 0.0)}


def test_accuracy_against_the_finer_run():
    run = {"vpp_min_mv": 400.0, "fwhm_max_ps": 2000.0, "power_mw": 5.0, "peak_ghz": 7.5, "band_low_ghz": 6.5,
           "band_high_ghz": 8.5}
    coarse = {("short", "a"): run, ("short", "b"): run, ("short", "c"): run}
    fine = {("short", "a"): {**run, "power_mw": 5.0 / 1.021}, ("short", "b"): {**run, "peak_ghz": 7.7},
            ("short", "c"): {"failed": "Timestep too small"}, ("short", "d"): run}
    found = crossings.accuracy(coarse, fine)
    assert found[("short", "a")][0] == pytest.approx(0.021, rel=1e-9, abs=0)
    assert found[("short", "b")] == (0.0, pytest.approx(2.0, rel=1e-9, abs=0))
    assert found[("short", "c")] == "Timestep too small"
    assert found[("short", "d")].startswith("cannot compare")


def test_study_fails_on_a_stopped_run_after_writing_its_page(tmp_path, monkeypatch):
    def fake(function, jobs, workers):
        if function is crossings.run_static:
            return [static(out_code0_v=0.0, out_code31_v=1.16, rout_code0_kohm=2.8, rout_code31_kohm=11.6)
                    for _ in jobs]
        return [{"failed": "Timestep too small"} if job[1]["name"] == "ss_hwcs_rwcs_cwcs_m40c_1v08" and not job[4]
                else figures(vce_max_v=1.2, varactor_vgs_max_v=1.6) for job in jobs]

    monkeypatch.setattr(crossings, "batch", fake)
    monkeypatch.setattr(crossings, "cells", lambda folder: tmp_path / "cells.spice")
    monkeypatch.setattr(crossings.report, "commit", lambda own=None: "abc1234")
    monkeypatch.setattr(crossings.report, "binding_rows", lambda: ROWS)
    monkeypatch.setattr(crossings, "CASES", ("long_low",))
    page = tmp_path / "crossings.md"
    monkeypatch.setattr(crossings, "study", lambda folder, workers, reuse=None, real=crossings.study: real(
        folder, workers, rows=ROWS, cases=("long_low",), reuse=reuse))
    with pytest.raises(crossings.CrossingError, match="1 runs stopped, the first long_low at ss_hwcs_rwcs_cwcs_m40c_1v08"):
        crossings.write(page, tmp_path / "runs", 2)
    text = page.read_text()
    assert "- long_low at ss_hwcs_rwcs_cwcs_m40c_1v08: Timestep too small" in text
    kept = json.loads((tmp_path / "runs" / "results.json").read_text())
    assert kept["pulse"]["long_low ss_hwcs_rwcs_cwcs_m40c_1v08"] == {"failed": "Timestep too small"}

    # read back, nothing runs again but what the page needs, and the page says so
    ran = []
    monkeypatch.setattr(crossings, "batch", lambda function, jobs, workers: ran.append(function) or fake(
        function, jobs, workers))
    with pytest.raises(crossings.CrossingError, match="1 runs stopped"):
        crossings.write(page, tmp_path / "runs", 2, reuse=tmp_path / "runs" / "results.json")
    assert "pulse runs of" in page.read_text() and "were read back, not run again" in page.read_text()
    assert crossings.run_static in ran


@pytest.mark.parametrize("text, message", [("", "cannot read"), ("{}", "holds no pulse runs"),
                                           ('{"pulse": {"warm tt": {}}}', "not a pulse run")])
def test_garbled_earlier_runs_fail(tmp_path, text, message):
    path = tmp_path / "results.json"
    path.write_text(text)
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.reused(path)
    with pytest.raises(crossings.CrossingError, match="cannot read"):
        crossings.reused(tmp_path / "missing.json")


def test_workers_must_be_positive():
    with pytest.raises(crossings.CrossingError, match="at least one"):
        crossings.batch(crossings.run_static, [], 0)


# the page names its commit, and only its own page may differ from it

def test_commit_refuses_any_change_but_the_page(monkeypatch):
    def git(status):
        def fake(command, **options):
            out = "abc1234\n" if "rev-parse" in command else status
            return subprocess.CompletedProcess(command, 0, stdout=out, stderr="")
        return fake

    monkeypatch.setattr(subprocess, "run", git("?? doc/crossings.md\n"))
    assert report.commit(own="doc/crossings.md") == "abc1234"
    with pytest.raises(report.ReportError, match="doc/crossings.md"):
        report.commit()
    monkeypatch.setattr(subprocess, "run", git(" M howspark/bench.py\n?? doc/crossings.md\n"))
    with pytest.raises(report.ReportError, match="howspark/bench.py"):
        report.commit(own="doc/crossings.md")


def test_page_from_a_small_study():
    entries = {entry["name"]: entry for entry in crossings.combinations()[:2]}
    entries["tt"] = crossings.locked()[0]
    first, second = list(entries)[:2]
    stress = {"vce_max_v": 1.2, "varactor_vgs_max_v": 1.6}
    results = {("long_low", "tt"): figures(**stress), ("long_low", first): figures(power=6.2, **stress),
               ("long_low", second): figures(power=5.0, **stress)}
    statics = {name: static(out_code0_v=0.0, out_code31_v=1.16, rout_code0_kohm=2.8, rout_code31_kohm=11.6)
               for name in entries}
    statics[second]["dnl_max_lsb"] = 0.7
    checked = {("long_low", first): (0.021, 0.0)}
    text = crossings.markdown("abc1234", entries, results, statics, ROWS, crossings.locked(), checked)
    assert "at commit abc1234: 3 corners,\n6 runs" in text
    assert f"| low_power | <= 6 | 6.2 | {first} | -3.3 % | +16.7 % |" in text
    assert f'[[corner]]\nname = "{first}"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\n' in text
    assert f"- low_power: 6.2 at {first} (-3.3 %)" in text
    assert f"| long_low | {first} | 2.10 % | 0.00 | fails |" in text
    assert f"- dac_dnl at {second}: 0.7" in text


def test_reused_runs_with_earlier_reruns_follow_the_factorial(tmp_path, monkeypatch):
    # an earlier rerun at sf holds the worst of all, but reruns are made of the factorial's worst
    worst_name = "ff_hbcs_rbcs_cbcs_125c_1v32"
    earlier = {("long_low", entry["name"]): figures(power=5.8 if entry["name"] == worst_name else 5.0)
               for entry in crossings.combinations() + crossings.locked()[:1]}
    earlier[("long_low", "sf_hbcs_rbcs_cbcs_125c_1v32")] = figures(power=5.9)
    ran = []

    def fake(function, jobs, workers):
        ran.append(jobs)
        if function is crossings.run_static:
            return [static() for _ in jobs]
        return [figures() for _ in jobs]

    monkeypatch.setattr(crossings, "batch", fake)
    monkeypatch.setattr(crossings, "cells", lambda folder: tmp_path / "cells.spice")
    entries, results, statics, checked = crossings.study(tmp_path, 2, rows=ROWS[:1], cases=("long_low",),
                                                         reuse=earlier)
    assert ran[0] == []
    assert sorted(job[1]["name"] for job in ran[1]) == ["ff_hbcs_rbcs_cbcs_27c_1v32", "fs_hbcs_rbcs_cbcs_125c_1v32"]
    assert "sf_hbcs_rbcs_cbcs_125c_1v32" in entries


def test_choose_finds_the_smallest_cover_that_greed_misses():
    # greed takes g (four rows) and then needs two more; a and b hold all six between them
    rows = [(f"r{index}", "short", f"f{index}", None, 10.0) for index in range(6)]
    holds = {"a": {0, 1, 2}, "b": {3, 4, 5}, "g": {0, 1, 3, 4}, "c": {2}, "d": {5}}
    results = {("short", name): {f"f{index}": 9.0 if index in rows_held else 0.0 for index in range(6)}
               for name, rows_held in holds.items()}
    results[("short", "tt")] = {f"f{index}": 0.0 for index in range(6)}
    worsts = crossings.worst(rows, results)
    assert crossings.choose(rows, results, worsts, ["tt"]) == ["a", "b"]
