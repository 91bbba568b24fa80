"""EM solve of the drawn spiral with IHP's gds2palace and Palace (python3 -m howspark.em).

The spiral is drawn by our generator, cut down to TopMetal1, TopVia2 and TopMetal2, and driven
by one lumped port across the gap between LA and LB with LC left open, so the port sees the
differential impedance. Palace solves it with each of two metal models, a surface impedance on
hollow conductors and a meshed metal volume, and L, R and Q come from Z after the port sheet's
own inductance is taken off.
"""

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from howspark import sim

ROOT = Path(__file__).resolve().parent.parent
GROUP = "em"
PACKAGES = ("gds2palace", "palace-solver", "gmsh")
STACKUP = "SG13G2_FEM_200um.xml"
LAYERS = ("TopMetal1", "TopVia2", "TopMetal2")
PORT_LAYER = 201
# Palace's names for the two metal models
METALS = {"surface": "surface", "volume": "solve_inside"}
MESH_UM = 3.0
FINE_MESH_UM = 2.0
RANKS = 3
MARGIN_UM = 100.0
SWEEP_GHZ = (0.1, 10.0, 0.1)
REPORTED_GHZ = (1.0, 3.0, 8.0)
# Palace's error estimate is computed on every solve, even without mesh refinement, and at its
# default tolerance it takes half the run; a loose one leaves the port result unchanged.
ESTIMATOR_TOL = 1e-2
# the EM's own check of the 3 um mesh at the pulser's spiral against a 2 um one
MESH_L_CHANGE = 0.01
MESH_R_CHANGE = 0.05
COLUMNS = ("geometry", "metal", "mesh_um", "f_ghz", "r_ohm", "l_nh", "q")
# one geometry of the table's sizes line, as Geometry.describe writes it
SIZES = re.compile(r"(?P<name>[\w.-]+): w = (?P<width>\S+) um, s = (?P<space>\S+) um, d = (?P<diameter>\S+) um, "
                   r"(?P<turns>\d+) turns")


class EmError(RuntimeError):
    pass


@dataclass(frozen=True)
class Geometry:
    name: str
    width: float
    space: float
    diameter: float
    turns: int

    @property
    def sizes(self):
        return self.width, self.space, self.diameter, self.turns

    def describe(self):
        return f"w = {self.width:g} um, s = {self.space:g} um, d = {self.diameter:g} um, {self.turns} turns"


def geometries():
    from howspark import cells
    from howspark.sizing import pulser

    width, space, diameter, turns = pulser.CHOSEN.spiral
    return (Geometry("spiral_ct", cells.SPIRAL_WIDTH, cells.SPIRAL_SPACE, cells.SPIRAL_DIAMETER, cells.SPIRAL_TURNS),
            Geometry("pulser", width, space, diameter, turns))


def modules():
    """gds2palace's modules, or a plain error naming the group to install."""
    try:
        from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities
    except ImportError as error:
        raise EmError(f"the optional group '{GROUP}' is not installed ({error}); `make em` installs it, "
                      f"or pip install {' '.join(PACKAGES)}") from None
    if shutil.which("palace") is None:
        raise EmError(f"palace is not on PATH; the group '{GROUP}' (palace-solver) installs it")
    return gds_reader, simulation_setup, stackup_reader, utilities


def versions():
    from importlib.metadata import PackageNotFoundError, version

    found = {}
    for name in PACKAGES:
        try:
            found[name] = version(name)
        except PackageNotFoundError:
            raise EmError(f"{name} of the optional group '{GROUP}' is not installed") from None
    return found


# layout

