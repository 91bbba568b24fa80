"""doc/sizing.md: the chosen values, the studies behind them and the figures at three corners."""

import subprocess
from dataclasses import fields, replace
from pathlib import Path

import tomllib

from howspark import spiral
from howspark.sizing import bench, cb3, cost, faults, pulse, pulser, schmitt, solver, spike, study, tank, timing
from howspark.sizing.targets import TARGETS

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "python3 -m howspark.sizing report"
SECTIONS = ("solver", "schmitt", "schemes", "timing", "cb3", "cost")


class ReportError(RuntimeError):
    pass


def commit(own=Path("doc/sizing.md")):
    """The commit the studies run on; a change to anything but the page they write (own) is refused."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot ask git for the commit ({error})") from None
    mine = Path(own).resolve().relative_to(ROOT).as_posix() if Path(own).is_absolute() else Path(own).as_posix()
    others = [line for line in changed if line[3:].strip() != mine]
    if others:
        raise ReportError(f"the tree has changes ({others[0].strip()}, ...); commit them so that the "
                          "report can name the run")
    return head


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def number(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 1000 else f"{value:.0f}"


TARGET_LABELS = {
    "frequency_code0_ghz": "centre frequency at code 0 (GHz)",
    "frequency_code31_ghz": "centre frequency at code 31 (GHz)",
    "spike_spread_max": "spread of the spike's peak over the corners, at most",
    "short_fwhm_ps": "envelope FWHM in short mode (ps)",
    "long_fwhm_ps": "envelope FWHM in long mode (ps)",
    "long_fwhm_margin": "long-mode margin to both ends of its window at every corner",
    "long_fwhm_window_ps": "long-mode window of the specification (ps)",
    "first_lobe_min": "first lobe over the largest excursion, at least",
    "quench_share_min": "share of the tank loss in R2, at least",
    "vpp_tt_mv": "differential output at tt (mV)",
    "vpp_worst_mv": "differential output at the worst corner (mV)",
    "short_energy_pj": "energy per pulse in short mode, below (pJ)",
    "late_current_max": "T4's current after the spike over its peak, below",
    "late_time_ns": "time after the edge of that check (ns)",
}


def portable(text):
    """text with this machine's paths written relative to the project, or to $PDK_ROOT for the kit's."""
    import os

    text = text.replace(f"{ROOT}/", "").replace(str(ROOT), ".")
    kit_root = os.environ.get("PDK_ROOT", "/opt/pdk").rstrip("/")
    return text.replace(f"{kit_root}/", "$PDK_ROOT/") if kit_root else text


def shown(value):
    if isinstance(value, tuple):
        return " to ".join(shown(part) for part in value)
    return f"{value:g}"


def targets_section():
    return table(["target at tt", "value"], [[TARGET_LABELS.get(item.name, item.name), shown(getattr(TARGETS, item.name))]
                                             for item in fields(TARGETS)])


def solver_section(results):
    rows = []
    for label, corners in results.items():
        for corner in study.CORNERS:
            result = corners[corner]
            worst = study.worst_deviation(result)
            if worst is None:
                failed = result.get("coarse", {}).get("failed") or result.get("fine", {}).get("failed")
                rows.append([label, corner, "failed", portable(failed.split(": ", 1)[-1])[:90], ""])
            else:
                value, figure = worst
                verdict = "holds" if abs(value) <= study.ACCURACY else "fails"
                rows.append([label, corner, f"{value * 100:+.2f} % ({figure})", verdict,
                             f"{result['coarse']['seconds']:.1f}"])
    return table(["setting", "corner", "worst deviation from a ten times finer step", "2 percent",
                  "seconds, both modes, 3 periods"], rows)


def chosen_solver(results):
    """The label of the chosen solver, which must hold 2 percent at every corner."""
    labels = [label for label, solver in study.SOLVERS.items() if solver == bench.CHOSEN_SOLVER]
    if not labels:
        raise ReportError(f"the chosen solver {bench.CHOSEN_SOLVER} is not among the studied settings")
    label = labels[0]
    for corner in study.CORNERS:
        worst = study.worst_deviation(results[label][corner])
        if worst is None or abs(worst[0]) > study.ACCURACY:
            raise ReportError(f"the chosen solver ({label}) does not hold 2 percent at {corner}: {worst}")
    return label


def coarser_text(results):
    """Which of the spike bench's other settings fail, and where."""
    chosen = bench.CHOSEN_SOLVER
    parts = []
    for label, setting in study.SOLVERS.items():
        if setting == chosen:
            continue
        failing = [corner for corner in study.CORNERS
                   if (worst := study.worst_deviation(results[label][corner])) is None or abs(worst[0]) > study.ACCURACY]
        parts.append(f"{label} fails at {', '.join(failing)}" if failing else f"{label} holds at every corner")
    return "Of the other settings, " + "; ".join(parts) + "." if parts else ""


