"""Estimate check: each pulse bench's FFT peak and 10 dB band against the closed forms of its tank and envelope."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from howspark import netlist, sim, spiral, tankcap
from howspark.extract import ExtractError, number

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "pulser.toml"
PENDING = ROOT / "signoff" / "pending"
PENDING_KEY = "howspark:estimate:"
CELL = "uwb_pulser"
MODEL = "inductor3"
CORNERS = ("tt", "slow", "fast")
BENCHES = {"short": CORNERS, "long_low": CORNERS, "long_high": CORNERS, "short_high": ("tt",)}
# long-mode benches and the prefix of their band rows
BANDS = {"long_low": "low", "long_high": "high"}
COLUMNS = ("row", "where", "value", "unit", "netlist")
# signoff writes 'layout' for figures simulated on an extracted netlist
NETLISTS = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted"}
CORNER = re.compile(r"[A-Za-z0-9_.-]+")
SAMPLE = re.compile(r"\S+ sample \d+")

# 10 dB bandwidth times envelope FWHM of a Gaussian pulse, 2 sqrt(2 ln 2 ln 10) / pi
GAUSSIAN = 2 * math.sqrt(2 * math.log(2) * math.log(10)) / math.pi

# Windows
#
# A comparison passes when r = estimate / measured lies in [1/k, k]. With r_tt the ratio of the
# real design at tt, k must hold r_tt, k >= max(r_tt, 1/r_tt), and must reject a factor 2 in any
# one input in either direction:
#   peak, FWHM, band edges   r moves by 2            k < 2 min(r_tt, 1/r_tt)
#   tank cap, L1 + L2        f_est moves by sqrt(2)  k < sqrt(2) min(r_tt, 1/r_tt)
# The band window must also reject a long pulse shaped like the short one, whose band is 1.48
# times its Gaussian estimate (r = 1 / 1.48), and a one-sided exponential burst, 0.58 times
# (r = 1 / 0.58):                                    k < 1.48 and k < 1 / 0.58
# The ratios at tt come from `signoff run signoff/pulser.toml` at eba2a2c, with the spiral model
# fitted to the EM solve: peak 0.971 (short) to 1.040 (long_high), over all corners 0.959 to
# 1.052; band 0.804 (long_low) and 0.786 (long_high), over all corners 0.758 to 0.824. The long
# pulse's band is wider than a Gaussian's because its envelope is flatter. The run at 48ef478,
# with Mohan's c1, gave 0.966 to 1.054 and 0.756 to 0.823.
PEAK_RATIO_TT = 0.971
BAND_RATIO_TT = 0.786
PEAK_WINDOW = 1.2   # holds 0.959 to 1.052 and stays under sqrt(2) x 0.959 = 1.36
BAND_WINDOW = 1.4   # holds 0.758 (1 / 1.32) to 0.824, stays under 1.48 and under 2 x 0.786 = 1.57


class EstimateError(RuntimeError):
    def __init__(self, *problems):
        super().__init__("; ".join(problems))
        self.problems = list(problems)


@dataclass(frozen=True)
class Figure:
    row: str
    unit: str
    positive: bool = True


@dataclass(frozen=True)
class Comparison:
    bench: str
    corner: str
    what: str
    vtune: float
    measured: float
    estimate: float
    window: float

    @property
    def ratio(self):
        return self.estimate / self.measured

    @property
    def passed(self):
        return 1 / self.window <= self.ratio <= self.window

    def line(self):
        return (f"{self.bench:<10} {self.corner:<5} {self.what:<9} vtune {self.vtune:6.3f} V  "
                f"measured {self.measured:7.3f} GHz  estimate {self.estimate:7.3f} GHz  "
                f"ratio {self.ratio:.3f}  window {1 / self.window:.3f} to {self.window:.3f}  "
                f"{'pass' if self.passed else 'FAIL'}")


def figures(bench):
    """{role: Figure} that a bench needs at each corner it ran at."""
    # vtune is 0 V at code 0, so it only has to be a number
    found = {"peak": Figure(f"{bench}_peak", "GHz"),
             "tank_cap": Figure(f"{bench}_tank_cap", "fF"),
             "vtune": Figure(f"{bench}_vtune", "V", positive=False)}
    if bench in BANDS:
        prefix = BANDS[bench]
        found["band_low"] = Figure(f"{prefix}_band_low", "GHz")
        found["band_high"] = Figure(f"{prefix}_band_high", "GHz")
        found["fwhm"] = Figure(f"{prefix}_fwhm_max", "ps")
    return found


def configured_corners(config=CONFIG):
    """The names of every [[corner]] of a signoff configuration and the files it includes, in order."""
    names, visited = [], []

    def visit(path):
        if path in visited:
            raise EstimateError(f"{path}: included twice")
        visited.append(path)
        try:
            table = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise EstimateError(f"{path}: not TOML ({error})") from None
        included = table.get("include", [])
        for include in [included] if isinstance(included, str) else included:
            visit(Path(include) if Path(include).is_absolute() else ROOT / include)
        for entry in table.get("corner", []):
            name = entry.get("name") if isinstance(entry, dict) else None
            if not isinstance(name, str) or not CORNER.fullmatch(name):
                raise EstimateError(f"{path}: a corner named {name!r}")
            if name in names:
                raise EstimateError(f"{path}: the corner {name} is named twice")
            names.append(name)

    visit(Path(config))
    if not names:
        raise EstimateError(f"{config}: no corner in it or in what it includes")
    return tuple(names)


def pending_rows(path=PENDING):
    """{(bench, corner, what)} of the comparisons that signoff/pending lists as open, from rows
    howspark:estimate:BENCH/CORNER/WHAT."""
    listed = set()
    for number, line in enumerate(read_text(path).splitlines(), 1):
        key = line.split(maxsplit=1)[0] if line.strip() and not line.startswith("#") else ""
        if not key.startswith(PENDING_KEY):
            continue
        parts = key[len(PENDING_KEY):].split("/")
        if (len(parts) != 3 or parts[0] not in BENCHES or not CORNER.fullmatch(parts[1])
                or parts[2] not in ("peak", "bandwidth")):
            raise EstimateError(f"{path}, line {number}: {key} is not {PENDING_KEY}BENCH/CORNER/peak or bandwidth")
        if len(line.split(maxsplit=1)) < 2:
            raise EstimateError(f"{path}, line {number}: {key} gives no reason")
        listed.add(tuple(parts))
    return listed


def benches(corners=CORNERS):
    """{bench: corners it must have run at}; short_high runs at tt only, as its rows say."""
    return {"short": tuple(corners), "long_low": tuple(corners), "long_high": tuple(corners), "short_high": ("tt",)}


def required_rows():
    return {figure.row: figure for bench in BENCHES for figure in figures(bench).values()}


def read_text(path):
    if not path.exists():
        raise EstimateError(f"{path}: no such file")
    if not path.is_file():
        raise EstimateError(f"{path}: not a file")
    try:
        return sim.read(path)
    except sim.SimError as error:
        raise EstimateError(str(error)) from None


# netlist

def tank_inductance(path, text=None):
    """(L1 + L2 in H, the instance it came from) of the one inductor3 in .subckt uwb_pulser."""
    try:
        cell = netlist.subckt(read_text(path) if text is None else text, CELL, str(path))
    except netlist.NetlistError as error:
        raise EstimateError(str(error)) from None
    found = cell.of_model(MODEL)
    if len(found) != 1:
        names = ", ".join(instance.name for instance in found) or "none"
        raise EstimateError(f"{path}: {len(found)} {MODEL} instances in .subckt {CELL} ({names}), "
                            f"where the tank has one")

    instance = found[0]
    missing = [key for key in spiral.SIZES if not instance.params.get(key)]
    if missing:
        raise EstimateError(f"{path}: {instance.name} has no {', '.join(missing)}")
    given = {key: instance.params[key] for key in spiral.SIZES}
    try:
        sizes = {key: number(given[key], f"{path}: {key} of {instance.name}") for key in spiral.SIZES}
        inductance = spiral.inductance(**sizes)
    except ExtractError as error:
        raise EstimateError(str(error)) from None
    except ValueError as error:
        raise EstimateError(f"{path}: {instance.name}: {error}") from None
    return inductance, f"{instance.name} ({' '.join(f'{key}={given[key]}' for key in spiral.SIZES)})"


def varactors(text, source):
    """{(tank side, model, finger width in nm, length in nm, rfmode): fingers} of the MOS varactors on the tank."""
    try:
        tank = tankcap.classify(text, source)
    except tankcap.TankCapError as error:
        raise EstimateError(str(error)) from None
    found = {}
    for instance in tank.varactors:
        side = next(index for index, net in enumerate(tank.sides) if net in instance.nets)
        params = instance.params
        try:
            width, length = (number(params[key], f"{source}: {key} of {instance.name}") for key in ("w", "l"))
            fingers = [number(params.get(key, "1"), f"{source}: {key} of {instance.name}") for key in ("ng", "m")]
            rfmode = number(params.get("rfmode", "0"), f"{source}: rfmode of {instance.name}")
        except KeyError as error:
            raise EstimateError(f"{source}: {instance.name} has no {error.args[0]}") from None
        except ExtractError as error:
            raise EstimateError(str(error)) from None
        key = ("LA" if side == 0 else "LB", instance.model.lower(), round(width / fingers[0] * 1e9),
               round(length * 1e9), round(rfmode))
        found[key] = found.get(key, 0) + round(fingers[0] * fingers[1])
    return found


def sized_varactors():
    """The varactors as the sizing writes them into uwb_pulser's schematic."""
    from howspark.sizing import pulser, schematics

    return varactors(schematics.spice(pulser.schematic()), "the sizing's uwb_pulser")