def draw(geometry, path):
    """The spiral's top three layers and the port sheet, written to path; the port's (length, width) in um."""
    import klayout.db as db

    from howspark.cells import write_gds
    from howspark.kit import kit
    from howspark.layout import spiral
    from howspark.layout.base import new_layout

    layout = new_layout()
    cell = layout.create_cell("spiral")
    try:
        pins = spiral.spiral_ct(cell, *geometry.sizes)
    except ValueError as error:
        raise EmError(f"{geometry.name} ({geometry.describe()}): {error}") from None

    cut = db.Layout()
    cut.dbu = layout.dbu
    top = cut.create_cell(geometry.name)
    for name in LAYERS:
        number, datatype = kit().layer(f"{name}.drawing")
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        top.shapes(cut.layer(number, datatype)).insert(shapes)

    # the port sheet spans the gap between the LA and LB leads at their ends
    left, right = sorted((pins["LA"], pins["LB"]))
    x1, x2 = left[2], right[0]
    y1, y2 = max(left[1], right[1]), min(left[3], right[3])
    if not (x2 > x1 and y2 > y1):
        raise EmError(f"{geometry.name}: LA and LB leave no gap for the port")
    top.shapes(cut.layer(PORT_LAYER, 0)).insert(db.DBox(x1, y1, x2, y2))
    write_gds(cut, top, path)
    return x2 - x1, y2 - y1


def port_inductance(length_um, width_um):
    """Inductance in H of the port sheet, a flat strip of that length and width (Terman)."""
    if not (length_um > 0 and width_um > 0):
        raise EmError(f"a port sheet of {length_um} by {width_um} um")
    length, width = length_um * 1e-6, width_um * 1e-6
    return 2e-7 * length * (math.log(2 * length / width) + 0.5 + 0.2235 * width / length)


# model

class Quiet:
    """Send what gmsh and gds2palace print, from C as well as Python, into a log file."""

    def __init__(self, path):
        self.path = path

    def __enter__(self):
        sys.stdout.flush()
        sys.stderr.flush()
        self.saved = os.dup(1), os.dup(2)
        self.log = open(self.path, "w")
        os.dup2(self.log.fileno(), 1)
        os.dup2(self.log.fileno(), 2)
        return self

    def __exit__(self, *exception):
        sys.stdout.flush()
        sys.stderr.flush()
        for descriptor, saved in zip((1, 2), self.saved):
            os.dup2(saved, descriptor)
            os.close(saved)
        self.log.close()
        return False


def build(geometry, metal, mesh, folder):
    """gds2palace's Palace model of one geometry in folder: the config path and the port sheet's inductance."""
    gds_reader, simulation_setup, stackup_reader, utilities = modules()
    folder = Path(folder)
    try:
        sim.prepare(folder)
    except sim.SimError as error:
        raise EmError(str(error)) from None
    for stale in ("config.json", "port_information.json", "output"):
        path = folder / stale
        if path.is_dir():
            shutil.rmtree(path)
        elif path.exists():
            path.unlink()
    gds = folder / f"{geometry.name}.gds"
    length, width = draw(geometry, gds)

    # gds2palace ends the process with exit() on input it refuses
    try:
        with Quiet(folder / "build.log"):
            materials, dielectrics, metals = stackup_reader.read_substrate(utilities.get_stackup_path(STACKUP))
            ports = simulation_setup.all_simulation_ports()
            ports.add_port(simulation_setup.simulation_port(portnumber=1, voltage=1, port_Z0=50,
                                                            source_layernum=PORT_LAYER, target_layername="TopMetal1",
                                                            direction="x"))
            polygons = gds_reader.read_gds(str(gds), list(metals.getlayernumbers()) + list(ports.portlayers),
                                           purposelist=[0], metals_list=metals, merge_polygon_size=0,
                                           cellname=geometry.name)
            start, stop, step = SWEEP_GHZ
            settings = {"unit": 1e-6, "margin": MARGIN_UM, "fstart": start * 1e9, "fstop": stop * 1e9,
                        "fstep": step * 1e9, "refined_cellsize": mesh, "meshsize_max": 70, "order": 2,
                        "conductor_model": METALS[metal], "adaptive_mesh_iterations": 0, "no_gui": True,
                        "simulation_ports": ports, "materials_list": materials, "dielectrics_list": dielectrics,
                        "metals_list": metals, "allpolygons": polygons, "sim_path": str(folder.resolve()),
                        "model_basename": geometry.name}
            config, _ = simulation_setup.create_palace(ports.all_active_excitations(), settings)
    except SystemExit as stop:
        raise EmError(f"gds2palace refused the model of {geometry.name} ({metal}, {mesh:g} um): exit {stop.code}; "
                      f"see {folder / 'build.log'}") from None
    config = Path(config)
    if not config.is_file():
        raise EmError(f"gds2palace wrote no {config}")
    data = json.loads(config.read_text())
    data["Solver"]["Linear"]["EstimatorTol"] = ESTIMATOR_TOL
    config.write_text(json.dumps(data, indent=2))
    return config, port_inductance(length, width)