def scheme_section(results):
    header = ["figure", *[f"{name} {corner}" for name in results for corner in study.CORNERS]]
    names = [("short_peak_ma", "spike peak, short mode (mA)"), ("long_peak_ma", "spike peak, long mode (mA)"),
             ("short_fwhm_ps", "spike FWHM, short mode (ps)"), ("long_fwhm_ps", "spike FWHM, long mode (ps)"),
             ("short_envelope_fwhm_ps", "stand-in envelope FWHM, short mode (ps)"),
             ("long_envelope_fwhm_ps", "stand-in envelope FWHM, long mode (ps)"),
             ("short_vpp_mv", "stand-in swing, short mode (mV)"), ("long_vpp_mv", "stand-in swing, long mode (mV)"),
             ("short_tail_min_v", "tail node, lowest, short mode (V)"),
             ("long_tail_min_v", "tail node, lowest, long mode (V)"),
             ("short_late_ratio", "T4 4 ns after the edge over its peak, short mode"),
             ("long_late_ratio", "T4 4 ns after the edge over its peak, long mode"),
             ("short_power_mw", "supply power, short mode (mW)"), ("long_power_mw", "supply power, long mode (mW)")]
    rows = [[label, *[number(results[name][corner][key]) for name in results for corner in study.CORNERS]]
            for key, label in names]
    spreads = ["peak spread over the corners, short mode",
               *[f"{study.spread(results[name][c]['short_peak_ma'] for c in study.CORNERS):.2f}"
                 for name in results for _ in study.CORNERS]]
    rows.append(spreads)
    devices = sorted({key.split("_", 2)[2].rsplit("_", 1)[0] for name in results for key in results[name]["tt"]
                      if key.startswith(("short_vce_", "long_vce_"))})
    for device in devices:
        for kind, label in (("vce", "largest VCE"), ("vcb", "largest VCB"), ("vcbmin", "least VCB")):
            values = []
            for name in results:
                for corner in study.CORNERS:
                    found = [results[name][corner].get(f"{mode}_{kind}_{device}_v") for mode in study.MODES]
                    found = [value for value in found if value is not None]
                    pick = min if kind == "vcbmin" else max
                    values.append(number(pick(found)) if found else "")
            rows.append([f"{device.upper()} {label} over both modes (V)", *values])
    return table(header, rows)


def timing_section(budget, schemes):
    rows = []
    chosen = schemes["npn"]
    for corner in study.CORNERS:
        terms = budget[corner]
        reference = budget["tt"]
        rows.append([corner, f"{terms.rb / 1e3:.2f}", f"{terms.cbe3 * 1e15:.1f}", f"{terms.short_cap * 1e15:.1f}",
                     f"{terms.t7_drain * 1e15:.2f}", f"{terms.cb3 * 1e15:.0f}", f"{terms.t7_on:.0f}",
                     f"{terms.tau1 * 1e12:.0f}", f"{terms.tau2 * 1e12:.0f}", f"{terms.tau2 / reference.tau2:.3f}",
                     f"{chosen[corner]['short_fwhm_ps'] / (terms.tau1 * 1e12):.2f}",
                     f"{chosen[corner]['long_fwhm_ps'] / (terms.tau2 * 1e12):.2f}",
                     f"{chosen[corner]['long_envelope_fwhm_ps']:.0f}"])
    return table(["corner", "RB (kohm)", "CBE3 (fF)", "short cap (fF)", "T7 drain (fF)", "CB3 (fF)",
                  "T7 on (ohm)", "tau1 (ps)", "tau2 (ps)", "tau2 to tt", "short spike FWHM over tau1",
                  "long spike FWHM over tau2", "long envelope FWHM (ps)"], rows)


def value_section(circuit=spike.CHOSEN):
    reasons = {
        "scheme": "the scheme study below: the smallest spread of the spike's peak",
        "reference": "R_C, with the mirror ratio, sets the spike's peak; (vdd - VBE) / R_C tracks the supply",
        "diode_emitters": "the mirror's reference",
        "t4_devices": "two devices of ten emitters, so each emitter carries about 0.6 mA at the peak, near the npn13G2's best fT",
        "t4_emitters": "at most ten emitters in one npn13G2",
        "degeneration": "12 ohm in each T4's emitter compresses the peak's spread (scheme npn undegenerated below)",
        "t3_emitters": "T3 only switches; one emitter keeps CBE3 small",
        "rb": "tau1 = RB (CBE3 + short cap + T7 drain) for a short-mode envelope near 320 ps at tt (equation (1))",
        "short_cap": "the rest of tau1, a gate capacitor so that it falls where rppd rises",
        "cb3": "tau2 = RB (CBE3 + short cap + CB3) + R_T7 CB3 for a long-mode envelope near 2 ns at tt (equation (2))",
        "t7": "its on-resistance adds R_T7 CB3 to tau2; wider put more drain capacitance on the base",
        "nmos_reference": "scheme nmos only",
        "nmos_tail": "scheme nmos only",
    }
    rows = [[item.name, getattr(circuit, item.name), reasons.get(item.name, "")] for item in fields(circuit)]
    return table(["value", "chosen", "set by"], rows)


