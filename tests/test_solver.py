"""The solver study's comparison of a run with its finer one, and its summary, against hand figures."""

import math
from pathlib import Path

import pytest

from howspark.sizing import solver

FINE = {"vpp_min_mv": 500.0, "fwhm_max_ps": 2000.0, "power_mw": 5.0, "peak_ghz": 7.6, "band_low_ghz": 7.2,
        "band_high_ghz": 7.9, "newton_iterations": 300000, "time_points": 90000, "cpu_seconds": 36.0}


def run(**changes):
    return {**FINE, **changes}


@pytest.mark.parametrize("changes, relative, lines", [
    ({"vpp_min_mv": 510.0}, 0.02, 0.0),
    ({"fwhm_max_ps": 1959.0}, 0.0205, 0.0),
    ({"power_mw": 5.05, "vpp_min_mv": 502.5}, 0.01, 0.0),
    ({"power_mw": 5.025, "vpp_min_mv": 505.0}, 0.01, 0.0),
    ({"peak_ghz": 7.7}, 0.0, 1.0),
    ({"band_high_ghz": 7.65}, 0.0, 2.5),
    ({"band_low_ghz": 7.15, "band_high_ghz": 7.98}, 0.0, 0.8),
    ({"band_low_ghz": 7.12, "band_high_ghz": 7.95}, 0.0, 0.8),
])
def test_compare_by_hand(changes, relative, lines):
    found = solver.compare(run(**changes), FINE)
    assert found == pytest.approx((relative, lines), abs=1e-9)


@pytest.mark.parametrize("changes, held", [
    ({"vpp_min_mv": 510.0}, True), ({"vpp_min_mv": 510.1}, False), ({"power_mw": 4.899}, False),
    ({"peak_ghz": 7.7}, True), ({"peak_ghz": 7.8}, False), ({"band_low_ghz": 7.0999}, False),
])
def test_holds_at_and_just_past_each_limit(changes, held):
    assert solver.holds(run(**changes), FINE) is held


@pytest.mark.parametrize("coarse, fine, message", [
    ({k: v for k, v in FINE.items() if k != "power_mw"}, FINE, "the run has no power_mw"),
    (FINE, {k: v for k, v in FINE.items() if k != "peak_ghz"}, "the finer run has no peak_ghz"),
    (run(vpp_min_mv=math.nan), FINE, "vpp_min_mv = nan"),
    (FINE, run(fwhm_max_ps=0.0), "fwhm_max_ps is 0 in the finer run"),
    (run(power_mw="5"), FINE, "power_mw = '5'"),
])
def test_missing_or_garbled_figures_fail(coarse, fine, message):
    with pytest.raises(solver.SolverError, match=message):
        solver.compare(coarse, fine)


CASES = (("short", "tt"), ("long_low", "slow"))


def test_summary_counts_and_ratios_by_hand():
    candidates = {"base": None, "coarse": None, "broken": None}
    results = {"reference": {key: FINE for key in CASES}, "base": {key: FINE for key in CASES},
               "coarse": {CASES[0]: run(newton_iterations=100000, time_points=30000, cpu_seconds=12.0,
                                        vpp_min_mv=511.0),
                          CASES[1]: run(newton_iterations=200000, time_points=60000, cpu_seconds=24.0)},
               "broken": {CASES[0]: FINE, CASES[1]: {"failed": "Timestep too small"}}}
    rows = solver.summary(results, candidates, CASES, base="base")
    assert rows["base"] == (2, 2, 0.0, 0.0, 1.0, 1.0, 1.0)
    held, count, worst, lines, iterations, points, seconds = rows["coarse"]
    assert (held, count) == (1, 2)
    assert worst == pytest.approx(0.022)
    assert (iterations, points, seconds) == pytest.approx((2.0, 2.0, 2.0))
    assert rows["broken"][:2] == (1, 2) and rows["broken"][4:] == (None, None, None)


def test_summary_without_a_reference_fails():
    results = {"reference": {CASES[0]: FINE, CASES[1]: {"failed": "ngspice exited with 1"}}, "coarse": {}}
    with pytest.raises(solver.SolverError, match="the reference run failed at long_low slow: ngspice exited"):
        solver.summary(results, {"coarse": None}, CASES, base="coarse")


def test_summary_without_its_base_fails():
    results = {"reference": {key: FINE for key in CASES}, "coarse": {CASES[0]: FINE}}
    with pytest.raises(solver.SolverError, match="'coarse' failed at long_low slow"):
        solver.summary(results, {"coarse": None}, CASES, base="coarse")
    with pytest.raises(solver.SolverError, match="'other' is not among the candidates"):
        solver.summary(results, {"coarse": None}, CASES, base="other")


