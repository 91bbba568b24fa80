"""Our own extracted netlist of a cell that holds a spiral, for signoff's `extracted =`.

The kit's KLayout LVS deck measures the spiral as an inductor3 (w, s, d, nr_r), and Magic gives
the spiral metal's capacitance, which Magic alone would hang on one net shorting LA, LB and LC.
The netlist puts back one inductor3 with the measured sizes and its model's shunt branch off,
and writes Magic's capacitance as explicit capacitors at the three terminals.
"""

import argparse
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from howspark import spiral
from howspark.kit import KitError, kit

ROOT = Path(__file__).resolve().parent.parent
MAGIC_SCRIPT = ROOT / "extract" / "capacitance.tcl"
SUBSTRATE_NAMES = {"sub", "vsubs", "0", "gnd!"}
SIZES = ("w", "s", "d", "nr_r")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
# the share of a uniformly spread capacitance that each terminal of a centre-tapped track takes
SHARES = {"LA": 0.25, "LC": 0.5, "LB": 0.25}


class ExtractError(RuntimeError):
    pass


@dataclass
class Inductor:
    name: str
    nodes: list
    sizes: dict = field(default_factory=dict)


def read(path):
    try:
        return Path(path).read_text()
    except UnicodeDecodeError as error:
        raise ExtractError(f"{path}: not a text file (byte {error.start} is not UTF-8)") from None
    except OSError as error:
        raise ExtractError(f"{path}: cannot read ({error.strerror})") from None


def number(text, what):
    match = VALUE.match(text.strip())
    if not match:
        raise ExtractError(f"{what}: {text!r} is not a number")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        scale = 1e6
    elif suffix[:1] in SCALE:
        scale = SCALE[suffix[:1]]
    else:
        raise ExtractError(f"{what}: {text!r} has an unknown unit")
    return float(match.group(1)) * scale


def lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.split("$")[0].rstrip() if " $ " in line else line.rstrip())
    return joined


def kit_inductors(text, source="kit netlist"):
    """The inductor3 devices of a netlist that the kit's LVS deck wrote."""
    found = []
    for line in lines(text):
        words = line.split()
        if len(words) < 6 or words[5].lower() != "inductor3":
            continue
        sizes = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            if key.lower() in SIZES:
                sizes[key.lower()] = number(value, f"{source}: {key} of {words[0]}")
        missing = [key for key in SIZES if key not in sizes]
        if missing:
            raise ExtractError(f"{source}: {words[0]} has no {', '.join(missing)}")
        found.append(Inductor(words[0], [node.replace("\\", "") for node in words[1:5]], sizes))
    return found


def magic_capacitors(text, source="Magic netlist"):
    """(node, node, farads) of every capacitor that Magic wrote."""
    if ".subckt" not in text.lower() or ".ends" not in text.lower():
        raise ExtractError(f"{source}: no .subckt ... .ends, so Magic did not finish")
    found = []
    for line in lines(text):
        words = line.split()
        if words[0][0] in "cC" and not words[0].lower().startswith(".c"):
            if len(words) < 4:
                raise ExtractError(f"{source}: cannot read {line!r}")
            found.append((words[1], words[2], number(words[3], f"{source}: {words[0]}")))
    return found


def schematic_ports(text, cell, source="schematic"):
    for line in lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"{source}: no .subckt {cell}")


def spiral_capacitance(capacitors, terminals, source="Magic netlist"):
    """Farads from the spiral metal to the substrate; coupling to any other net is refused."""
    total = 0.0
    for first, second, value in capacitors:
        ends = [name.lower() in SUBSTRATE_NAMES or name in terminals["substrate"] for name in (first, second)]
        if all(ends):
            continue
        if not any(ends):
            raise ExtractError(f"{source}: {first} and {second} couple by {value:.3g} F, and neither is substrate")
        total += value
    if total <= 0:
        raise ExtractError(f"{source}: no capacitance to substrate, so the spiral metal was not extracted")
    return total