def schmitt_section(results):
    text = schmitt.table(results)
    found = schmitt.misses(results)
    if found:
        text += "\n\nMissed targets: " + "; ".join(found) + "."
    return text


def cost_section(results):
    rows = [[corner, f"{found['seconds']:.1f}", f"{found['seconds'] / 2:.1f}"] for corner, found in results.items()]
    return table(["corner", "seconds for both modes, 18 periods each", "seconds a transient"], rows)


LIMITS = ROOT / "signoff" / "pulser.limits.toml"
CASES = ("short", "long_low", "long_high")
# short mode at code 31, whose rows the specification holds at tt only
HIGH = "short_high"
HIGH_CORNERS = ("tt",)
# the pair of the design review's probe, which saturated in long mode (section Pair)
EARLIER_PAIR = (2, 4)
TANK_REASONS = {
    "spiral": "with the varactors, 7.2 GHz at code 0 and 8.5 to 8.7 GHz at code 31 at tt (equation (3), then the pulse "
              "runs) on the published current sheet; the model fitted to the EM solve puts both about 4 percent higher "
              "(see The spiral model's inductance), which Sizing IV takes up",
    "varactor_fingers": "the tuning range: the varactors' ratio against the fixed capacitance around them",
    "quench": "R2, about 165 ohm, at least two thirds of the tank's loss at every corner",
    "output_cap": "swing into the 50 ohm loads against the fixed capacitance they add to the tank",
    "t5_emitters": "the smaller device of the pair; twice the probe's 2, so that the pair stays out of saturation in long mode (section Pair)",
    "t6_emitters": "the larger device, on tb, so that every pulse starts with a positive lobe of outp - outn; the ratio 2 sets the first lobe",
    "filter_resistor": "the vtune filter's rppd, about 10 kohm",
    "filter_cap": "the vtune filter's gate capacitor, about 10 ns with the rppd",
}