def solve(config, ranks=RANKS):
    """Run Palace on config; the port-S.csv it wrote."""
    config = Path(config)
    output = config.parent / json.loads(config.read_text())["Problem"]["Output"]
    log = config.parent / "palace.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    with log.open("w") as stream:
        result = subprocess.run(["palace", "--np", str(ranks), config.name], cwd=config.parent, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise EmError(f"palace exited with {result.returncode}; see {log}")
    path = output / "port-S.csv"
    if not path.is_file():
        raise EmError(f"palace wrote no {path}; see {log}")
    return path


# results

def read_s11(path):
    """[(GHz, complex S11)] of a Palace port-S.csv."""
    try:
        rows = [row for row in csv.reader(Path(path).read_text().splitlines(), skipinitialspace=True) if row]
    except (OSError, UnicodeDecodeError) as error:
        raise EmError(f"{path}: cannot read ({error})") from None
    if not rows:
        raise EmError(f"{path}: empty file")
    header = [name.strip() for name in rows[0]]
    wanted = ("f (GHz)", "|S[1][1]| (dB)", "arg(S[1][1]) (deg.)")
    missing = [name for name in wanted if name not in header]
    if missing:
        raise EmError(f"{path}: no column {', '.join(missing)} in {','.join(header)}")
    index = [header.index(name) for name in wanted]
    found = []
    for line, row in enumerate(rows[1:], start=2):
        try:
            frequency, decibels, degrees = (float(row[column]) for column in index)
        except (ValueError, IndexError):
            raise EmError(f"{path}, line {line}: {','.join(row)!r} is not three numbers") from None
        if not all(math.isfinite(value) for value in (frequency, decibels, degrees)) or frequency <= 0:
            raise EmError(f"{path}, line {line}: {','.join(row)!r}")
        found.append((frequency, 10 ** (decibels / 20) * complex(math.cos(math.radians(degrees)),
                                                                  math.sin(math.radians(degrees)))))
    if not found:
        raise EmError(f"{path}: no data rows")
    return found


def impedances(s11, port_henry, z0=50.0):
    """[(GHz, R in ohm, L in H, Q)] of each S11, with the port sheet's inductance removed."""
    found = []
    for frequency, reflection in s11:
        if reflection == 1:
            raise EmError(f"S11 = 1 at {frequency:g} GHz, an open port")
        impedance = z0 * (1 + reflection) / (1 - reflection)
        omega = 2 * math.pi * frequency * 1e9
        inductance = impedance.imag / omega - port_henry
        if inductance <= 0:
            raise EmError(f"negative inductance ({inductance * 1e9:.4g} nH) at {frequency:g} GHz: the spiral is above "
                          f"its self-resonance there")
        found.append((frequency, impedance.real, inductance, omega * inductance / impedance.real))
    return found


def at(rows, frequency):
    """The row at frequency in GHz, which the sweep must hold."""
    for row in rows:
        if abs(row[0] - frequency) < 1e-6:
            return row
    raise EmError(f"the sweep holds no point at {frequency:g} GHz")


def run(geometry, metal, mesh, folder, ranks=RANKS):
    config, port = build(geometry, metal, mesh, Path(folder))
    return impedances(read_s11(solve(config, ranks)), port)


def table_rows(results):
    """The CSV rows of {(geometry, metal, mesh): rows} at the reported frequencies."""
    lines = []
    for (name, metal, mesh), rows in results.items():
        for frequency in REPORTED_GHZ:
            _, resistance, inductance, quality = at(rows, frequency)
            lines.append([name, metal, f"{mesh:g}", f"{frequency:g}", f"{resistance:.4f}", f"{inductance * 1e9:.4f}",
                          f"{quality:.2f}"])
    return lines


def mesh_check(coarse, fine):
    """(largest change of L over the reported points, change of R at 8 GHz) from coarse to fine."""
    inductance = max(abs(at(fine, f)[2] / at(coarse, f)[2] - 1) for f in REPORTED_GHZ)
    resistance = abs(at(fine, 8.0)[1] / at(coarse, 8.0)[1] - 1)
    return inductance, resistance


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
    except OSError:
        return "unknown"
    return result.stdout.strip() + (" with changes" if dirty else "") if result.returncode == 0 else "unknown"


def write_table(path, results, seconds):
    found = versions()
    header = [f"# Generated by `make em` (python3 -m howspark.em) at commit {commit()}, with "
              + ", ".join(f"{name} {version}" for name, version in found.items())
              + f", {STACKUP}, {RANKS} MPI processes of one thread, port sheet removed. Do not edit.",
              sizes_line(geometries()),
              "# seconds a solve: " + ", ".join(f"{name} {metal} {mesh:g} um {value:.0f}"
                                                for (name, metal, mesh), value in seconds.items())]
    lines = header + [",".join(COLUMNS)] + [",".join(row) for row in table_rows(results)]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def sizes_line(geometries):
    return "# " + "; ".join(f"{geometry.name}: {geometry.describe()}" for geometry in geometries)


def table_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EmError(f"{path}: cannot read ({error})") from None


def read_table(path):
    """{(geometry, metal, mesh, GHz): (R ohm, L nH, Q)} of a table that write_table wrote."""
    text = table_text(path)
    rows = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0].split(",")) != COLUMNS:
        raise EmError(f"{path}: the header is not {','.join(COLUMNS)}")
    found = {}
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            name, metal = fields[:2]
            mesh, frequency, resistance, inductance, quality = map(float, fields[2:])
        except ValueError:
            raise EmError(f"{path}: row {number} ({line!r}) is not {','.join(COLUMNS)}") from None
        if metal not in METALS or not all(math.isfinite(value) and value > 0 for value in
                                          (mesh, frequency, resistance, inductance, quality)):
            raise EmError(f"{path}: row {number} ({line!r}) holds an unknown metal model or a value not above zero")
        key = (name, metal, mesh, frequency)
        if key in found:
            raise EmError(f"{path}: row {number} repeats {name} {metal} {mesh:g} um at {frequency:g} GHz")
        found[key] = (resistance, inductance, quality)
    if not found:
        raise EmError(f"{path}: no rows")
    return found


