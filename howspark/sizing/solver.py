"""The pulse transient's solver setting: candidates on the whole schematic against one finer reference.

Each candidate runs the ten cases of the solver check (short, long_low and long_high at the three
corners, short_high at tt) and is compared with the same case at REFERENCE, gear 2 at a 0.2 ps
maximum step, which is at least ten times finer than every candidate's maximum step. A candidate
holds a case when vpp, FWHM and power agree within 2 percent and the peak and band edges within
one spectral line (1 / PERIOD_NS). Its cost is counted in ngspice's own Newton iterations and time
points, which the machine's load does not move, and in CPU seconds.
"""

import math
from pathlib import Path

from howspark.sizing import bench, pulse

REFERENCE = bench.Solver(max_step_ps=0.2)
CANDIDATES = {
    "gear 2, 2 ps": bench.Solver(),
    "gear 2, 2.5 ps": bench.Solver(max_step_ps=2.5),
    "gear 2, 2.5 ps, abstol 1e-10, vntol 1e-5": bench.Solver(max_step_ps=2.5, abstol=1e-10, vntol=1e-5),
    "gear 2, 3 ps": bench.Solver(max_step_ps=3.0),
    "gear 2, 3 ps, reltol 2e-3": bench.Solver(max_step_ps=3.0, reltol=2e-3),
    "gear 2, trtol 1, 5 ps": bench.Solver(max_step_ps=5.0, trtol=1, abstol=1e-10, vntol=1e-5),
    "gear 2, trtol 1, 10 ps": bench.Solver(max_step_ps=10.0, trtol=1, abstol=1e-10, vntol=1e-5),
    "gear 2, trtol 1, 20 ps": bench.Solver(max_step_ps=20.0, trtol=1, abstol=1e-10, vntol=1e-5),
}
CASES = tuple((case, corner) for case in ("short", "long_low", "long_high") for corner in pulse.CORNERS) + (
    ("short_high", "tt"),)
RELATIVE = ("vpp_min_mv", "fwhm_max_ps", "power_mw")
LINES = ("peak_ghz", "band_low_ghz", "band_high_ghz")
ACCURACY = 0.02
COUNTS = ("newton_iterations", "time_points", "cpu_seconds")