def spec_rows(path=LIMITS):
    """(row, case, figure, min, max, the row's table) of every row of the locked pulser file."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: cannot read the rows ({error})") from None
    return [(row["name"], *row["figure"].partition(".")[::2], row.get("min"), row.get("max"), row)
            for row in table.get("spec", [])]


def binding_rows(path=LIMITS):
    """(row, case, figure, min, max) of every binding row of a pulse bench without mismatch samples."""
    rows = [found[:5] for found in spec_rows(path)
            if found[1] in CASES and not found[5].get("stretch") and not found[5].get("samples")]
    if not rows:
        raise ReportError(f"{path}: no binding pulse row")
    return rows


def margin(value, low, high):
    """Distance to the limit as a share of it; negative when the row fails."""
    if low is not None:
        return (value - low) / abs(low)
    return (high - value) / abs(high)


def rows_section(results):
    lines = []
    for name, case, figure, low, high in binding_rows():
        cells = [name, f">= {low:g}" if low is not None else f"<= {high:g}"]
        worst = None
        for corner in study.CORNERS:
            found = results.get((case, corner, False), {})
            if "failed" in found or figure not in found:
                cells.append("failed")
                continue
            share = margin(found[figure], low, high)
            worst = share if worst is None else min(worst, share)
            cells.append(f"{found[figure]:.4g}")
        cells.append("" if worst is None else f"{worst * 100:+.0f} %")
        lines.append(cells)
    return table(["row", "limit", *study.CORNERS, "least margin"], lines)


def pulse_solver_section(results):
    lines = []
    checked = [(case, corner) for case in CASES for corner in study.CORNERS]
    checked += [(HIGH, corner) for corner in HIGH_CORNERS]
    for case, corner in checked:
        coarse, fine = results.get((case, corner, False), {}), results.get((case, corner, True), {})
        if "failed" in coarse or "failed" in fine or not coarse or not fine:
            lines.append([case, corner, "failed", "", "", "", f"{coarse.get('seconds', 0):.0f}"])
            continue
        relative, apart = solver.compare(coarse, fine)
        lines.append([case, corner, f"{relative * 100:.2f} %", f"{apart:.2f}",
                      "holds" if solver.within(relative, apart) else "fails",
                      f"{fine['seconds']:.0f}", f"{coarse['seconds']:.0f}"])
    return table(["case", "corner", "worst of vpp, FWHM, power", "spectral lines apart", "2 percent, one line",
                  "seconds at a tenth of the step", "seconds, one transient"], lines)


def chosen_candidate():
    """The label of the chosen setting among the candidates of the whole-schematic study."""
    labels = [label for label, setting in solver.CANDIDATES.items() if setting == pulse.SOLVER]
    if len(labels) != 1:
        raise ReportError(f"the chosen solver {pulse.SOLVER} is not among the whole-schematic candidates")
    return labels[0]


def candidates_section(results):
    """Every candidate over the ten cases against the reference, and each case that one misses."""
    rows = solver.summary(results)
    chosen = chosen_candidate()
    if rows[chosen][0] != rows[chosen][1]:
        raise ReportError(f"the chosen solver ({chosen}) holds {rows[chosen][0]} of {rows[chosen][1]} cases")

    def ratio(value):
        return "" if value is None else f"{value:.2f}"

    lines = [[label + (" (chosen)" if label == chosen else ""), f"{held} of {count}", f"{worst * 100:.2f} %",
              f"{apart:.2f}", ratio(iterations), ratio(points), ratio(seconds)]
             for label, (held, count, worst, apart, iterations, points, seconds) in rows.items()]
    summary = table(["setting", "cases held", "worst of vpp, FWHM, power", "most spectral lines apart",
                     f"Newton iterations, {solver.BASE} over this", "time points, the same", "CPU seconds, the same"],
                    lines)
    misses = []
    for label in solver.CANDIDATES:
        for case, corner in solver.CASES:
            found = results[label].get((case, corner), {"failed": "not run"})
            if "failed" in found:
                misses.append([label, case, corner, "stopped: " + portable(found["failed"])[:90]])
                continue
            relative, apart = solver.compare(found, results["reference"][(case, corner)])
            if not solver.within(relative, apart):
                misses.append([label, case, corner, f"{relative * 100:.2f} %, {apart:.2f} lines"])
    detail = table(["setting", "case", "corner", "miss"], misses) if misses else "No candidate missed a case."
    counts = table(["case", "corner", "Newton iterations", "time points", "CPU seconds"],
                   [[case, corner, f"{results[chosen][(case, corner)]['newton_iterations']:.0f}",
                     f"{results[chosen][(case, corner)]['time_points']:.0f}",
                     f"{results[chosen][(case, corner)]['cpu_seconds']:.1f}"] for case, corner in solver.CASES])
    return summary, detail, counts


def trials_section(rows):
    def cell(found):
        if isinstance(found, str):
            return "stopped: " + portable(found)[:60]
        relative, apart = found
        return f"{relative * 100:.2f} %, {apart:.2f} lines, {'holds' if solver.within(relative, apart) else 'fails'}"

    corners = {entry["name"]: entry for entry in solver.TRIALS}
    lines = []
    for case, name, found in rows:
        entry = corners[name]
        where = (f"{entry['process']} MOS, {entry['res']} RES, {entry['cap']} CAP, {entry['hbt']} HBT, "
                 f"{entry['vdd']:g} V, {entry['temp']:g} C")
        lines.append([case, where, *(cell(found[label]) for label in solver.TRIAL_SETTINGS)])
    base = solver.trial_misses(rows, solver.BASE)
    sentences = [f"The setting used before fails {len(base)} of the {len(rows)} cases there."]
    for label in solver.TRIAL_SETTINGS[1:]:
        misses, stops = solver.trial_misses(rows, label), solver.trial_stops(rows, label)
        if misses == base:
            sentences.append(f"{label} fails the same cases.")
        else:
            sentences.append(f"{label} fails {len(misses)}, {len(misses - base)} of them not failed before"
                             + (f", and stops in {len(stops)}" if stops else "") + ".")
    return table(["case", "combination", *solver.TRIAL_SETTINGS], lines), " ".join(sentences)


def choice_text(rows, tried):
    """Why the chosen setting, from the summary of the ten cases and the trial combinations."""
    chosen = chosen_candidate()
    cost = rows[chosen][4]
    cheaper = [label for label, row in rows.items() if row[0] == row[1] and row[4] is not None and row[4] > cost]
    text = f"We use {chosen}, {cost:.2f} times fewer Newton iterations than before over the ten cases."
    for label in cheaper:
        if label in solver.REJECTED:
            text += (f" {label} holds the ten cases too, at {rows[label][4]:.2f} times, but "
                     f"{solver.REJECTED[label]}, so it is not chosen.")
            continue
        if label not in solver.TRIAL_SETTINGS:
            text += (f" {label} holds the ten cases too, at {rows[label][4]:.2f} times, and was not run at the trial "
                     f"combinations, so it is not chosen untried.")
            continue
        stops = solver.trial_stops(tried, label)
        extra = solver.trial_misses(tried, label) - solver.trial_misses(tried, chosen) - stops
        if stops or extra:
            text += (f" {label} holds the ten cases too, at {rows[label][4]:.2f} times, but at the trial "
                     f"combinations below it stops in {len(stops)} and fails {len(extra)} more that {chosen} holds, "
                     f"so a mismatch sample or an added corner may stop it as well.")
        else:
            text += (f" {label} holds the ten cases too, at {rows[label][4]:.2f} times, and does no worse at the "
                     f"trial combinations. We keep the fixed-step setting because truncation-error control with "
                     f"larger caps stopped with \"timestep too small\" as T3 turns on (the table above), and a "
                     f"mismatch sample may stop it the same way.")
    return text


def forms_section(found):
    names = ("cap_vt0_ff", "q_vt0", "cap_vt12_ff", "q_vt12", "q_min")
    return table(["varactor netlist", *names], [[form] + [f"{found[form][name]:.4g}" for name in names]
                                                for form in cost.FORMS])


def netlist_cost_section(found):
    lines = []
    for variant, case, corner in cost.RUNS:
        figures = found.get((variant, case, corner), {"failed": "not run"})
        if "failed" in figures:
            lines.append([variant, case, corner, "failed: " + portable(figures["failed"])[:80], "", "", ""])
            continue
        clean = found.get(("written schematic", case, corner), {})
        share = ("" if "failed" in clean or not clean
                 else f"{figures['cpu_seconds'] / clean['cpu_seconds']:.2f}")
        lines.append([variant, case, corner, f"{figures['newton_iterations']:.0f}", f"{figures['time_points']:.0f}",
                      f"{figures['cpu_seconds']:.1f}", share])
    return table(["netlist", "case", "corner", "Newton iterations", "time points", "CPU seconds",
                  "CPU over the written schematic's"], lines)


def stretch_rows(path=LIMITS, case=None):
    """(row, case, figure, min, max) of every row of the short_high bench."""
    case = case or HIGH
    rows = [found[:5] for found in spec_rows(path) if found[1] == case]
    if not rows:
        raise ReportError(f"{path}: no row of the bench {case}")
    return rows


def high_section(results):
    lines = []
    for name, case, figure, low, high in stretch_rows():
        for corner in HIGH_CORNERS:
            found = results.get((case, corner, False), {})
            value = "failed" if "failed" in found or figure not in found else f"{found[figure]:.4g}"
            share = "" if value == "failed" else f"{margin(found[figure], low, high) * 100:+.0f} %"
            lines.append([name, corner, f">= {low:g}" if low is not None else f"<= {high:g}", value, share])
    return table(["stretch row", "corner", "limit", "value", "margin"], lines)


PAIR_FIGURES = ("peak_ghz", "band_low_ghz", "band_high_ghz", "fwhm_max_ps", "vpp_min_mv", "power_mw")


def pair_section(earlier, chosen):
    """The long_high case at slow for the earlier pair and the chosen one, each at both steps."""
    lines = []
    for label, results in ((f"{EARLIER_PAIR[0]} and {EARLIER_PAIR[1]}", earlier),
                           (f"{pulser.CHOSEN.t5_emitters} and {pulser.CHOSEN.t6_emitters}", chosen)):
        for fine in (False, True):
            found = results.get(("long_high", "slow", fine), {})
            step = pulse.SOLVER.max_step_ps / (10 if fine else 1)
            if "failed" in found or not found:
                lines.append([label, f"{step:g}", "failed"] + [""] * (len(PAIR_FIGURES) - 1))
                continue
            lines.append([label, f"{step:g}"] + [f"{found[name]:.4g}" for name in PAIR_FIGURES])
    return table(["T5 and T6 emitters", "maximum step (ps)", *PAIR_FIGURES], lines)


def tank_section(folder, results):
    lines, losses = [], []
    for corner in study.CORNERS:
        for code, case in ((0, "long_low"), (31, "long_high")):
            estimate, found = tank.estimate(Path(folder) / f"{corner}_{code}", corner, code, 12e-3)
            loss = tank.loss(Path(folder) / f"{corner}_{code}", corner, code, estimate.frequency)
            measured = results[(case, corner, False)]["peak_ghz"]
            lines.append([corner, code, f"{estimate.varactor * 1e15:.0f}", f"{found['varactor_q']:.0f}",
                          f"{estimate.pair * 1e15:.1f}", f"{estimate.output * 1e15:.1f}", f"{estimate.spiral * 1e15:.1f}",
                          f"{estimate.inductance * 1e9:.3f}", f"{estimate.frequency / 1e9:.2f}", f"{measured:.2f}",
                          f"{estimate.frequency / 1e9 / measured:.3f}", f"{loss['quench_share']:.3f}",
                          f"{loss['r2_ohm']:.0f}"])
    return table(["corner", "code", "C1 = C2 (fF)", "varactor Q", "pair (fF)", "loads (fF)", "spiral (fF)",
                  "L1 + L2 (nH)", "equation (3) (GHz)", "FFT peak, long mode (GHz)", "ratio", "R2's share of the loss",
                  "R2 at the frequency (ohm)"], lines)


def inductance_section(folder):
    """Equation (3) at tt, codes 0 and 31, with Mohan's published c1 and with the model's fitted one."""
    width, space, diameter, turns = pulser.CHOSEN.spiral
    published = spiral.inductance(width * 1e-6, space * 1e-6, diameter * 1e-6, turns, spiral.MOHAN)
    lines = []
    for code in (0, 31):
        estimate, _ = tank.estimate(Path(folder) / f"tt_{code}", "tt", code, 12e-3)
        before = replace(estimate, inductance=published)
        lines.append([code, f"{(estimate.varactor / 2 + estimate.cpara) * 1e15:.1f}", f"{published * 1e9:.3f}",
                      f"{before.frequency / 1e9:.3f}", f"{estimate.inductance * 1e9:.3f}",
                      f"{estimate.frequency / 1e9:.3f}", f"{(estimate.frequency / before.frequency - 1) * 100:+.2f}"])
    return table(["code", "C_tank (fF)", "L1 + L2, c1 = 1.07 (nH)", "equation (3) (GHz)",
                  f"L1 + L2, c1 = {spiral.C1_FIT:g} (nH)", "equation (3) (GHz)", "shift (%)"], lines)


def faults_section(found, clean):
    names = ("peak_ghz", "band_low_ghz", "band_high_ghz", "fwhm_max_ps", "fwhm_min_ps", "vpp_min_mv", "polarity",
             "first_lobe_min")
    lines = []
    for fault in faults.PATCHES:
        for case in CASES:
            for corner in study.CORNERS:
                figures = found.get((fault, case, corner), {})
                if "failed" in figures:
                    lines.append([fault, case, corner, "failed: " + portable(figures["failed"])[:80]]
                                 + [""] * (len(names) - 1))
                    continue
                reference = clean[(case, corner, False)]
                lines.append([fault, case, corner] + [f"{figures[name]:.3g} ({reference[name]:.3g})" for name in names])
    return table(["fault", "case", "corner", *names], lines)


def write(path, folder=ROOT / "build" / "sizing", workers=8):
    head = commit()
    folder = Path(folder)
    solvers = study.solvers(folder / "solver", workers)
    schemes = study.schemes(folder / "schemes", workers)
    cb3_results = cb3.run(folder / "cb3")
    budget = timing.budget(folder / "timing", cb3_results)
    trigger = schmitt.study(folder / "schmitt")
    spike_cost = {corner: study.run_bench(spike.CHOSEN, corner, folder / "cost" / corner, periods=18)
            for corner in study.CORNERS}
    # every pulse run in one pool: the cases at the corners, short_high at tt, and the earlier pair
    trials = solver.trial_jobs(folder / "trials")
    listed = (solver.jobs(folder / "candidates") + trials
              + pulse.jobs(folder / "pulse", CASES, fine=True)
              + pulse.jobs(folder / "pulse", (HIGH,), HIGH_CORNERS, fine=True)
              + pulse.jobs(folder / "pair", ("long_high",), ("slow",), fine=True,
                           tank=pulser.variant(t5_emitters=EARLIER_PAIR[0], t6_emitters=EARLIER_PAIR[1])))
    found = pulse.batch(listed, workers)
    studied = len(solver.jobs(folder / "candidates"))
    candidates = solver.arrange(listed[:studied], found[:studied])
    tried = solver.trial_rows(trials, found[studied:studied + len(trials)])
    studied += len(trials)
    pulses, earlier = {}, {}
    for job, figures in zip(listed[studied:], found[studied:]):
        (earlier if Path(job[2]).name == "pair" else pulses)[(job[0], job[1], job[5])] = figures
    failed = {key: value["failed"] for key, value in pulses.items() if "failed" in value and not key[2]}
    if failed:
        raise ReportError(f"pulse runs failed: {failed}")
    tanks = tank_section(folder / "tank", pulses)
    planted = faults.study(folder / "faults", CASES, workers=workers)
    netlists = cost.study(folder / "netlists", workers=min(workers, len(cost.RUNS)))
    summary, misses, counts = candidates_section(candidates)
    trial_table, trial_verdict = trials_section(tried)
    choice = choice_text(solver.summary(candidates), tried)
    text = TEMPLATE.format(
        command=COMMAND, commit=head, targets=targets_section(),
        solver=solver_section(solvers), chosen_solver=chosen_solver(solvers), coarser=coarser_text(solvers), schmitt=schmitt_section(trigger),
        values=value_section(), schemes=scheme_section(schemes), timing=timing_section(budget, schemes),
        cb3=cb3.markdown(cb3.summary(cb3_results)), cost=cost_section(spike_cost),
        tank_values=table(["value", "chosen", "set by"], [[item.name, getattr(pulser.CHOSEN, item.name),
                                                           TANK_REASONS.get(item.name, "")]
                                                          for item in fields(pulser.CHOSEN)]),
        tank=tanks, inductance=inductance_section(folder / "inductance"), rows=rows_section(pulses), pulse_solver=pulse_solver_section(pulses),
        candidates=summary, candidate_misses=misses, trials=trial_table, trial_verdict=trial_verdict, choice=choice, chosen_counts=counts, chosen_candidate=chosen_candidate(),
        reference=f"gear 2 at a {solver.REFERENCE.max_step_ps:g} ps maximum step", netlist_cost=netlist_cost_section(netlists),
        varactor_forms=forms_section(cost.varactor_figures(folder / "forms")), ground_ff=cost.GROUND_F * 1e15,
        coupling_ff=cost.COUPLING_F * 1e15,
        high=high_section(pulses), pair=pair_section(earlier, pulses),
        faults=faults_section(planted, pulses))
    Path(path).write_text(portable(text))
    return path


TEMPLATE = """\
<!-- Written by `{command}` from howspark/sizing; do not edit. -->
# Sizing of the trigger and spike stages

