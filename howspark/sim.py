"""Runs one bench deck in ngspice at a locked corner and reads the figures it prints."""

import argparse
import errno
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from howspark.kit import KitError, kit

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
IGNORED = re.compile(r"\bignored\b", re.I)
ERROR = re.compile(r"^\s*error\b", re.I)
EMPTY = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*$")
MOS_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib")


class SimError(RuntimeError):
    pass


# the model sections of the kit's corner libraries that a corner may name
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SECTIONS = ("typ", "wcs", "bcs")
DIODE_PROCESSES = ("tt", "ss", "ff")
NAME = re.compile(r"[A-Za-z0-9_.-]+")


def checked_entry(entry):
    """A corner given as a dict (name, process, vdd, temp and optionally res, cap and hbt), such as a
    combination of the crossing study; anything the kit's corner libraries do not hold raises SimError."""
    missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
    if missing:
        raise SimError(f"the corner {entry!r} has no {', '.join(missing)}")
    if not isinstance(entry["name"], str) or not NAME.fullmatch(entry["name"]):
        raise SimError(f"the corner name {entry['name']!r} is not one word")
    if entry["process"] not in PROCESSES:
        raise SimError(f"corner {entry['name']}: no MOS section {entry['process']!r}; known: {', '.join(PROCESSES)}")
    for key in ("res", "cap", "hbt"):
        if entry.get(key, "typ") not in SECTIONS:
            raise SimError(f"corner {entry['name']}: no {key} section {entry[key]!r}; known: {', '.join(SECTIONS)}")
    for key, low in (("vdd", 0.0), ("temp", -273.15)):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= low:
            raise SimError(f"corner {entry['name']}: {key} = {value!r}")
    unknown = sorted(set(entry) - {"name", "process", "vdd", "temp", "res", "cap", "hbt"})
    if unknown:
        raise SimError(f"corner {entry['name']}: unknown key {', '.join(unknown)}")
    return dict(entry)


def corner(name, limits=LIMITS):
    """The locked corner of that name as a dict of its keys, or a corner given as such a dict."""
    if isinstance(name, dict):
        return checked_entry(name)
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"{limits}: cannot read the corners ({error})") from None
    for entry in table.get("corner", []):
        if entry.get("name") == name:
            return entry
    known = ", ".join(entry.get("name", "?") for entry in table.get("corner", []))
    raise SimError(f"no corner {name!r} in {limits}; known: {known}")


def header(entry, models):
    process = entry["process"]
    lines = [f"* {entry['name']}: {process}, {entry['vdd']} V, {entry['temp']} C"]
    for library in MOS_LIBRARIES:
        lines.append(f".lib {models}/{library} mos_{process}")
    lines.append(f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}")
    lines.append(f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}")
    lines.append(f".lib {models}/cornerHBT.lib hbt_{entry.get('hbt', 'typ')}")
    # cornerDIO.lib has no skewed sections, so sf and fs take its typical diodes
    lines.append(f".lib {models}/cornerDIO.lib dio_{process if process in DIODE_PROCESSES else 'tt'}")
    lines.append(f".temp {entry['temp']}")
    lines.append(f".param vdd={entry['vdd']}")
    return "\n".join(lines)