def parse_sizes(text, source):
    """The geometries of a sizes line without its '# '."""
    found = []
    for entry in text.split("; "):
        match = SIZES.fullmatch(entry)
        if not match:
            raise EmError(f"{source}: {entry!r} is not name: w = .. um, s = .. um, d = .. um, n turns")
        sizes = []
        for key in ("width", "space", "diameter"):
            try:
                value = float(match[key])
            except ValueError:
                value = math.nan
            if not (math.isfinite(value) and value > 0):
                raise EmError(f"{source}: {match[key]!r} is not a size in {entry!r}")
            sizes.append(value)
        turns = int(match["turns"])
        if turns < 1:
            raise EmError(f"{source}: {entry!r} gives {turns} turns")
        if any(geometry.name == match["name"] for geometry in found):
            raise EmError(f"{source}: the sizes line names {match['name']} twice")
        found.append(Geometry(match["name"], *sizes, turns))
    return tuple(found)


def read_geometries(path):
    """The geometries a table was solved at, from its sizes line; each must have rows and each row sizes."""
    rows = read_table(path)
    lines = [line[2:] for line in table_text(path).splitlines() if line.startswith("# ") and SIZES.match(line[2:])]
    if not lines:
        raise EmError(f"{path}: no line of solved sizes, which `make em` writes under the first")
    if len(lines) > 1:
        raise EmError(f"{path}: {len(lines)} lines of solved sizes, where `make em` writes one")
    found = parse_sizes(lines[0], str(path))
    sized = {geometry.name for geometry in found}
    solved = {key[0] for key in rows}
    if solved - sized:
        raise EmError(f"{path}: rows for {', '.join(sorted(solved - sized))} but no sizes")
    if sized - solved:
        raise EmError(f"{path}: sizes for {', '.join(sorted(sized - solved))} but no rows")
    return found