# Combinations beyond the locked corners (the review of the sized pulser, S2 and S3), where the
# crossing study will look first. The check runs there for the base setting and the chosen one only.
TRIALS = (
    {"name": "ff_bcs_125c_1v32", "process": "ff", "vdd": 1.32, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ff_wcs_125c_1v08", "process": "ff", "vdd": 1.08, "temp": 125, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ss_bcs_m40c_1v32", "process": "ss", "vdd": 1.32, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
)
TRIAL_CASES = ("short", "long_low", "long_high")


class SolverError(RuntimeError):
    pass


def finite(found, name, what):
    if name not in found:
        raise SolverError(f"{what} has no {name}")
    value = found[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SolverError(f"{what}: {name} = {value!r}")
    return value


def compare(coarse, fine):
    """(largest relative deviation of vpp, FWHM and power, largest distance in spectral lines of the
    peak and band edges) of a run from its finer one."""
    deviations = []
    for name in RELATIVE:
        reference = finite(fine, name, "the finer run")
        if reference == 0:
            raise SolverError(f"{name} is 0 in the finer run")
        deviations.append(abs(finite(coarse, name, "the run") / reference - 1))
    line = 1 / pulse.PERIOD_NS
    apart = [abs(finite(coarse, name, "the run") - finite(fine, name, "the finer run")) / line for name in LINES]
    return max(deviations), max(apart)


def within(relative, apart):
    """2 percent and one line, with room for rounding (a peak one line away is 1.0000000000000009 lines)."""
    return relative <= ACCURACY + 1e-12 and apart <= 1 + 1e-9


def holds(coarse, fine):
    """True when a run agrees with its finer one."""
    return within(*compare(coarse, fine))


def jobs(folder, candidates=None, cases=CASES):
    """The pulse jobs of every candidate and of the reference at each case, for pulse.batch."""
    candidates = CANDIDATES if candidates is None else candidates
    listed = [(case, corner, str(folder / "reference"), REFERENCE, pulse.pulser.CHOSEN, False)
              for case, corner in cases]
    for label, setting in candidates.items():
        where = str(folder / folder_name(label))
        listed += [(case, corner, where, setting, pulse.pulser.CHOSEN, False) for case, corner in cases]
    return listed


def arrange(listed, found, candidates=None):
    """{label or "reference": {(case, corner): figures}} of jobs() and what pulse.batch gave for them."""
    candidates = CANDIDATES if candidates is None else candidates
    by_folder = {"reference": "reference", **{folder_name(label): label for label in candidates}}
    results = {label: {} for label in ["reference", *candidates]}
    for job, figures in zip(listed, found):
        name = job[2].rstrip("/").rsplit("/", 1)[-1]
        if name not in by_folder:
            raise SolverError(f"a job in {job[2]}, which is no candidate's folder")
        results[by_folder[name]][(job[0], job[1])] = figures
    return results


# the setting of the sizing before this study, against which the speed-ups are counted
BASE = "gear 2, 2 ps"


def summary(results, candidates=None, cases=CASES, base=BASE):
    """For each candidate: (cases held, cases run, worst relative deviation, most lines apart, the
    base setting's summed Newton iterations over the candidate's, the same for time points and CPU
    seconds); a failed run holds no case and leaves the ratios out."""
    candidates = CANDIDATES if candidates is None else candidates
    reference = results["reference"]
    failed = [key for key in cases if "failed" in reference.get(key, {"failed": "not run"})]
    if failed:
        raise SolverError(f"the reference run failed at {failed[0][0]} {failed[0][1]}: "
                          f"{reference.get(failed[0], {}).get('failed', 'not run')}")
    if base not in candidates:
        raise SolverError(f"the base setting {base!r} is not among the candidates")
    broken = [key for key in cases if "failed" in results.get(base, {}).get(key, {"failed": "not run"})]
    if broken:
        raise SolverError(f"the base setting {base!r} failed at {broken[0][0]} {broken[0][1]}")
    rows = {}
    for label in candidates:
        found = results.get(label, {})
        held, worst, apart, complete = 0, 0.0, 0.0, True
        for key in cases:
            run = found.get(key, {"failed": "not run"})
            if "failed" in run:
                complete = False
                continue
            relative, lines = compare(run, reference[key])
            worst, apart = max(worst, relative), max(apart, lines)
            held += within(relative, lines)
        ratios = tuple(sum(finite(results[base][key], name, base) for key in cases)
                       / sum(finite(found[key], name, label) for key in cases) if complete else None
                       for name in COUNTS)
        rows[label] = (held, len(cases), worst, apart) + ratios
    return rows


# the settings run at the TRIALS: the one used before, the chosen one, and the cheaper ones that
# hold the ten cases against the reference
TRIAL_SETTINGS = (BASE, "gear 2, 2.5 ps, abstol 1e-10, vntol 1e-5", "gear 2, 2.5 ps", "gear 2, 3 ps",
                  "gear 2, trtol 1, 5 ps")

# Cheaper settings that hold the ten cases against the reference but were set aside for a reason
# that this report's runs do not show, each with the run that showed it.
REJECTED = {
    "gear 2, 3 ps": "against its own tenth step (0.3 ps) it missed 2 percent in short at fast (2.01 percent) "
                    "and long_high at fast (2.08 percent) in the sizing report at f23c1de",
    "gear 2, 2.5 ps": "it stopped with \"timestep too small\" in T3 in long_low at ss MOS, bcs HBT, wcs RES, "
                      "bcs CAP, 125 C and 1.32 V in the crossing study at d8d6e02, where 2 ps, 3 ps and this "
                      "setting with abstol 1e-10 and vntol 1e-5 ran through",
}


def folder_name(label):
    return label.replace(" ", "_").replace(",", "")


def trial_jobs(folder, labels=TRIAL_SETTINGS):
    """The pulse jobs of the reference and of each setting of labels at the TRIALS."""
    settings = {"reference": REFERENCE, **{label: CANDIDATES[label] for label in labels}}
    return [(case, entry, str(folder / folder_name(label)), setting, pulse.pulser.CHOSEN, False)
            for label, setting in settings.items() for entry in TRIALS for case in TRIAL_CASES]


def trial_rows(listed, found, labels=TRIAL_SETTINGS):
    """[(case, combination name, {label: (relative, lines), or the failure's text})] of trial_jobs' runs."""
    runs = {}
    for job, figures in zip(listed, found):
        runs[(Path(job[2]).name, job[0], job[1]["name"])] = figures
    rows = []
    for entry in TRIALS:
        for case in TRIAL_CASES:
            reference = runs.get(("reference", case, entry["name"]), {"failed": "not run"})
            if "failed" in reference:
                raise SolverError(f"the reference run failed at {case} {entry['name']}: {reference['failed']}")
            found = {}
            for label in labels:
                run = runs.get((folder_name(label), case, entry["name"]), {"failed": "not run"})
                found[label] = run["failed"] if "failed" in run else compare(run, reference)
            rows.append((case, entry["name"], found))
    return rows


def trial_misses(rows, label):
    """The (case, combination) of rows that label fails or stops in."""
    return {(case, name) for case, name, found in rows
            if isinstance(found[label], str) or not within(*found[label])}


def trial_stops(rows, label):
    return {(case, name) for case, name, found in rows if isinstance(found[label], str)}