Every figure on this page comes from one run of `{command}` at commit {commit}, on the written
schematics of the trigger and the spike circuit with the kit's models at the three locked
corners. The spike bench (`benches/spike.sp`, written by the sizing code) drives the trigger with
the 100 MHz square wave of the pulse benches and loads the spike circuit with the oscillator pair
T5 (4 emitters) and T6 (2 emitters) on a tank stand-in: the inductor3 model at d = 160 um, 165 ohm
across it, 450 fF from each side to ground and 11 um cap_cmim output capacitors into 50 ohm. The
stand-in is not the tank of the next unit, so its envelope and swing figures only compare the
schemes and corners.

## Design targets

{targets}

## Solver

Each setting ran the spike bench at every corner in both modes, and again at a ten times finer
maximum step with everything else equal. The figures compared are the spike's peak and FWHM and
the stand-in's peak-to-peak swing, in each mode. T4's current ripples at the tank's frequency, so
its FWHM runs from the first rise through half the peak to the last fall; with the first fall a
ripple near half the peak ends the spike early at one step and not at another. We use
{chosen_solver} on this bench, which holds 2 percent at every corner. {coarser} Backward Euler
damps the swing. The pulse benches use a coarser step, chosen on the whole schematic (see Solver
on the whole schematic).

{solver}