def test_jobs_and_arrange_round_trip(tmp_path):
    candidates = {"gear 2, 3 ps": solver.CANDIDATES["gear 2, 3 ps"]}
    listed = solver.jobs(tmp_path, candidates, CASES)
    assert len(listed) == 4
    assert listed[0][3] == solver.REFERENCE and listed[0][3].max_step_ps == 0.2
    found = [{"index": index} for index in range(4)]
    arranged = solver.arrange(listed, found, candidates)
    assert arranged["reference"][CASES[1]] == {"index": 1}
    assert arranged["gear 2, 3 ps"][CASES[0]] == {"index": 2}
    with pytest.raises(solver.SolverError, match="no candidate's folder"):
        solver.arrange([("short", "tt", str(tmp_path / "other"), None, None, False)], [{}], candidates)


def test_reference_is_ten_times_finer_than_every_candidate():
    assert all(setting.max_step_ps >= 10 * solver.REFERENCE.max_step_ps for setting in solver.CANDIDATES.values())


# the trial combinations and the report's text from them

def trial_runs(changes):
    """trial_jobs' listing with figures: FINE everywhere, changed where changes says."""
    listed = solver.trial_jobs(Path("trials"))
    found = []
    for job in listed:
        label = Path(job[2]).name
        found.append(changes.get((label, job[0], job[1]["name"]), FINE))
    return listed, found


def test_trial_rows_by_hand():
    name = solver.TRIALS[0]["name"]
    listed, found = trial_runs({("gear_2_3_ps", "short", name): run(vpp_min_mv=520.0),
                                ("gear_2_trtol_1_5_ps", "long_high", name): {"failed": "Timestep too small"}})
    rows = solver.trial_rows(listed, found)
    assert len(rows) == len(solver.TRIALS) * len(solver.TRIAL_CASES)
    assert solver.trial_misses(rows, solver.BASE) == set()
    assert solver.trial_misses(rows, "gear 2, 3 ps") == {("short", name)}
    assert solver.trial_stops(rows, "gear 2, trtol 1, 5 ps") == {("long_high", name)}


def test_trial_without_its_reference_fails():
    name = solver.TRIALS[1]["name"]
    listed, found = trial_runs({("reference", "long_low", name): {"failed": "ngspice exited with 1"}})
    with pytest.raises(solver.SolverError, match=f"reference run failed at long_low {name}"):
        solver.trial_rows(listed, found)


def test_choice_text_names_a_cheaper_setting_and_why_not(monkeypatch):
    from howspark.sizing import report

    name = solver.TRIALS[2]["name"]
    listed, found = trial_runs({("gear_2_trtol_1_5_ps", "long_high", name): {"failed": "Timestep too small"}})
    tried = solver.trial_rows(listed, found)
    rows = {label: (10, 10, 0.01, 0.5, ratio, ratio, ratio) for label, ratio in
            (("gear 2, 2 ps", 1.0), ("gear 2, 3 ps", 1.45), ("gear 2, trtol 1, 5 ps", 1.8), ("gear 2, 2.5 ps", 1.2))}
    monkeypatch.setattr(report, "chosen_candidate", lambda: "gear 2, 2.5 ps")
    text = report.choice_text(rows, tried)
    assert text.startswith("We use gear 2, 2.5 ps, 1.20 times fewer Newton iterations")
    assert "gear 2, trtol 1, 5 ps holds the ten cases too, at 1.80 times, but at the trial combinations below it " \
           "stops in 1 and fails 0 more" in text
    # a cheaper setting set aside for a recorded reason is named with it
    assert "gear 2, 3 ps holds the ten cases too, at 1.45 times, but against its own tenth step" in text
    # a cheaper setting that does no worse at the trials is named with the reason it is not taken
    clean = solver.trial_rows(*trial_runs({}))
    assert "gear 2, trtol 1, 5 ps holds the ten cases too, at 1.80 times, and does no worse" in \
        report.choice_text(rows, clean)
    # and one that never ran at the trials is not taken untried
    rows["gear 2, 3 ps, reltol 2e-3"] = (10, 10, 0.01, 0.5, 2.0, 2.0, 2.0)
    assert "gear 2, 3 ps, reltol 2e-3 holds the ten cases too, at 2.00 times, and was not run" in \
        report.choice_text(rows, clean)
    # a setting dearer than the chosen one is not named
    assert "gear 2, 2 ps holds" not in report.choice_text(rows, clean)


def test_trials_section_names_each_setting_by_hand():
    from howspark.sizing import report

    name = solver.TRIALS[0]["name"]
    listed, found = trial_runs({("gear_2_2_ps", "short", name): run(vpp_min_mv=520.0),
                                ("gear_2_3_ps", "short", name): run(vpp_min_mv=520.0),
                                ("gear_2_trtol_1_5_ps", "long_high", name): {"failed": "Timestep too small"}})
    text, verdict = report.trials_section(solver.trial_rows(listed, found))
    assert "4.00 %, 0.00 lines, fails" in text and "stopped: Timestep too small" in text
    assert verdict == ("The setting used before fails 1 of the 9 cases there. gear 2, 2.5 ps, abstol 1e-10, vntol 1e-5 "
                       "fails 0, 0 of them not failed before. gear 2, 2.5 ps fails 0, 0 of them not failed before. "
                       "gear 2, 3 ps fails the same cases. "
                       "gear 2, trtol 1, 5 ps fails 1, 1 of them not failed before, and stops in 1.")
