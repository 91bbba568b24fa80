"""Schmitt trigger on trig and the buffer chain that drives the step into the spike circuit."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from howspark import sim
from howspark.sizing.schematics import ROOT, Device, Schematic

CELL = "schmitt"
PORTS = ["in", "out", "vdd", "vss"]
BENCH = ROOT / "benches" / "schmitt.sp"
NETLIST = ROOT / "build" / "spice" / "schmitt.spice"
CORNERS = ("tt", "slow", "fast")
FIGURES = ("vt_plus_v", "vt_minus_v", "hysteresis_mv", "rise_ps", "fall_ps", "delay_ps", "delay_fall_ps",
           "high_v", "load_ma", "collector_v", "pmos_on_ohm", "supply_ua", "load_ua", "power_uw")
REFINE = re.compile(r"^set refine = 1$", re.M)

# every device only switches, so all take the shortest sg13_lv channel
LENGTH = 0.13

# The step's high level sets the spike current, so the output pmos must stay small against the
# 350 ohm it drives. 15 ohm at the slow corner is under 5 percent of it.
ON_RESISTANCE_MAX = 15.0

# edges at every corner, and the trigger's share of the 6 mW power row at tt
EDGE_MAX_PS = 50.0
POWER_MAX_UW = 300.0


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    fingers: int

    @property
    def bulk(self):
        return "vss" if self.kind == "nmos" else "vdd"


# Widths are in um over all fingers, and no finger is wider than 5 um. Each pmos is twice its
# nmos, which puts the thresholds either side of vdd / 2.
TRANSISTORS = [
    # input stack
    Transistor("MN1", "nmos", "n1", "in", "vss", 6, 2),
    Transistor("MN2", "nmos", "s", "in", "n1", 6, 2),
    Transistor("MP1", "pmos", "p1", "in", "vdd", 12, 4),
    Transistor("MP2", "pmos", "s", "in", "p1", 12, 4),

    # The feedback pair is 0.15 of the stack's width, for about 100 mV of hysteresis. A sine of
    # 100 mV peak round vdd / 2, which is -16 dBm available from 50 ohm on the open pin, still
    # crosses both thresholds.
    Transistor("MN3", "nmos", "vdd", "s", "n1", 0.9, 1),
    Transistor("MP3", "pmos", "vss", "s", "p1", 1.8, 1),

    # Buffer chain with input widths of 30, 120 and 360 um. The last step is 3 rather than 4,
    # because the output inverter also drives its own drains and the load.
    Transistor("MN4", "nmos", "a1", "s", "vss", 10, 2),
    Transistor("MP4", "pmos", "a1", "s", "vdd", 20, 4),
    Transistor("MN5", "nmos", "a2", "a1", "vss", 40, 8),
    Transistor("MP5", "pmos", "a2", "a1", "vdd", 80, 16),
    Transistor("MN6", "nmos", "out", "a2", "vss", 120, 24),

    # about 3050 ohm um in triode at the slow corner, so 12.7 ohm
    Transistor("MP6", "pmos", "out", "a2", "vdd", 240, 48),
]
OUTPUT_PMOS = "MP6"


class StudyError(sim.SimError):
    pass


def transistor(name):
    for device in TRANSISTORS:
        if device.name == name:
            return device
    raise KeyError(name)


def size(value):
    return f"{value:g}u"


def device(entry):
    pins = {"D": entry.drain, "G": entry.gate, "S": entry.source, "B": entry.bulk}
    params = {"w": size(entry.width), "l": size(LENGTH), "ng": str(entry.fingers), "m": "1"}
    return Device(entry.name, f"sg13_lv_{entry.kind}", pins, params)


def schematic():
    return Schematic(CELL, "Schmitt trigger on trig and the step driver of the spike circuit", list(PORTS),
                     [device(entry) for entry in TRANSISTORS])


def expected_lines():
    """The instance lines xschem writes for the schematic, as (name, nets, model, params)."""
    lines = {}
    for entry in schematic().devices:
        nets = tuple(entry.pins[pin] for pin in ("D", "G", "S", "B"))
        lines[f"X{entry.name}"] = (nets, entry.model, entry.params)
    return lines


def read_netlist(path):
    """The instances of subcircuit schmitt in a netlist, refused when it is not the written schematic's."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such netlist; `make` writes it from xschem/{CELL}.sch")
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise StudyError(f"{path}: not a text file (byte {error.start} is not UTF-8)") from None
    except OSError as error:
        raise StudyError(f"{path}: cannot read ({error.strerror})") from None

    body = re.search(rf"^\.subckt {CELL}[ \t]([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)
    if not body:
        raise StudyError(f"{path}: holds no subcircuit {CELL} closed by .ends")
    if body.group(1).split() != PORTS:
        raise StudyError(f"{path}: {CELL} has ports {body.group(1).split()}, not {PORTS}")

    found = {}
    for line in body.group(2).replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        named = [word for word in words if "=" not in word]
        if len(named) != 6 or words[:6] != named or not named[0].upper().startswith("X"):
            raise StudyError(f"{path}: cannot read the line {line.strip()!r} of {CELL}")
        params = dict(word.split("=", 1) for word in words[6:])
        found[words[0]] = (tuple(words[1:5]), words[5], params)

    wanted = expected_lines()
    for name in sorted(set(wanted) | set(found)):
        if found.get(name) != wanted.get(name):
            raise StudyError(f"{path}: {name} is {found.get(name)}, but the schematic has {wanted.get(name)}; "
                             f"write the schematics and run `make` again")
    return found


def refined(deck, folder, refine):
    """The bench deck with both maximum time steps divided by refine."""
    if isinstance(refine, bool) or not isinstance(refine, int) or refine < 1:
        raise StudyError(f"refine = {refine!r} is not a whole number of at least 1")
    deck = Path(deck)
    if not deck.is_file():
        raise StudyError(f"{deck}: no such bench")
    if refine == 1:
        return deck
    text = sim.read(deck)
    if len(REFINE.findall(text)) != 1:
        raise StudyError(f"{deck}: has no single line 'set refine = 1' to refine the steps by")
    path = Path(folder) / f"{deck.stem}_refine{refine}.sp"
    path.write_text(REFINE.sub(f"set refine = {refine}", text))
    return path


def study(folder, netlist=NETLIST, corners=CORNERS, refine=1, deck=BENCH):
    """Bench figures of the written schematic at each corner, as {corner: {figure: value}}."""
    if isinstance(corners, str) or not corners:
        raise StudyError(f"corners = {corners!r} is not a list of corner names")
    folder = sim.prepare(folder)
    read_netlist(netlist)
    deck = refined(deck, folder, refine)

    results = {}
    for corner in corners:
        printed = sim.run(deck, [netlist], folder / corner, corner)
        missing = [name for name in FIGURES if name not in printed]
        if missing:
            raise StudyError(f"{deck} at {corner}: printed no {', '.join(missing)}")
        results[corner] = {name: printed[name] for name in FIGURES}
    return results


def misses(results):
    """The targets that a study's figures miss, as sentences; empty when all are met."""
    found = []
    for corner, figures in results.items():
        if corner == "slow" and figures["pmos_on_ohm"] > ON_RESISTANCE_MAX:
            found.append(f"output pmos {figures['pmos_on_ohm']:.1f} ohm at slow, above {ON_RESISTANCE_MAX:g}")
        if corner == "tt" and figures["power_uw"] > POWER_MAX_UW:
            found.append(f"{figures['power_uw']:.0f} uW at tt, above {POWER_MAX_UW:g}")
        for edge in ("rise_ps", "fall_ps"):
            if figures[edge] > EDGE_MAX_PS:
                found.append(f"{edge} {figures[edge]:.1f} at {corner}, above {EDGE_MAX_PS:g}")
        if figures["vt_plus_v"] <= figures["vt_minus_v"]:
            found.append(f"no hysteresis at {corner}")
    return found


def table(results):
    corners = list(results)
    lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in FIGURES:
        lines.append(f"| {name} | " + " | ".join(f"{results[corner][name]:.4g}" for corner in corners) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.sizing.schmitt",
                                     description="Run the schmitt bench at the corners and print its figures.")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corner", action="append", help="a locked corner (default: tt, slow and fast)")
    parser.add_argument("--refine", type=int, default=1, help="divide both maximum time steps by this")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "sim" / CELL)
    args = parser.parse_args(argv)
    try:
        results = study(args.folder, args.netlist, args.corner or CORNERS, args.refine)
    except sim.SimError as error:
        print(f"schmitt: error: {error}", file=sys.stderr)
        return 2
    return sim.emit("schmitt", [table(results)] + [f"miss: {miss}" for miss in misses(results)])


if __name__ == "__main__":
    sys.exit(main())