## Trigger

{schmitt}

## Spike circuit

The trigger's step reaches T4's base at once through R_C and the mirror's diode, and T3's base
through RB. T4 copies the diode's current until T3's base has charged; T3 then saturates, takes
the whole reference current and holds T4 off while the trigger stays high. The reference
current is (vdd - VBE) / R_C, which follows vdd, because vdd moves by 10 percent each way and
VBE much less. The rppd in each T4's emitter compresses that: T4's current falls as its own drop
grows, so the fast corner gains least. The scheme study below shows the same mirror without it.

{values}

### Schemes

Scheme npn is the chosen one above, and npn undegenerated the same with T4's emitters on vss.
Scheme nmos mirrors the same reference into an sg13_lv nmos tail from a diode-connected nmos, as
in the design review's probe. Its reference of (vdd - VGS) / R_C does not track the corners, and
its tail is slow to turn off.

{schemes}

### tau1, tau2 and the long-mode budget

Each term at each corner: RB from the kit's rppd numbers with their temperature coefficients,
CBE3 and T7 from an operating point (`benches/timing.sp`, T3 at 1 mA with its collector at
0.85 V), and the gate capacitors from their charge over T3's base swing in the CB3 study below.
tau1 = RB (CBE3 + short cap + T7 drain), equation (1) with the short-mode load counted, and
tau2 = RB (CBE3 + short cap + CB3) + R_T7 CB3, equation (2) with T7 in series.