def write(cell, ports, inductor, capacitance, generator="python3 -m howspark.extract"):
    """The netlist text. The inductor's nodes are LA, LC, LB and the substrate, in that order."""
    substrate = [port for port in ports if port not in SHARES]
    if sorted(set(ports) - set(substrate)) != sorted(SHARES) or len(substrate) != 1:
        raise ExtractError(f"{cell}: ports {' '.join(ports)} are not LA, LC, LB and one substrate port")
    sizes = " ".join(f"{key}={inductor.sizes[key]:.6g}" for key in SIZES)
    out = [f"* {cell}, written by {generator} from the kit's LVS extraction and Magic's capacitance",
           f".subckt {cell} {' '.join(ports)}",
           f"XL1 LA LC LB {substrate[0]} inductor3 {sizes} shunt=0"]
    for terminal, share in SHARES.items():
        out.append(f"C{terminal} {terminal} {substrate[0]} {capacitance * share:.6g}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def strip_fill_blockers(gds, copy):
    """A copy of the layout without the kit's fill-blocking markers (the .nofill layers).

    Magic reads those markers onto its well plane, and under them it finds no substrate: the
    spiral_ct cell came out at 31 fF with them and 88 fF without. They carry no conductor, so the
    copy leaves them out.
    """
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"{gds}: cannot read ({str(error).splitlines()[0]})") from None
    markers = [number for name, number in kit().layers.items() if name.endswith(".nofill")]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in markers:
            layout.clear_layer(index)
    copy.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(copy))
    return copy


def run(command, folder, log, timeout):
    folder.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ExtractError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{command[0]} did not finish in {timeout} s; see {folder / log}") from None
    (folder / log).write_text(result.stdout + result.stderr)
    return result


def extract(cell, gds, schematic, out, folder):
    gds, schematic, out, folder = Path(gds).resolve(), Path(schematic), Path(out), Path(folder).resolve()
    try:
        deck, rcfile = kit().path("lvs"), kit().path("magicrc")
    except KitError as error:
        raise ExtractError(str(error)) from None
    for path in (gds, schematic, MAGIC_SCRIPT):
        if not path.is_file():
            raise ExtractError(f"{path}: no such file")
    ports = schematic_ports(read(schematic), cell, str(schematic))

    # A run folder may be shared with other cells and earlier runs, so we read only this cell's
    # files and delete them first; an old one would otherwise stand in for a tool that wrote nothing.
    netlist = folder / "lvs" / f"{cell}_extracted.cir"
    magic_out = folder / f"{cell}.magic.spice"
    for stale in (out, netlist, magic_out):
        stale.unlink(missing_ok=True)

    # sizes as the kit's deck measures them
    result = run([sys.executable, str(deck), f"--layout={gds}", f"--topcell={cell}", "--net_only", "--run_dir=lvs"],
                 folder, "lvs.log", 600)
    if result.returncode != 0 or not netlist.is_file():
        raise ExtractError(f"the kit's LVS deck wrote no netlist {netlist.name} (exit {result.returncode}); "
                           f"see {folder / 'lvs.log'}")
    inductors = kit_inductors(read(netlist), str(netlist))
    if len(inductors) != 1:
        raise ExtractError(f"{netlist}: {len(inductors)} inductor3 devices, where {cell} draws one")
    try:
        spiral.solved(*(inductors[0].sizes[key] for key in SIZES))
    except ValueError as error:
        raise ExtractError(f"{netlist}: {inductors[0].name}: {error}") from None

    # capacitance of the spiral metal
    copy = strip_fill_blockers(gds, folder / f"{cell}.magic.gds")
    magic(cell, copy, magic_out, folder, rcfile)
    substrate = {name for name in ports if name not in SHARES}
    capacitance = spiral_capacitance(magic_capacitors(read(magic_out), str(magic_out)),
                                     {"substrate": substrate}, str(magic_out))

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(write(cell, ports, inductors[0], capacitance))
    return out


def magic(cell, gds, out, folder, rcfile):
    """Run extract/capacitance.tcl on one cell of a GDS in the run folder; out is its netlist there."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "magic.tcl").write_text(f"set gds {{{gds}}}\nset cell {cell}\nset out {out.name}\n"
                                      f"source {{{MAGIC_SCRIPT}}}\n")
    result = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "magic.tcl"], folder, "magic.log", 600)
    if result.returncode != 0 or "EXTRACT DONE" not in result.stdout or not out.is_file():
        raise ExtractError(f"Magic did not extract {cell}; see {folder / 'magic.log'}")
    return out


def command_line(module, description, writer, argv=None):
    """The main of a netlist writer: cell, --gds, --schematic, --out and --folder, exit 2 on an error."""
    parser = argparse.ArgumentParser(prog=f"python3 -m howspark.{module}", description=description)
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--schematic", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--folder", required=True, type=Path, help="run folder for the tools")
    args = parser.parse_args(argv)
    try:
        print(writer(args.cell, args.gds, args.schematic, args.out, args.folder))
    except (ExtractError, OSError) as error:
        print(f"{module}: error: {error}", file=sys.stderr)
        return 2
    return 0


def main(argv=None):
    return command_line("extract", "Write our extracted netlist of a cell that holds a spiral.", extract, argv)


if __name__ == "__main__":
    sys.exit(main())
