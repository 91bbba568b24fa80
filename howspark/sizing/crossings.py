"""The corner-crossing study: the pulse cases and tune_dac's static bench over the kit's corner sections."""

import itertools
import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from howspark import bench, sim
from howspark.kit import KitError, kit
from dataclasses import replace

from howspark.sizing import dac, pulse, report, solver

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m howspark.sizing crossings"
LIMITS = ROOT / "signoff" / "pulser.limits.toml"
CASES = ("short", "long_low", "long_high")
NETLISTS = (ROOT / "build" / "spice" / "uwb_pulser.spice", ROOT / "build" / "spice" / "tune_dac.spice")
INDUCTOR = ROOT / "models" / "inductor3.lib"

# two levels of each factor
FACTORS = (("process", ("ss", "ff")), ("hbt", ("wcs", "bcs")), ("res", ("wcs", "bcs")), ("cap", ("wcs", "bcs")),
           ("temp", (-40, 125)), ("vdd", (1.08, 1.32)))
CONTENT = ("process", "hbt", "res", "cap", "temp", "vdd")
RERUN_PROCESSES = ("sf", "fs")
RERUN_TEMP = 27

# a corner holds a row's worst value when it comes within these
ACCURACY = 0.02
LINE_GHZ = 1 / pulse.PERIOD_NS
STRESS = ("vce_max_v", "varactor_vgs_max_v")


class CrossingError(RuntimeError):
    pass


def name(entry):
    """A corner's name from its content, such as ff_hbcs_rbcs_cbcs_125c_1v32."""
    temp = entry["temp"]
    temp_text = f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"
    return (f"{entry['process']}_h{entry.get('hbt', 'typ')}_r{entry.get('res', 'typ')}_c{entry.get('cap', 'typ')}"
            f"_{temp_text}_{entry['vdd']:.2f}".replace(".", "v"))


def named(**content):
    entry = dict(content)
    entry["name"] = name(entry)
    return sim.checked_entry(entry)


def combinations():
    """The 64 combinations of the two-level factorial."""
    keys = [key for key, _ in FACTORS]
    return [named(**dict(zip(keys, levels))) for levels in itertools.product(*(levels for _, levels in FACTORS))]


def content(entry):
    filled = {"res": "typ", "cap": "typ", "hbt": "typ", **entry}
    return tuple(filled[key] for key in CONTENT)


def locked(path=LIMITS):
    """The specification's corners as entries, with the typical sections written out."""
    import tomllib

    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: cannot read the corners ({error})") from None
    entries = []
    for entry in table.get("corner", []):
        try:
            entries.append(sim.checked_entry({"res": "typ", "cap": "typ", "hbt": "typ", **entry}))
        except sim.SimError as error:
            raise CrossingError(f"{path}: {error}") from None
    if not entries:
        raise CrossingError(f"{path}: no corner")
    return entries


def reruns(entry):
    """The entry with its MOS section at sf and at fs, and at 27 C."""
    base = {key: entry.get(key, "typ") for key in CONTENT}
    return [named(**{**base, "process": process}) for process in RERUN_PROCESSES] + [
        named(**{**base, "temp": RERUN_TEMP})]


def locked_names(entries, corners):
    """{study name: locked name} of the study's entries whose content is a locked corner's."""
    by_content = {content(corner): corner["name"] for corner in corners}
    return {entry["name"]: by_content[content(entry)] for entry in entries if content(entry) in by_content}


# worst values

def margin(value, low, high):
    return report.margin(value, low, high)


def figure_of(found, figure, where):
    if "failed" in found:
        raise CrossingError(f"{where}: the run failed: {found['failed']}")
    if figure not in found:
        raise CrossingError(f"{where}: printed no {figure}")
    value = found[figure]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{where}: {figure} = {value!r}")
    return value


def worst(rows, results):
    """{row: (value, corner name, margin)} of the least margin of each row over every run of its case.

    results is {(case, corner name): figures}. A run that stopped is left to stopped(), which the
    page lists and the study fails on; a finished run that lacks the row's figure fails here."""
    found = {}
    for row, case, figure, low, high in rows:
        runs = sorted((corner, figures) for (each, corner), figures in results.items()
                      if each == case and "failed" not in figures)
        if not runs:
            raise CrossingError(f"no finished run of {case} for the row {row}")
        least = None
        for corner, figures in runs:
            value = figure_of(figures, figure, f"{case} at {corner}")
            share = margin(value, low, high)
            if least is None or share < least[2]:
                least = (value, corner, share)
        found[row] = least
    return found