def check_varactors(text, source):
    """Refuse a netlist whose varactors are not the sizing's: another model, finger count, size or rfmode."""
    found, sized = varactors(text, source), sized_varactors()
    if found != sized:
        def listed(table):
            return "; ".join(f"{side}: {fingers} fingers of {model} {width} nm by {length} nm, rfmode={rfmode}"
                             for (side, model, width, length, rfmode), fingers in sorted(table.items()))
        raise EstimateError(f"{source}: the varactors differ from the sizing's, so the tank capacitance that the "
                            f"benches printed is not the designed tank's (netlist: {listed(found) or 'none'}; "
                            f"sizing: {listed(sized)})")


def simulated_netlist(values, bench, corner):
    """The netlist that signoff wrote for one bench at one corner, beside its values.csv."""
    return Path(values).parent / bench / corner / "cells.spice"


def check_netlist(path):
    """(L1 + L2, its instance) of a netlist that signoff simulated, after its varactors are checked."""
    text = read_text(path)
    inductance, instance = tank_inductance(path, text)
    check_varactors(text, str(path))
    return inductance, instance


def check_digests(where, values):
    """Problems of each point whose netlist differs from the one its bench recorded at run time."""
    problems, digests = [], {}
    for (bench, corner), path in sorted(where.items()):
        folder = simulated_netlist(values, bench, corner).parent
        try:
            recorded = netlist.recorded_digest(folder)
            if path not in digests:
                digests[path] = netlist.digest(path)
        except netlist.NetlistError as error:
            problems.append(str(error))
            continue
        if digests[path] != recorded:
            problems.append(f"{path} is not the netlist that {bench} ran on at {corner} (its SHA-256 differs from "
                            f"{folder / netlist.DIGEST_FILE}), so the figures come from another netlist; "
                            f"run signoff again")
    return problems