{timing}

### CB3 at its real bias

{cb3}

## Cost

The chosen solver on the spike bench, 18 periods in each mode, one core each.

{cost}

## The oscillator and the whole pulser

uwb_pulser is written flat (`xschem/uwb_pulser.sch`): the trigger, the spike circuit, and the
pair T5 and T6 on the tank. The tank is the spiral with its centre tap on vdd, a varactor from
each side to the filtered vtune, R2 across it, and a cap_cmim from each side into its 50 ohm
load. The varactors are the repair unit's devices of 2 um by 0.2 um fingers with rfmode=1,
written as one instance of m fingers, which the kit's model takes as that many fingers side by
side, each with its own gate resistance. vtune is a share of vdd: k / 32 of vdd at code k, the
tap of tune_dac's string that the code selects (vss at code 0, 31 / 32 of vdd at code 31).

{tank_values}

### Equation (3) and the loss

C1 and C2 are the varactors at 8 GHz from an operating point (`benches/tank_op.sp`) at the code's
vtune, with the tank at vdd. Cpara collects the pair (T5 and T6 with the spike's 12 mA peak split
by emitter count: a quarter of each base-emitter capacitance and each base-collector capacitance
whole), the output capacitors into their loads, and the spiral model's own capacitance. L1 + L2
is the spiral model's. The share of the loss in R2 comes from the tank's differential conductance
at the estimated frequency with and without R2, with the varactors' RF loss and the loads
counted and the pair off (`benches/tank_loss.sp`).