def holds(value, worst_value, figure):
    """True when a corner's value comes within ACCURACY (one spectral line for a frequency) of the worst."""
    if figure.endswith("_ghz"):
        return abs(value - worst_value) <= LINE_GHZ + 1e-9
    if worst_value == 0:
        return value == 0
    return abs(value / worst_value - 1) <= ACCURACY + 1e-12


def covers(rows, results, worsts, corner):
    """The rows whose worst value the run at corner holds."""
    held = set()
    for row, case, figure, low, high in rows:
        figures = results.get((case, corner))
        if figures is None or "failed" in figures:
            continue
        if holds(figure_of(figures, figure, f"{case} at {corner}"), worsts[row][0], figure):
            held.add(row)
    return held


def choose(rows, results, worsts, present):
    """The smallest set of corners that, with the present ones, holds every row's worst value.

    An exact search: it branches on the row that the fewest corners hold. Of the smallest sets it
    keeps the first in the order of the corners' names, so that a rerun gives the same corners."""
    corners = sorted({corner for _, corner in results})
    held = {corner: covers(rows, results, worsts, corner) for corner in corners}
    missing = frozenset({row for row, *_ in rows} - set().union(*(held.get(corner, set()) for corner in present)))
    useful = [corner for corner in corners if corner not in present and held[corner] & missing]
    holders = {row: [corner for corner in useful if row in held[corner]] for row in missing}
    bare = sorted(row for row, found in holders.items() if not found)
    if bare:
        raise CrossingError(f"no corner holds the worst value of {', '.join(bare)}")
    best = [None]

    def search(left, chosen):
        if not left:
            if best[0] is None or len(chosen) < len(best[0]):
                best[0] = list(chosen)
            return
        if best[0] is not None and len(chosen) + 1 >= len(best[0]):
            return
        row = min(sorted(left), key=lambda name: len(holders[name]))
        for corner in holders[row]:
            search(left - held[corner], chosen + [corner])

    search(missing, [])
    return sorted(best[0])


# runs

def cells(folder):
    """One netlist of the written uwb_pulser and tune_dac, as signoff hands the pulse benches."""
    parts = []
    for path in NETLISTS:
        if not path.is_file():
            raise CrossingError(f"{path}: no such netlist; `make netlists` writes it")
        parts.append(sim.read(path))
    path = Path(folder) / "cells.spice"
    try:
        path.write_text("\n".join(parts))
    except OSError as error:
        raise CrossingError(f"{path}: cannot write ({error.strerror})") from None
    return path


def head(entry):
    """The model header of a corner, with the spiral's model as signoff's [spice] include adds it."""
    try:
        models = kit().path("ngspice") / "models"
    except KitError as error:
        raise CrossingError(str(error)) from None
    return sim.header(sim.checked_entry(entry), models) + f"\n.include {INDUCTOR}\n"


FINE = replace(pulse.SOLVER, max_step_ps=pulse.SOLVER.max_step_ps / 10)


def run_case(job):
    """Figures of one pulse case at one corner, or {"failed": why}."""
    case, entry, folder, netlist, *fine = job
    try:
        where = sim.prepare(Path(folder))
        found = {"SIGNOFF_DIR": str(where), "SIGNOFF_CORNER": entry["name"], "vdd": entry["vdd"], "sample": False}
        return bench.measure(case, found, head(entry), Path(netlist), tank=False,
                             solver=FINE if fine and fine[0] else pulse.SOLVER)
    except (bench.BenchError, sim.SimError, pulse.PulseError, CrossingError) as error:
        return {"failed": str(error).splitlines()[0]}


def run_static(job):
    entry, folder, netlist = job
    try:
        return dac.static(netlist, folder, entry)
    except (dac.DacError, sim.SimError) as error:
        return {"failed": str(error).splitlines()[0]}