def run(deck, netlists, folder, corner_name="tt", timeout=300, head=None, outputs=()):
    """Run deck with the cells' netlists at one corner in its own folder; returns {figure: value}.

    head, when given, is the model header to use in place of the locked corner's (signoff's own
    header for a command bench, which carries the sample's mismatch and seed). outputs are the
    files that the deck writes into the folder, such as a wrdata file.

    Every figure is an 'name = value' line that the deck prints. A deck that fails, times out,
    has a line that ngspice ignored, prints no figure or leaves out one of its outputs raises
    SimError, and so does a figure printed twice or as nan.
    """
    deck, folder = Path(deck), Path(folder)
    try:
        pdk = kit()
    except KitError as error:
        raise SimError(str(error)) from None
    for path in [deck, *map(Path, netlists)]:
        if not path.is_file():
            raise SimError(f"{path}: no such file")
    kit_ngspice = pdk.path("ngspice")
    entry = corner(corner_name) if head is None else None
    text = read(deck)
    complete(text, deck)

    init = read(kit_ngspice / ".spiceinit")
    parts = [header(entry, kit_ngspice / "models") if head is None else head]
    parts += [f".include {Path(path).resolve()}" for path in netlists]
    parts.append(text)
    run_deck = folder / "run.sp"
    prepare(folder)
    try:
        (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
        run_deck.write_text("\n".join(parts) + "\n")
    except OSError as error:
        raise SimError(f"{folder}: cannot write the run's deck ({error.strerror})") from None

    # An output left by an earlier run in the same folder would be read as this run's.
    outputs = [folder / name for name in outputs]
    for path in outputs:
        try:
            path.unlink(missing_ok=True)
        except OSError as error:
            raise SimError(f"{path}: cannot remove the earlier run's output ({error.strerror})") from None

    env = dict(os.environ, PDK_ROOT=str(pdk.root.parent), PDK=pdk.name, OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise SimError("ngspice is not on PATH")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, text=True, errors="replace",
                                capture_output=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{run_deck}: ngspice did not finish in {timeout} s") from None
    log = result.stdout + result.stderr
    try:
        (folder / "run.log").write_text(log)
    except OSError as error:
        raise SimError(f"{folder / 'run.log'}: cannot write ({error.strerror})") from None
    if result.returncode != 0:
        raise SimError(f"{run_deck}: ngspice exited with {result.returncode}; see {folder / 'run.log'}")

    # ngspice drops a line it cannot parse with a warning and runs the rest, which is another circuit
    ignored = [line.strip() for line in log.splitlines() if IGNORED.search(line)]
    if ignored:
        raise SimError(f"{run_deck}: ngspice ignored part of the deck: {ignored[0]}; see {folder / 'run.log'}")

    # an error inside .control does not stop ngspice, and what it printed may lack figures
    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if errors:
        raise SimError(f"{run_deck}: {errors[0]}; see {folder / 'run.log'}")

    missing = [path.name for path in outputs if not path.is_file()]
    if missing:
        raise SimError(f"{run_deck}: ngspice wrote no {', '.join(missing)} in this run; see {folder / 'run.log'}")
    return figures(log, run_deck)


def prepare(folder):
    """Make the run folder, or say plainly why it cannot be one."""
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except FileExistsError:
        raise SimError(f"{folder}: cannot be the run folder (a file of that name is in the way)") from None
    except OSError as error:
        raise SimError(f"{folder}: cannot be the run folder ({error.strerror})") from None
    if not os.access(folder, os.W_OK | os.X_OK):
        raise SimError(f"{folder}: cannot be the run folder (not writable)")
    return folder


def complete(text, source):
    """Refuse a deck that stops early: its .control blocks must close and its last line be .end."""
    statements = [line.strip().lower() for line in text.splitlines()
                  if line.strip() and not line.lstrip().startswith("*")]
    depth = 0
    for statement in statements:
        word = statement.split()[0]
        if word == ".control":
            depth += 1
        elif word == ".endc":
            depth -= 1
            if depth < 0:
                raise SimError(f"{source}: .endc without .control")
    if depth:
        raise SimError(f"{source}: a .control block has no .endc; the deck looks cut short")
    if not statements or statements[-1].split()[0] != ".end":
        raise SimError(f"{source}: the deck does not end with .end; it looks cut short")


def read(path):
    try:
        return path.read_text()
    except UnicodeDecodeError as error:
        raise SimError(f"{path}: not a text file (byte {error.start} is not UTF-8)") from None
    except OSError as error:
        raise SimError(f"{path}: cannot read ({error.strerror})") from None


def figures(log, source="ngspice output"):
    found = {}
    for line in log.splitlines():
        empty = EMPTY.match(line)
        if empty:
            raise SimError(f"{source}: {empty.group(1)} has no value")
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimError(f"{source}: {name} = {text} is no number") from None
        if name in found:
            raise SimError(f"{source}: {name} was printed twice")
        if not math.isfinite(value):
            raise SimError(f"{source}: {name} = {text}")
        found[name] = value
    if not found:
        raise SimError(f"{source}: no figure printed")
    return found


# what ngspice's `rusage traniter tranpoints trantime` prints after each transient
COUNTS = {"newton_iterations": re.compile(r"^Transient iterations = (\d+)\s*$"),
          "time_points": re.compile(r"^Transient timepoints = (\d+)\s*$"),
          "cpu_seconds": re.compile(r"^Transient analysis time = ([0-9.eE+-]+)\s*$")}
# the control lines that print them
RUSAGE = "rusage traniter tranpoints trantime"


def solver_counts(log, source="ngspice output"):
    """ngspice's own counts of the transients in a run's log, summed over them: Newton iterations,
    time points and the analysis's CPU seconds. A log without them, or with a count missing from
    one transient, raises SimError."""
    found = {name: [] for name in COUNTS}
    for line in log.splitlines():
        for name, pattern in COUNTS.items():
            match = pattern.match(line.strip())
            if match:
                try:
                    value = float(match.group(1))
                except ValueError:
                    raise SimError(f"{source}: {line.strip()!r} is no count") from None
                if not math.isfinite(value) or value < 0:
                    raise SimError(f"{source}: {line.strip()!r} is no count")
                found[name].append(value)
    lengths = {len(values) for values in found.values()}
    if lengths == {0}:
        raise SimError(f"{source}: no transient counts; the deck must run `{RUSAGE}` after each tran")
    if len(lengths) != 1:
        raise SimError(f"{source}: the transient counts are incomplete "
                       f"({', '.join(f'{len(values)} {name}' for name, values in found.items())})")
    return {name: sum(values) for name, values in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.sim",
                                     description="Run a bench deck at a locked corner and print its figures.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("netlists", nargs="*", type=Path, help="cell netlists the deck instantiates")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, help="run folder (default: build/sim/DECK/CORNER)")
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "sim" / args.deck.stem / args.corner
    return print_figures("sim", lambda: run(args.deck, args.netlists, folder, args.corner), SimError)


def print_figures(prefix, compute, errors):
    """Print what compute returns as name = value lines, or one error line; the exit status."""
    try:
        found = compute()
    except errors as error:
        print(f"{prefix}: error: {error}", file=sys.stderr)
        return 2
    return emit(prefix, [f"{name} = {value:g}" for name, value in found.items()])


def emit(prefix, lines):
    """Write lines to stdout; 0, or 2 with an error on stderr when stdout cannot take them."""
    try:
        for line in lines:
            print(line)
        sys.stdout.flush()
    except OSError as error:
        # Point stdout at /dev/null so that the interpreter's last flush does not fail again.
        try:
            os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        except (OSError, ValueError):
            pass
        reason = error.strerror or errno.errorcode.get(error.errno, str(error))
        print(f"{prefix}: error: cannot write to standard output ({reason})", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