{tank}

### The spiral model's inductance

The spiral model's c1 was fitted to the EM solve of the drawn spiral (`make em`), which read 7 to 9
percent under the current sheet with Mohan's published c1 of 1.07. Equation (3) at tt with the
same tank capacitance and each inductance shows the shift that the re-centring of the tank takes up.

{inductance}

### Every binding row on the schematic

The pulse deck (`howspark.sizing.pulse`) runs uwb_pulser with trig at 100 MHz, 50 ohm from each
output to ground, vtune from a voltage source at the code's share of vdd, 2 settling and 16
recorded periods, and `python3 -m howspark.analysis` reads the figures. power_mw does not yet
count tune_dac's current, and the rows with mismatch samples are not run here.

{rows}

### Short mode at code 31

The specification holds short mode at code 31 at tt only, in stretch rows.

{high}

### Pair

With the probe's pair of 2 and 4 emitters, the long-mode envelope at the slow corner rose and
fell several times within each pulse, and its figures moved with the time step (the table). At
1.08 V the tail sits one VBE below the tank's peaks, so T4's collector runs near saturation: the
larger the swing, the more the tail dips, T4 loses current and the swing falls again. A larger
pair at the same ratio carries the spike at half the current density, with less VBE and less
charge per emitter, and the envelope rises and falls less. A smaller spike current did the same
in a trial run, but it shortened the envelope and raised the frequency, so we kept the spike. The
table is the long_high case at slow for both pairs, at the chosen step and a tenth of it.

{pair}

### Solver on the whole schematic

Each candidate setting ran the ten cases of the solver check (short, long_low and long_high at the
three corners, short_high at tt), and each case was compared with the same case at {reference},
at least ten times finer than every candidate's maximum step. A candidate holds a case when vpp,
FWHM and power agree within 2 percent and the peak and band edges within one spectral line
(0.1 GHz). The trtol settings add abstol 1e-10 and vntol 1e-5, which the bench-cost unit's probe
found to cure some of their stops. The speed-ups are ngspice's own counts (`rusage`), summed over
the ten cases, of the setting used before (gear 2, 2 ps) over the candidate's. Newton iterations
and time points do not move with the machine's load; the CPU seconds are ngspice's analysis time
with all the report's runs side by side, so they do.

{candidates}

{candidate_misses}

{choice} Its counts in each case:

{chosen_counts}

The same check at three combinations beyond the locked corners, where the review of the sized
pulser found the spike current and the long-mode width out of their rows (S2 and S3), against
the same reference:

{trials}

{trial_verdict} The crossing study runs the check again at the corners that it adds, on the
circuit that Sizing III leaves.

Each case again at a tenth of the chosen maximum step, everything else equal:

{pulse_solver}

### The extracted netlist's cost

Magic writes each finger of a device as an instance of its own. Our RF writer
(`python3 -m howspark.rfextract`) merges parallel fingers into one instance with m = fingers, and
the pulse benches refuse a uwb_pulser that holds a device's fingers apart. One instance of summed
width with ng = fingers, the other way to merge, is another device on the kit's model. The
varactor primitive's RF netlist at tt, 8 GHz, the three ways:

{varactor_forms}

The pulse transient at the chosen setting on the written schematic; on the same with
{ground_ff:g} fF from every net but vdd and vss to vss and {coupling_ff:g} fF between every two
nets that meet at a device, a stand-in for what extraction adds; and with each varactor side as 58
single-finger instances.

{netlist_cost}

### The spec faults

Each patch of tests/faults planted in a copy of the project and run there. Each cell gives the
fault's figure and, in brackets, the clean one.

{faults}
"""