def batch(function, jobs, workers):
    if workers < 1:
        raise CrossingError(f"--workers {workers}: at least one")
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(function, jobs))


def pulse_runs(entries, folder, netlist, workers, cases=CASES, fine=False):
    jobs = [(case, entry, str(Path(folder) / case / entry["name"]), str(netlist), fine)
            for case in cases for entry in entries]
    return {(job[0], job[1]["name"]): found for job, found in zip(jobs, batch(run_case, jobs, workers))}


def accuracy(coarse, fine):
    """{(case, corner): (largest relative deviation, most lines apart) or the failure} of each run at a
    tenth of the step against the study's own run."""
    found = {}
    for key, figures in sorted(fine.items()):
        if "failed" in figures:
            found[key] = figures["failed"]
            continue
        try:
            found[key] = solver.compare(coarse[key], figures)
        except (KeyError, solver.SolverError) as error:
            found[key] = f"cannot compare ({error})"
    return found


def static_runs(entries, folder, netlist, workers):
    jobs = [(entry, str(Path(folder) / "static"), str(netlist)) for entry in entries]
    return {job[0]["name"]: found for job, found in zip(jobs, batch(run_static, jobs, workers))}


def study(folder, workers=8, rows=None, cases=CASES, reuse=None):
    """Every run of the study: the 64 combinations and tt, then the reruns of each row's worst, then
    the chosen corners again at a tenth of the step. reuse holds pulse runs of an earlier run of the
    study on the same netlist and setting, {(case, corner): figures}, which are not run again."""
    folder = Path(folder)
    try:
        sim.prepare(folder)
    except sim.SimError as error:
        raise CrossingError(str(error)) from None
    rows = report.binding_rows() if rows is None else rows
    netlist = cells(folder)
    corners = locked()
    typical = [corner for corner in corners if corner["process"] == "tt"]
    entries = {entry["name"]: entry for entry in combinations() + typical}
    reuse = reuse or {}
    results = dict(reuse)
    results.update(pulse_runs([entry for entry in entries.values()
                               if any((case, entry["name"]) not in reuse for case in cases)],
                              folder / "pulse", netlist, workers, cases))
    keep(folder, pulse_record(results))

    # the reruns follow the worst of the factorial alone, also when reused runs hold earlier reruns
    firsts = worst(rows, {key: found for key, found in results.items() if key[1] in entries})
    added = {}
    for _, corner, _ in firsts.values():
        for entry in reruns(entries[corner]):
            if entry["name"] not in entries:
                added[entry["name"]] = entry
    results.update(pulse_runs([entry for entry in added.values()
                               if any((case, entry["name"]) not in results for case in cases)],
                              folder / "pulse", netlist, workers, cases))
    entries.update(added)
    keep(folder, pulse_record(results))
    statics = static_runs(list(entries.values()), folder, netlist, workers)

    present = list(locked_names(entries.values(), locked()))
    chosen = choose(rows, results, worst(rows, results), present)
    fine = pulse_runs([entries[name] for name in chosen], folder / "fine", netlist, workers, cases, fine=True)
    return entries, results, statics, accuracy(results, fine)


def stopped(results):
    """Sorted (case, corner, why) of every run that stopped."""
    return sorted((case, corner, found["failed"]) for (case, corner), found in results.items() if "failed" in found)


def pulse_record(results):
    return {f"{case} {corner}": found for (case, corner), found in results.items()}


def reused(path):
    """{(case, corner): figures} of the pulse runs in an earlier run's results.json."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise CrossingError(f"{path}: cannot read the earlier runs ({error})") from None
    table = table.get("pulse", table) if isinstance(table, dict) else None
    if not isinstance(table, dict) or not table:
        raise CrossingError(f"{path}: holds no pulse runs")
    found = {}
    for key, figures in table.items():
        case, _, corner = key.partition(" ")
        if case not in CASES or not corner or not isinstance(figures, dict):
            raise CrossingError(f"{path}: {key!r} is not a pulse run of the study")
        found[(case, corner)] = figures
    return found


def keep(folder, found):
    try:
        (Path(folder) / "results.json").write_text(json.dumps(found, indent=1))
    except OSError as error:
        raise CrossingError(f"{error.filename}: cannot write ({error.strerror})") from None


# the record

DAC_ROWS = (("dac_monotonic", "monotonic", 1, None), ("dac_dnl", "dnl_max_lsb", None, 0.5))


def dac_misses(statics):
    """(corner, row, value) of every static run that misses the DAC's rows."""
    misses = []
    for corner, found in sorted(statics.items()):
        for row, figure, low, high in DAC_ROWS:
            value = figure_of(found, figure, f"static at {corner}")
            if (low is not None and value < low) or (high is not None and value > high):
                misses.append((corner, row, value))
    return misses


