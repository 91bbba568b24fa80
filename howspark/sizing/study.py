"""Spike-circuit studies on the spike bench: the schemes and the solver settings, at three corners."""

import math
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.signal import hilbert

from howspark import sim
from howspark.sizing import bench, schematics, spike

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("slow", "tt", "fast")
MODES = ("short", "long")
SCHEMES = {"npn": spike.CHOSEN, "npn undegenerated": replace(spike.CHOSEN, degeneration=()),
           "nmos": replace(spike.CHOSEN, scheme="nmos")}
# settings of the solver study; the reference of each is the same at a ten times finer step
SOLVERS = {
    "gear 2, 2 ps, reltol 1e-4": bench.Solver("gear", 2, 2.0, 1e-4),
    "gear 2, 2 ps, reltol 1e-3": bench.Solver("gear", 2, 2.0, 1e-3),
    "gear 2, 3 ps, reltol 1e-3": bench.Solver("gear", 2, 3.0, 1e-3),
    "gear 2, 4 ps, reltol 1e-3": bench.Solver("gear", 2, 4.0, 1e-3),
    "gear 2, trtol 1, 5 ps, reltol 1e-3": bench.Solver(max_step_ps=5.0, trtol=1, abstol=1e-10, vntol=1e-5),
    "gear 2, 20 ps, reltol 1e-3": bench.Solver("gear", 2, 20.0, 1e-3),
    "trapezoidal, 1 ps, reltol 1e-3": bench.Solver("trap", 2, 1.0, 1e-3),
    "backward Euler, 1 ps, reltol 1e-3": bench.Solver("gear", 1, 1.0, 1e-3),
}
COMPARED = ("peak_ma", "fwhm_ps", "vpp_mv")
EDGE_POINTS = 20
EDGE_SHARE = 0.05
ACCURACY = 0.02


class StudyError(RuntimeError):
    pass


def spread(values):
    """Largest over smallest of positive numbers."""
    values = list(values)
    if not values:
        raise StudyError("a spread of no values")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"a spread needs positive numbers, not {value!r}")
    return max(values) / min(values)


def envelope(path, start_ns, stop_ns):
    """(envelope FWHM in ps, peak-to-peak in mV) of v(outp) - v(outn) between two times."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: cannot read the waveform ({error})") from None
    if data.shape[1] < 12 or data.shape[0] < 100:
        raise StudyError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, not a spike bench waveform")
    time_s, output = data[:, 0], data[:, 9] - data[:, 11]
    window = (time_s >= start_ns * 1e-9) & (time_s <= stop_ns * 1e-9)
    if window.sum() < 100:
        raise StudyError(f"{path}: too few points between {start_ns} and {stop_ns} ns")
    grid = np.arange(time_s[window][0], time_s[window][-1], 1e-12)
    samples = np.interp(grid, time_s[window], output[window])

    # the transform takes the window as periodic, so a pulse that the window cuts wraps round
    edges = np.concatenate([samples[:EDGE_POINTS], samples[-EDGE_POINTS:]])
    if np.abs(edges).max() > EDGE_SHARE * np.abs(samples).max():
        raise StudyError(f"{path}: the pulse is not over within {start_ns} to {stop_ns} ns")
    magnitude = np.abs(hilbert(samples))
    above = np.flatnonzero(magnitude >= magnitude.max() / 2)
    return (grid[above[-1]] - grid[above[0]]) * 1e12, (output[window].max() - output[window].min()) * 1e3


def driver_netlist():
    path = ROOT / "build" / "spice" / "schmitt.spice"
    if not path.is_file():
        raise StudyError(f"{path} is missing; `make` writes it")
    return path


def run_bench(circuit, corner, folder, solver=bench.CHOSEN_SOLVER, periods=bench.PERIODS, driver=None):
    """Every figure of the spike bench at one corner, with each mode's envelope FWHM and swing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "spike.spice"
    netlist.write_text(schematics.spice(spike.schematic(circuit)))
    deck = folder / "spike.sp"
    deck.write_text(bench.deck(circuit, solver, periods))
    started = time.monotonic()
    try:
        found = sim.run(deck, [driver or driver_netlist(), netlist, ROOT / "models" / "inductor3.lib"],
                        folder / "run", corner, timeout=1800)
    except sim.SimError as error:
        raise StudyError(str(error)) from None
    found["seconds"] = time.monotonic() - started
    try:
        found.update(sim.solver_counts(sim.read(folder / "run" / "run.log"), folder / "run" / "run.log"))
    except sim.SimError as error:
        raise StudyError(str(error)) from None
    stop = bench.EDGE_NS + periods * bench.PERIOD_NS
    for mode in MODES:
        fwhm, swing = envelope(folder / "run" / f"spike_{mode}.dat", stop - bench.PERIOD_NS, stop)
        found[f"{mode}_envelope_fwhm_ps"] = fwhm
        found[f"{mode}_vpp_mv"] = swing
    return found


def _scheme_case(args):
    name, corner, folder, driver = args
    where = Path(folder) / name.replace(" ", "_") / corner
    return (name, corner), run_bench(SCHEMES[name], corner, where, driver=driver)


def schemes(folder, workers=4, driver=None):
    """{scheme: {corner: figures}} of both spike schemes."""
    cases = [(name, corner, str(folder), driver) for name in SCHEMES for corner in CORNERS]
    results = {name: {} for name in SCHEMES}
    with ProcessPoolExecutor(workers) as pool:
        for (name, corner), found in pool.map(_scheme_case, cases):
            results[name][corner] = found
    return results


def _solver_case(args):
    label, solver, fine, corner, folder, driver = args
    step = solver.max_step_ps / (10 if fine else 1)
    setting = replace(solver, max_step_ps=step)
    where = Path(folder) / f"{label.replace(' ', '_').replace(',', '')}{'_fine' if fine else ''}" / corner
    try:
        return (label, fine, corner), run_bench(spike.CHOSEN, corner, where, setting, driver=driver)
    except StudyError as error:
        return (label, fine, corner), {"failed": str(error).splitlines()[0]}


def solvers(folder, workers=4, driver=None, settings=SOLVERS):
    """{setting: {corner: {"coarse": figures, "fine": figures}}}; a failed run holds "failed"."""
    cases = [(label, solver, fine, corner, str(folder), driver)
             for label, solver in settings.items() for fine in (False, True) for corner in CORNERS]
    results = {label: {corner: {} for corner in CORNERS} for label in settings}
    with ProcessPoolExecutor(workers) as pool:
        for (label, fine, corner), found in pool.map(_solver_case, cases):
            results[label][corner]["fine" if fine else "coarse"] = found
    return results


def deviation(coarse, fine, figure):
    """Relative deviation of a figure from its ten times finer run."""
    reference = fine[figure]
    if reference == 0:
        raise StudyError(f"{figure} is 0 in the finer run")
    return coarse[figure] / reference - 1


def worst_deviation(result):
    """(largest |deviation| over the compared figures of both modes, its figure), or None if a run failed."""
    coarse, fine = result.get("coarse", {}), result.get("fine", {})
    if "failed" in coarse or "failed" in fine or not coarse or not fine:
        return None
    worst = (0.0, "")
    for mode in MODES:
        for figure in COMPARED:
            name = f"{mode}_{figure}"
            value = deviation(coarse, fine, name)
            if abs(value) > abs(worst[0]):
                worst = (value, name)
    return worst