def report_lines(results):
    lines = []
    for (name, metal, mesh), rows in results.items():
        lines.append(f"{name}, {metal} metal, {mesh:g} um mesh")
        lines.append(f"{'f (GHz)':>8} {'R (ohm)':>8} {'L (nH)':>8} {'Q':>6}")
        lines += [f"{frequency:8g} {resistance:8.4f} {inductance * 1e9:8.4f} {quality:6.2f}"
                  for frequency, resistance, inductance, quality in (at(rows, f) for f in REPORTED_GHZ)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.em",
                                     description="Solve the drawn spiral at spiral_ct's and the pulser's sizes with "
                                                 "gds2palace and Palace and print L, R and Q.")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "em", help="run folder (default %(default)s)")
    parser.add_argument("--table", type=Path, help="write the table of L, R and Q here")
    parser.add_argument("--ranks", type=int, default=RANKS, help="MPI processes (default %(default)s)")
    args = parser.parse_args(argv)
    try:
        if not 1 <= args.ranks <= RANKS:
            raise EmError(f"--ranks {args.ranks}: from 1 to {RANKS}")
        modules()
        versions()
        results, seconds = {}, {}
        pulser_geometry = geometries()[1]
        jobs = [(geometry, metal, MESH_UM) for geometry in geometries() for metal in METALS]
        jobs += [(pulser_geometry, metal, FINE_MESH_UM) for metal in METALS]
        for geometry, metal, mesh in jobs:
            started = time.monotonic()
            results[geometry.name, metal, mesh] = run(geometry, metal, mesh,
                                                      args.folder / f"{geometry.name}_{metal}_{mesh:g}um", args.ranks)
            seconds[geometry.name, metal, mesh] = time.monotonic() - started
        lines = report_lines(results)
        verdict = 0
        for metal in METALS:
            inductance, resistance = mesh_check(results[pulser_geometry.name, metal, MESH_UM],
                                                results[pulser_geometry.name, metal, FINE_MESH_UM])
            held = inductance < MESH_L_CHANGE and resistance < MESH_R_CHANGE
            verdict |= not held
            lines.append(f"mesh check, {pulser_geometry.name}, {metal} metal, {MESH_UM:g} to {FINE_MESH_UM:g} um: "
                         f"L moves {inductance * 100:.2f} % (under {MESH_L_CHANGE * 100:g}), R at 8 GHz "
                         f"{resistance * 100:.2f} % (under {MESH_R_CHANGE * 100:g}): {'holds' if held else 'FAILS'}")
        if args.table:
            lines.append(f"table: {write_table(args.table, results, seconds)}")
    except (EmError, OSError) as error:
        print(f"em: error: {error}", file=sys.stderr)
        return 2
    return sim.emit("em", lines) or (1 if verdict else 0)


if __name__ == "__main__":
    sys.exit(main())