def describe(entry):
    return (f"{entry['process']} MOS, {entry.get('hbt', 'typ')} HBT, {entry.get('res', 'typ')} RES, "
            f"{entry.get('cap', 'typ')} CAP, {entry['temp']:g} C, {entry['vdd']:g} V")


def markdown(commit, entries, results, statics, rows, corners, checked, source=""):
    """doc/crossings.md from the study's runs; checked is accuracy() at the chosen corners."""
    worsts = worst(rows, results)
    present = [name for name, locked_name in locked_names(entries.values(), corners).items()]
    chosen = choose(rows, results, worsts, present)
    aliases = locked_names(entries.values(), corners)

    def shown(corner):
        return f"{corner} ({aliases[corner]})" if aliases.get(corner, corner) != corner else corner

    row_lines = []
    for row, case, figure, low, high in rows:
        value, corner, share = worsts[row]
        locked_best = [margin(figure_of(results[(case, each)], figure, each), low, high)
                       for each in present if (case, each) in results]
        row_lines.append([row, f">= {low:g}" if low is not None else f"<= {high:g}", f"{value:.4g}", shown(corner),
                          f"{share * 100:+.1f} %", f"{min(locked_best) * 100:+.1f} %" if locked_best else ""])
    stress_lines = []
    cases = sorted({case for case, _ in results}, key=lambda case: (CASES + (case,)).index(case))
    for corner in sorted({corner for _, corner in results}):
        cells = [shown(corner)]
        for case in cases:
            found = results.get((case, corner))
            cells += ["" if found is None else "stopped" if "failed" in found
                      else f"{figure_of(found, figure, f'{case} at {corner}'):.3f}" for figure in STRESS]
        stress_lines.append(cells)
    dac_lines = [[shown(corner), f"{found['monotonic']:g}", f"{found['dnl_max_lsb']:.3f}", f"{found['out_code0_v']:.4f}",
                  f"{found['out_code31_v']:.4f}", f"{found['rout_code0_kohm']:.2f}", f"{found['rout_code31_kohm']:.2f}"]
                 for corner, found in sorted(statics.items())]
    misses = dac_misses(statics)
    added_lines = [[corner, describe(entries[corner]), ", ".join(sorted(covers(rows, results, worsts, corner)))]
                   for corner in chosen]
    failing = [(row, *worsts[row]) for row, *_ in rows if worsts[row][2] < 0]
    stops = "\n".join(f"- {case} at {shown(corner)}: {report.portable(why)}" for case, corner, why in stopped(results))
    check_lines = []
    for (case, corner), found in sorted(checked.items()):
        if isinstance(found, str):
            check_lines.append([case, corner, "stopped: " + report.portable(found)[:80], "", ""])
            continue
        relative, apart = found
        check_lines.append([case, corner, f"{relative * 100:.2f} %", f"{apart:.2f}",
                            "holds" if solver.within(relative, apart) else "fails"])
    entries_toml = "\n\n".join(
        "[[corner]]\n" + "\n".join(f"{key} = {entries[corner][key]!r}".replace("'", '"')
                                    for key in ("name", "process", "vdd", "temp", "res", "cap", "hbt"))
        for corner in chosen)
    return TEMPLATE.format(
        command=COMMAND, commit=commit, count=len(entries), runs=len(results) + len(statics),
        stops=stops or "None.", source=source,
        accuracy=ACCURACY * 100, line=LINE_GHZ,
        rows=report.table(["row", "limit", "worst", "at", "margin", "least margin at the locked corners"], row_lines),
        added=report.table(["corner", "sections", "rows whose worst it holds"], added_lines) if added_lines
        else "The locked corners hold every row's worst value.",
        failing=("\n".join(f"- {row}: {value:.4g} at {shown(corner)} ({share * 100:+.1f} %)"
                           for row, value, corner, share in failing) or "None."),
        stress=report.table(["corner"] + [f"{case} {label}" for case in cases for label in ("VCE", "VGS")],
                            stress_lines),
        step=pulse.SOLVER.max_step_ps, fine_step=FINE.max_step_ps,
        checks=report.table(["case", "corner", "worst of vpp, FWHM, power", "spectral lines apart",
                             "2 percent, one line"], check_lines) if check_lines else "No corner was added.",
        toml=entries_toml or "# none",
        dac=report.table(["corner", "monotonic", "DNL (LSB)", "code 0 (V)", "code 31 (V)", "Rout code 0 (kohm)",
                          "Rout code 31 (kohm)"], dac_lines),
        dac_misses="\n".join(f"- {row} at {shown(corner)}: {value:.4g}" for corner, row, value in misses) or "None.")