# values.csv

def read_records(path):
    """[(line, {column: text})] of every line after the header."""
    text = read_text(path)
    if not text.strip():
        raise EstimateError(f"{path}: empty file, not even a header")
    table = csv.reader(text.splitlines())
    header = [name.strip() for name in next(table)]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise EstimateError(f"{path}: the header {','.join(header)} has no column {', '.join(missing)}")
    index = {name: header.index(name) for name in COLUMNS}

    records = []
    for fields in table:
        if not fields:
            continue
        if len(fields) != len(header):
            raise EstimateError(f"{path}, line {table.line_num}: {len(fields)} fields "
                                f"where the header has {len(header)}")
        records.append((table.line_num, {name: fields[index[name]].strip() for name in COLUMNS}))
    return records


def read_values(path, kind):
    """{(row, corner): value} of the rows the check reads from one kind of netlist, and the rows of the other."""
    wanted = required_rows()
    values, elsewhere, problems = {}, set(), []
    for line, record in read_records(path):
        figure = wanted.get(record["row"])
        if figure is None or SAMPLE.fullmatch(record["where"]):
            continue
        place, where = f"{path}, line {line}: {figure.row}", record["where"]
        if not CORNER.fullmatch(where):
            problems.append(f"{place} is at {where!r}, which is neither a corner nor a mismatch sample")
            continue
        netlist = NETLISTS.get(record["netlist"])
        if netlist is None:
            problems.append(f"{place} is from netlist {record['netlist']!r}, neither schematic nor layout")
            continue
        if netlist != kind:
            elsewhere.add(figure.row)
            continue
        if record["unit"] != figure.unit:
            problems.append(f"{place} is in {record['unit']!r}, where the check reads {figure.unit}")
            continue
        try:
            value = float(record["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            problems.append(f"{place} at {where} has the value {record['value']!r}, which is not a finite number")
            continue
        if figure.positive and value <= 0:
            problems.append(f"{place} at {where} is {value:g} {figure.unit}, not above zero")
            continue
        key = (figure.row, where)
        if key in values and values[key] != value:
            problems.append(f"{place} at {where} is both {values[key]:g} and {value:g} {figure.unit}")
            continue
        values[key] = value
    if problems:
        raise EstimateError(*problems)
    return values, elsewhere


def ordered(corners, known=CORNERS):
    return sorted(corners, key=lambda corner: (known.index(corner) if corner in known else len(known), corner))


def read_points(path, kind, corners=CORNERS):
    """[(bench, corner, {role: value})] of every corner where a bench ran; each bench must have run
    at every one of corners."""
    values, elsewhere = read_values(path, kind)
    points, problems = [], []
    for bench, expected in benches(corners).items():
        wanted = figures(bench)
        rows = {figure.row for figure in wanted.values()}
        corners_run = ordered(set(expected) | {corner for row, corner in values if row in rows}, tuple(corners))

        for figure in wanted.values():
            lacking = [corner for corner in corners_run if (figure.row, corner) not in values]
            if len(lacking) == len(corners_run):
                problem = f"{path}: no {kind} figure of row {figure.row}"
                if figure.row in elsewhere:
                    other = "schematic" if kind == "extracted" else "extracted"
                    problem += f" (it has {other} ones; see --kind)"
                problems.append(problem)
            elif lacking:
                problems.append(f"{path}: row {figure.row} has no {kind} figure at {', '.join(lacking)}")

        for corner in corners_run:
            if all((figure.row, corner) in values for figure in wanted.values()):
                found = {role: values[figure.row, corner] for role, figure in wanted.items()}
                if bench in BANDS and found["band_high"] <= found["band_low"]:
                    problems.append(f"{path}: {wanted['band_high'].row} ({found['band_high']:g} GHz) is not above "
                                    f"{wanted['band_low'].row} ({found['band_low']:g} GHz) at {corner}")
                points.append((bench, corner, found))
    if problems:
        raise EstimateError(*problems)
    return points


# estimates

def peak_estimate(inductance, tank_cap_ff):
    """GHz from L1 + L2 in H and C_tank in fF, by equation (3) of "Si/SiGe HBT UWB Impulse Generator
    Tunable to FCC, ECC and Japanese Spectral Masks", section III."""
    return 1 / (2 * math.pi * math.sqrt(inductance * tank_cap_ff * 1e-15)) / 1e9


def band_estimate(fwhm_ps):
    """GHz from the envelope's FWHM in ps."""
    return GAUSSIAN / (fwhm_ps / 1e3)


def compare(points, inductances):
    """The comparisons of every point, each with the L1 + L2 of its own netlist ({(bench, corner): H})."""
    found = []
    for bench, corner, values in points:
        found.append(Comparison(bench, corner, "peak", values["vtune"], values["peak"],
                                peak_estimate(inductances[bench, corner], values["tank_cap"]), PEAK_WINDOW))
        if bench in BANDS:
            found.append(Comparison(bench, corner, "bandwidth", values["vtune"],
                                    values["band_high"] - values["band_low"],
                                    band_estimate(values["fwhm"]), BAND_WINDOW))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m howspark.checks.estimate",
        description="Compare each pulse bench's FFT peak with 1 / (2 pi sqrt((L1 + L2) C_tank)) and each "
                    "long-mode bench's 10 dB band with the Gaussian 1.137 / FWHM, corner by corner.")
    parser.add_argument("values", nargs="?", type=Path, default=Path("build/signoff/pulser/spec/values.csv"),
                        metavar="VALUES_CSV", help="values.csv of signoff run signoff/pulser.toml")
    parser.add_argument("--netlist", type=Path,
                        help=f"the netlist to read for every bench and corner, whose {MODEL} gives L1 + L2 and whose "
                             f"varactors must be the sizing's (default: the cells.spice that signoff wrote for each "
                             f"bench and corner beside VALUES_CSV)")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="the signoff configuration whose corners every pulse bench must have run at "
                             "(default: signoff/pulser.toml)")
    parser.add_argument("--pending", type=Path, default=PENDING,
                        help=f"the open list, whose {PENDING_KEY}BENCH/CORNER/WHAT rows name comparisons that "
                             f"fail until their unit meets them (default: signoff/pending)")
    parser.add_argument("--kind", choices=("schematic", "extracted"), default="schematic",
                        help="read the figures simulated on this kind of netlist (signoff writes 'layout' "
                             "for extracted); it must match --netlist")
    args = parser.parse_args(argv)

    problems = []
    try:
        listed = pending_rows(args.pending)
    except EstimateError as error:
        problems += error.problems
        listed = set()
    try:
        points = read_points(args.values, args.kind, configured_corners(args.config))
    except EstimateError as error:
        problems += error.problems
        points = []
    where = {(bench, corner): args.netlist or simulated_netlist(args.values, bench, corner)
             for bench, corner, _ in points}
    if not points and args.netlist:
        where = {None: args.netlist}
    read = {}
    for path in sorted(set(where.values())):
        try:
            read[path] = check_netlist(path)
        except EstimateError as error:
            problems += error.problems
    if points:
        problems += check_digests({point: path for point, path in where.items() if Path(path).is_file()},
                                  args.values)
    if problems:
        for problem in problems:
            print(f"estimate: error: {problem}", file=sys.stderr)
        count = "1 problem" if len(problems) == 1 else f"{len(problems)} problems"
        print(f"estimate: cannot run ({count} in the input)", file=sys.stderr)
        return 2

    report = []
    sources = {}
    for path, (inductance, instance) in read.items():
        sources.setdefault((inductance, instance), []).append(path)
    for (inductance, instance), paths in sources.items():
        named = str(paths[0]) if len(paths) == 1 else f"{len(paths)} netlists of signoff's run ({paths[0]} and others)"
        report.append(f"estimate: L1 + L2 = {inductance * 1e9:.4g} nH from {instance} in {named}, "
                      f"{args.kind} figures of {args.values}")
    comparisons = compare(points, {point: read[path][0] for point, path in where.items()})
    report += [comparison.line() for comparison in comparisons]
    failed = {(comparison.bench, comparison.corner, comparison.what) for comparison in comparisons
              if not comparison.passed}
    unlisted = sorted(failed - listed)
    stale = sorted(listed - failed)
    for bench, corner, what in stale:
        report.append(f"estimate: {PENDING_KEY}{bench}/{corner}/{what} is listed in {args.pending}, "
                      f"but that comparison {'passes' if (bench, corner) in where else 'was not made'}; remove the row")
    if unlisted or stale:
        detail = "" if not listed else (f", {len(unlisted)} of them not listed in {args.pending}, and "
                                        f"{len(stale)} listed rows with nothing failing")
        report.append(f"estimate: FAIL ({len(failed)} of {len(comparisons)} comparisons outside their window{detail})")
    elif failed:
        report.append(f"estimate: OPEN ({len(failed)} of {len(comparisons)} comparisons outside their window, "
                      f"each listed in {args.pending})")
    else:
        report.append("estimate: PASS")
    written = sim.emit("estimate", report)
    return written or (1 if unlisted or stale else 0)


if __name__ == "__main__":
    sys.exit(main())
