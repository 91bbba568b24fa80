"""Pulse benches that signoff runs as commands (python3 -m howspark.bench CASE)."""

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

from howspark import analysis, netlist as reader, sim, tankcap
from howspark.sizing import dac, pulse

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pulser.limits.toml"

# the spike's peak, at which the tank's operating point is taken (the sizing report, section Tank)
TAIL_PEAK_A = 12e-3
# the rates of the specification's prf rows, searched upwards until the first that fails
RATES_MHZ = (100, 200, 300, 500, 700, 1000, 1500, 2000)
# rows that every pulse must meet at a rate: short mode, and long mode at code 0
PRF_ROWS = {"short": ("short_fwhm", "short_vpp", "short_polarity"),
            "long_low": ("low_fwhm_min", "low_fwhm_max", "low_vpp", "low_polarity")}
SENS_ROWS = ("short_vpp", "short_polarity")
# available power of the trigger sine from 50 ohm, searched between these to this resolution
SENS_RANGE_DBM = (-30.0, -6.0)
SENS_RESOLUTION_DB = 1.0
SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")


class BenchError(RuntimeError):
    pass


def settings(environ=os.environ):
    """signoff's settings for this run; a missing or unusable one is an error."""
    missing = [name for name in SETTINGS if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench as a command")
    found = {name: environ[name] for name in SETTINGS}
    folder = Path(found["SIGNOFF_DIR"])
    if not folder.exists():
        raise BenchError(f"SIGNOFF_DIR = {folder}: no such folder")
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR = {folder}: not a folder")
    if not os.access(folder, os.W_OK | os.X_OK):
        raise BenchError(f"SIGNOFF_DIR = {folder}: not writable")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise BenchError(f"{name} = {found[name]}: no such file")
    try:
        vdd = float(found["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD = {found['SIGNOFF_VDD']!r} is no number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise BenchError(f"SIGNOFF_VDD = {vdd}")
    found["vdd"] = vdd
    found["sample"] = bool(environ.get("SIGNOFF_SEED"))

    # the estimate check compares the netlist it reads with this record, not with file times
    try:
        reader.record_digest(folder, found["SIGNOFF_NETLIST"])
    except reader.NetlistError as error:
        raise BenchError(str(error)) from None
    return found


def write(path, text):
    try:
        path.write_text(text)
    except OSError as error:
        raise BenchError(f"{path}: cannot write ({error.strerror})") from None
    return path


def limits(names, path=LIMITS):
    """{row: (figure, min, max)} of the locked rows named."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: cannot read the rows ({error})") from None
    missing = [name for name in names if name not in rows]
    if missing:
        raise BenchError(f"{path}: no row {', '.join(missing)}")
    return {name: (rows[name]["figure"].partition(".")[2], rows[name].get("min"), rows[name].get("max"))
            for name in names}


def meets(figures, rows):
    """The rows that figures miss, as row names; empty when every one is met."""
    missed = []
    for name, (figure, low, high) in rows.items():
        if figure not in figures:
            raise BenchError(f"no figure {figure} for the row {name}")
        value = figures[figure]
        if (low is not None and value < low) or (high is not None and value > high):
            missed.append(name)
    return missed


def converter(case, found, head, netlist):
    """tune_dac's output, output resistance and supply current at the case's code."""
    _, code = pulse.CASES[case]
    folder = Path(found["SIGNOFF_DIR"])
    deck = write(folder / f"dac_{case}.sp", dac.operating_deck(code))
    printed = sim.run(deck, [netlist], folder / f"dac_{case}", found["SIGNOFF_CORNER"], head=head)
    for name in ("dac_out_v", "dac_rout_kohm", "dac_supply_ua"):
        if name not in printed:
            raise BenchError(f"{deck}: printed no {name}")
    return printed


def transient(case, found, head, netlist, converted, label, period_ns=pulse.PERIOD_NS, sine_mv=None,
              solver=pulse.SOLVER):
    """The analysis figures of one transient of uwb_pulser with vtune fed through the DAC's Thevenin equivalent."""
    folder = Path(found["SIGNOFF_DIR"])
    pulse.merged(netlist)
    deck = write(folder / f"{label}.sp",
                 pulse.deck(case, solver, feed=(converted["dac_out_v"], converted["dac_rout_kohm"] * 1e3),
                            period_ns=period_ns, sine_mv=sine_mv))
    sim.run(deck, [netlist], folder / label, found["SIGNOFF_CORNER"], timeout=3600, head=head,
            outputs=[pulse.WAVEFORM])
    return analysis.analyse(folder / label / pulse.WAVEFORM, found["vdd"], period_ns, pulse.RECORDED,
                            devices=analysis.netlist_devices(netlist),
                            varactors=analysis.netlist_varactors(netlist))


def run(case, environ=os.environ):
    """Every figure of one pulse case in the run signoff set up: the DAC first, then the pulser."""
    if case not in pulse.CASES:
        raise BenchError(f"no pulse case {case!r}; known: {', '.join(pulse.CASES)}")
    found = settings(environ)
    head = sim.read(Path(found["SIGNOFF_HEADER"]))

    # The estimate check reads the tank's capacitance at the corners; a mismatch sample has no row for it.
    return measure(case, found, head, Path(found["SIGNOFF_NETLIST"]), tank=not found["sample"])


def measure(case, found, head, netlist, tank=True, solver=pulse.SOLVER):
    """The figures of one pulse case with the model header head, in the folder found["SIGNOFF_DIR"]."""
    if case not in pulse.CASES:
        raise BenchError(f"no pulse case {case!r}; known: {', '.join(pulse.CASES)}")
    folder = Path(found["SIGNOFF_DIR"])
    converted = converter(case, found, head, netlist)
    try:
        figures = transient(case, found, head, netlist, converted, "pulse", solver=solver)
    except analysis.AnalysisError as error:
        raise BenchError(str(error)) from None

    # both blocks draw from vdd
    figures["power_mw"] += found["vdd"] * converted["dac_supply_ua"] * 1e-3
    figures["energy_pj"] = figures["power_mw"] * pulse.PERIOD_NS
    figures["vtune_v"] = converted["dac_out_v"]
    figures["dac_rout_kohm"] = converted["dac_rout_kohm"]
    figures["dac_supply_ua"] = converted["dac_supply_ua"]

    if tank:
        figures["tank_cap_ff"] = tank_cap(netlist, folder / "tank", head, converted["dac_out_v"]).total * 1e15
    return figures


def tank_cap(netlist, folder, head, vtune):
    """The tank's C1 C2 / (C1 + C2) + Cpara from the netlist's own instances at the spike's peak and vtune."""
    try:
        return tankcap.measure(netlist, folder, head=head, vtune=vtune, tail_current=TAIL_PEAK_A)
    except tankcap.TankCapError as error:
        raise BenchError(str(error)) from None


def passes(case, found, head, netlist, converted, rows, label, **trigger):
    """True when every pulse of one transient meets rows; a pulse that spills or a flat period fails."""
    try:
        figures = transient(case, found, head, netlist, converted, label, **trigger)
    except (analysis.SpillError, analysis.FlatError):
        return False
    except analysis.AnalysisError as error:
        raise BenchError(str(error)) from None
    return not meets(figures, rows)


def prf(environ=os.environ):
    """The highest rate of RATES_MHZ at which every pulse meets its rows, in each mode; 0 when none."""
    found = settings(environ)
    head = sim.read(Path(found["SIGNOFF_HEADER"]))
    netlist = Path(found["SIGNOFF_NETLIST"])
    result = {}
    for case, names in PRF_ROWS.items():
        rows = limits(names)
        converted = converter(case, found, head, netlist)
        best = 0
        for rate in RATES_MHZ:
            # a whole number of picoseconds, which the analysis grid needs (700 MHz runs at 1429 ps)
            period_ns = round(1e6 / rate) / 1e3
            if not passes(case, found, head, netlist, converted, rows, f"prf_{case}_{rate}", period_ns=period_ns):
                break
            best = rate
        result[f"{case.split('_')[0]}_max_mhz"] = best
    return result


def sine_mv(dbm):
    """Peak of a sinusoid whose available power from 50 ohm is dbm."""
    return math.sqrt(8 * 50 * 10 ** (dbm / 10) * 1e-3) * 1e3


def sens(environ=os.environ):
    """The least available power of a 100 MHz trigger sine from 50 ohm at which every pulse meets
    short_vpp and short_polarity, by bisection within SENS_RANGE_DBM."""
    found = settings(environ)
    head = sim.read(Path(found["SIGNOFF_HEADER"]))
    netlist = Path(found["SIGNOFF_NETLIST"])
    rows = limits(SENS_ROWS)
    converted = converter("short", found, head, netlist)

    def meets_at(dbm):
        return passes("short", found, head, netlist, converted, rows, f"sens_{dbm:+.2f}dbm", sine_mv=sine_mv(dbm))

    weak, strong = SENS_RANGE_DBM
    if not meets_at(strong):
        raise BenchError(f"pulses miss {' or '.join(SENS_ROWS)} even at {strong:g} dBm, the top of the search")
    if meets_at(weak):
        return {"min_input_dbm": weak, "min_input_at_bound": 1}
    while strong - weak > SENS_RESOLUTION_DB:
        middle = (weak + strong) / 2
        if meets_at(middle):
            strong = middle
        else:
            weak = middle
    return {"min_input_dbm": strong, "min_input_at_bound": 0}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.bench",
                                     description="Run one pulse bench inside signoff and print its figures.")
    parser.add_argument("case", choices=[*pulse.CASES, "prf", "sens"])
    args = parser.parse_args(argv)
    work = {"prf": prf, "sens": sens}.get(args.case, lambda: run(args.case))
    return sim.print_figures("bench", work, (BenchError, sim.SimError, pulse.PulseError, dac.DacError))


if __name__ == "__main__":
    sys.exit(main())