TEMPLATE = """\
<!-- Written by `{command}` from howspark/sizing/crossings.py; do not edit. -->
# Corner crossings

The specification's three corners (tt, slow and fast) do not bound every combination of the kit's
corner sections. This study runs the pulse cases short, long_low and long_high of the written
uwb_pulser, with vtune from tune_dac's operating point as on the signoff benches, at every
combination of MOS (ss, ff), HBT, RES and CAP (wcs, bcs), temperature (-40 and 125 C) and supply
(1.08 and 1.32 V), and at tt. For each binding row it then reruns the worst combination with the
MOS section at sf and at fs (with typical diodes, as the kit has no skewed diode section) and at
27 C. Every figure below comes from one run of `{command}` at commit {commit}: {count} corners,
{runs} runs.{source}

## Runs that stopped

A run that stopped gives no figure, so the rows' worst values below leave it out, and the study
fails until it runs through.

{stops}

## Worst value of each binding row

{rows}

## Added sign-off corners

A corner holds a row's worst value when its own value is within {accuracy:g} percent of it, or
within one spectral line ({line:g} GHz) for a frequency. These are the fewest corners that, with
the locked ones, hold every row, and signoff/pulser.toml adds them.

{added}

In signoff/pulser.toml they read:

```toml
{toml}
```

Rows that fail somewhere in the study:

{failing}

## Solver check at the added corners

The study runs at the pulse benches' maximum step of {step:g} ps. At each added corner the three
cases run again at {fine_step:g} ps, and vpp, FWHM and power must agree within 2 percent, the
peak and band edges within one spectral line.

{checks}

## Stress

The largest npn13G2 collector-emitter voltage (VCE, vce_max_v) and the largest |VGS| of either
varactor (VGS, varactor_vgs_max_v) in each run, in volts.

{stress}

## tune_dac

The static bench at every corner of the study.

{dac}

Misses of the DAC's rows:

{dac_misses}
"""


def write(path, folder, workers=8, reuse=None):
    """Run the study and write its page; fails after writing it when a run stopped."""
    commit = report.commit(own=Path(path))
    earlier = reused(reuse) if reuse else None
    entries, results, statics, checked = study(folder, workers, reuse=earlier)
    keep(folder, {"entries": entries, "pulse": pulse_record(results),
                  "static": statics, "fine": {f"{case} {corner}": found for (case, corner), found in checked.items()}})
    source = "" if not earlier else (
        f" The {len(earlier)} pulse runs of {report.portable(str(reuse))} were read back, not run again; that file "
        f"records no commit, and {len(results) - len(earlier)} pulse runs were run at {commit}.")
    text = markdown(commit, entries, results, statics, report.binding_rows(), locked(), checked, source)
    try:
        Path(path).write_text(report.portable(text))
    except OSError as error:
        raise CrossingError(f"{error.filename}: cannot write ({error.strerror})") from None
    stops = stopped(results)
    if stops:
        raise CrossingError(f"{len(stops)} runs stopped, the first {stops[0][0]} at {stops[0][1]}: {stops[0][2]}; "
                            f"the page {path} lists them")
    return path
