"""tune_dac: the 5-bit resistor-string DAC that sets the pulser's vtune.

A string of 32 equal rppd segments runs from vss to vdd. Tap k sits at k / 32 of the supply, so
code 0 gives vss and code 31 gives 31 / 32 of vdd. The tank's range, from Sizing II, is vss to 1.16
V at tt; 31 / 32 of 1.2 V is 1.1625 V, 2.5 mV above it, so neither a bottom nor a top resistor is
needed and none is drawn. The taps feed a binary tree of switches, one level per bit with the
LSB next to the string, and five code inverters give each bit's complement.

Each switch is an nmos, a pmos or a transmission gate, chosen from the tap voltages that it can
pass: an nmos alone where every one of them is low enough for its on-resistance to stay under
R_MAX at every corner, a pmos alone where every one is high enough, and both elsewhere. The
on-resistances come from `on_resistance`, an ngspice run of one switch at every tap's voltage.
"""

import argparse
import re
import sys
from pathlib import Path

from howspark import sim
from howspark.sizing.schematics import ROOT, Device, Schematic

CELL = "tune_dac"
BITS = 5
CODES = 2 ** BITS
PORTS = ["vdd", "vss"] + [f"code{bit}" for bit in range(BITS)] + ["out"]
CORNERS = ("tt", "slow", "fast")

# One segment of 1 um by 10 um: 260 x 10 / 1.012 + 70 = 2639 ohm at tt from the kit's numbers, so
# the string draws 1.2 V / 84.4 kohm = 14 uA, 17 uW, under a third of a percent of the 6 mW power rows.
SEGMENT = (1.0, 10.0)
# The layout folds the string into 4 columns of 8 segments with a dummy segment at each end of
# every column; the dummies sit on vss in the schematic as in the drawing.
COLUMNS = 4
# every switch and inverter only switches, so all take the shortest sg13_lv channel
SWITCH = (1.0, 0.13)
INVERTER_NMOS = (0.5, 0.13)
INVERTER_PMOS = (1.0, 0.13)

# A single device is used only where it stays under this on-resistance at every corner at every
# voltage it passes. The transmission gates of the middle taps are not held to it, and at the slow
# corner they are far above it.
R_MAX = 10e3
# Highest tap an nmos alone passes and lowest a pmos alone passes, from `choose` over the
# on-resistances at the three corners (doc/tune_dac.md); a test runs the characterisation again.
NMOS_TAP_MAX = 13
PMOS_TAP_MIN = 21


class DacError(sim.SimError):
    pass


def share(code):
    """Output of a code as a share of vdd."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise DacError(f"code {code!r} is not a whole number from 0 to {CODES - 1}")
    return code / CODES


def tap(index):
    """Net of tap index: vss at the bottom, vdd above the last segment."""
    return "vss" if index == 0 else "vdd" if index == CODES else f"t{index}"


def node(level, index):
    """Net on the output side of switch level (1 at the string, BITS at out)."""
    return "out" if level == BITS else f"n{level}_{index}"


def kind(low, high, nmos_max=NMOS_TAP_MAX, pmos_min=PMOS_TAP_MIN):
    """nmos, pmos or tg for a switch that passes taps low to high."""
    if not 0 <= low <= high < CODES:
        raise DacError(f"taps {low} to {high} are not a range within 0 to {CODES - 1}")
    if high <= nmos_max:
        return "nmos"
    if low >= pmos_min:
        return "pmos"
    return "tg"


def switches(nmos_max=NMOS_TAP_MAX, pmos_min=PMOS_TAP_MIN):
    """(level, index, kind, input net, output net, bit, selected when the bit is) of every switch."""
    found = []
    for level in range(1, BITS + 1):
        span = 2 ** (level - 1)
        for index in range(CODES // span):
            source = tap(index) if level == 1 else node(level - 1, index)
            found.append((level, index, kind(index * span, (index + 1) * span - 1, nmos_max, pmos_min),
                          source, node(level, index // 2), level - 1, index % 2))
    return found


def um(value):
    return f"{value:g}u"


def mos(name, model, drain, gate, source, size):
    body = "vss" if model.endswith("nmos") else "vdd"
    return Device(name, model, {"D": drain, "G": gate, "S": source, "B": body},
                  {"w": um(size[0]), "l": um(size[1]), "ng": "1", "m": "1"})


def devices(nmos_max=NMOS_TAP_MAX, pmos_min=PMOS_TAP_MIN):
    width, length = SEGMENT
    resistor = {"w": f"{width:g}e-6", "l": f"{length:g}e-6", "body": "vss", "b": "0", "m": "1"}
    found = [Device(f"R{index}", "rppd", {"P": tap(index + 1), "M": tap(index)}, dict(resistor))
             for index in range(CODES)]
    found += [Device(f"RD{index + 1}", "rppd", {"P": "vss", "M": "vss"}, dict(resistor))
              for index in range(2 * COLUMNS)]
    for bit in range(BITS):
        found.append(mos(f"MNI{bit}", "sg13_lv_nmos", f"cb{bit}", f"code{bit}", "vss", INVERTER_NMOS))
        found.append(mos(f"MPI{bit}", "sg13_lv_pmos", f"cb{bit}", f"code{bit}", "vdd", INVERTER_PMOS))
    for level, index, sort, source, target, bit, selected in switches(nmos_max, pmos_min):
        high, low = (f"code{bit}", f"cb{bit}") if selected else (f"cb{bit}", f"code{bit}")
        if sort in ("nmos", "tg"):
            found.append(mos(f"MN{level}_{index}", "sg13_lv_nmos", target, high, source, SWITCH))
        if sort in ("pmos", "tg"):
            found.append(mos(f"MP{level}_{index}", "sg13_lv_pmos", target, low, source, SWITCH))
    return found


def schematic(nmos_max=NMOS_TAP_MAX, pmos_min=PMOS_TAP_MIN):
    return Schematic(CELL, "5-bit rppd string DAC with a switch tree, the pulser's vtune", list(PORTS),
                     devices(nmos_max, pmos_min))


def selected_path(code):
    """Switch names that conduct from the code's tap to out."""
    share(code)
    names = []
    for level, index, sort, _, _, bit, selected in switches():
        span = 2 ** (level - 1)
        if index == code // span and (code >> bit) & 1 == selected:
            names.append((f"{level}_{index}", sort))
    return names


def thevenin(code, segment_ohm):
    """The string's own resistance seen from the code's tap, with vss and vdd both at ground."""
    share(code)
    if not segment_ohm > 0:
        raise DacError(f"segment resistance {segment_ohm!r} ohm is not positive")
    return code * (CODES - code) / CODES * segment_ohm


# the switch characterisation: one nmos and one pmos, each on, at every tap's voltage

def ron_deck():
    """Deck that prints each switch's on-resistance at every tap's voltage k / 32 of vdd."""
    width, length = SWITCH
    lines = ["* on-resistance of one tune_dac switch at every tap's voltage, nmos with its gate on vdd and "
             "pmos with its gate on vss; written by howspark.sizing.dac",
             "vsup vdd 0 {vdd}",
             "va a 0 0", "vbn bn 0 0", "vbp bp 0 0",
             f"xn a vdd bn 0 sg13_lv_nmos w={width:g}u l={length:g}u ng=1 m=1",
             f"xp a 0 bp vdd sg13_lv_pmos w={width:g}u l={length:g}u ng=1 m=1",
             ".control",
             "let supply_now = @vsup[dc]", "set supply = $&supply_now"]
    for index in range(CODES):
        lines += [f"let level = $supply * {index / CODES:.8g}", "set level = $&level",
                  "let below = $supply * {0:.8g} - 1m".format(index / CODES), "set below = $&below",
                  "alter va dc = $level", "alter vbn dc = $below", "alter vbp dc = $below", "op",
                  f"let ron_n_{index} = 1m / abs(i(vbn))", f"let ron_p_{index} = 1m / abs(i(vbp))",
                  f'echo "ron_n_{index} = $&ron_n_{index}"', f'echo "ron_p_{index} = $&ron_p_{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def on_resistance(folder, corners=CORNERS):
    """{corner: {"nmos": [ohm at each tap], "pmos": [...]}} from ngspice."""
    folder = sim.prepare(folder)
    deck = folder / "switch_ron.sp"
    deck.write_text(ron_deck())
    table = {}
    for corner in corners:
        printed = sim.run(deck, [], folder / corner, corner)
        table[corner] = {}
        for sort, letter in (("nmos", "n"), ("pmos", "p")):
            names = [f"ron_{letter}_{index}" for index in range(CODES)]
            missing = [name for name in names if name not in printed]
            if missing:
                raise DacError(f"{deck} at {corner}: printed no {', '.join(missing[:3])}")
            table[corner][sort] = [printed[name] for name in names]
    return table


def choose(table, r_max=R_MAX):
    """(highest tap that an nmos alone passes, lowest that a pmos alone passes) under r_max at every corner.

    Each is the end of the run of taps from its own rail, so a dip further in cannot extend it."""
    if not table:
        raise DacError("no corner in the on-resistance table")
    for corner, rows in table.items():
        for sort in ("nmos", "pmos"):
            values = rows.get(sort) if isinstance(rows, dict) else None
            if not isinstance(values, (list, tuple)) or len(values) != CODES:
                raise DacError(f"{corner}: the {sort} row does not hold {CODES} values")
            if not all(isinstance(value, (int, float)) and value > 0 for value in values):
                raise DacError(f"{corner}: the {sort} row holds a value that is not a positive resistance")
    worst_n = [max(rows["nmos"][index] for rows in table.values()) for index in range(CODES)]
    worst_p = [max(rows["pmos"][index] for rows in table.values()) for index in range(CODES)]
    nmos_max = -1
    while nmos_max + 1 < CODES and worst_n[nmos_max + 1] <= r_max:
        nmos_max += 1
    pmos_min = CODES
    while pmos_min - 1 >= 0 and worst_p[pmos_min - 1] <= r_max:
        pmos_min -= 1
    if nmos_max < 0 or pmos_min >= CODES:
        raise DacError(f"no tap at the {'bottom' if nmos_max < 0 else 'top'} passes under {r_max:g} ohm")
    return nmos_max, pmos_min


# the static bench, signoff's deck for the static rows

ROUT_PROBE_A = 100e-9
ROUT_CODES = (0, CODES - 1)


def static_deck():
    """Text of benches/static.sp: every code's settled output, DNL, monotonicity, output resistance
    and supply current at codes 0 and 31."""
    lines = ["* static bench of tune_dac: the settled output at every code, its DNL and monotonicity, and the "
             "output resistance and supply current at codes 0 and 31; written by python3 -m howspark.sizing "
             "schematics",
             "vsup vdd 0 {vdd}"]
    lines += [f"vc{bit} code{bit} 0 0" for bit in range(BITS)]
    lines += ["iprobe 0 out 0",
              f"xdac vdd 0 {' '.join(f'code{bit}' for bit in range(BITS))} out {CELL}",
              "",
              ".control",
              "let supply_now = @vsup[dc]", "set supply = $&supply_now"]

    def code_lines(code):
        return [f"alter vc{bit} dc = {'$supply' if (code >> bit) & 1 else '0'}" for bit in range(BITS)]

    for code in ROUT_CODES:
        lines += code_lines(code)
        lines += ["alter iprobe dc = 0", "op", "let v0 = v(out)", "set v0 = $&v0",
                  "let isup = -i(vsup) * 1e6", f"set isup{code} = $&isup",
                  f"alter iprobe dc = {ROUT_PROBE_A:g}", "op",
                  f"let rout = (v(out) - $v0) / {ROUT_PROBE_A:g} / 1e3", f"set rout{code} = $&rout"]
    lines.append("alter iprobe dc = 0")
    for code in range(CODES):
        lines += code_lines(code)
        lines += ["op", "let level = v(out)", f"set out{code} = $&level"]
    lines += ["compose outs values " + " ".join(f"$out{code}" for code in range(CODES)),
              f"let steps = outs[1,{CODES - 1}] - outs[0,{CODES - 2}]",
              "let lsb = mean(steps)",
              "let dnl = abs(steps / lsb - 1)",
              "let dnl_max_lsb = vecmax(dnl)",
              "let monotonic = vecmin(steps) gt 0",
              "let lsb_mv = lsb * 1e3",
              "let out_code0_v = outs[0]",
              f"let out_code{CODES - 1}_v = outs[{CODES - 1}]",
              'echo "monotonic = $&monotonic"',
              'echo "dnl_max_lsb = $&dnl_max_lsb"',
              'echo "lsb_mv = $&lsb_mv"',
              'echo "out_code0_v = $&out_code0_v"',
              f'echo "out_code{CODES - 1}_v = $&out_code{CODES - 1}_v"']
    for code in ROUT_CODES:
        lines += [f'echo "rout_code{code}_kohm = $rout{code}"', f'echo "isup_code{code}_ua = $isup{code}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_deck(code):
    """Deck of tune_dac at one code: its output, its output resistance and its supply current."""
    share(code)
    lines = [f"* tune_dac at code {code}: output, output resistance and supply current", "vsup vdd 0 {vdd}"]
    lines += [f"vc{bit} code{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}" for bit in range(BITS)]
    lines += ["iprobe 0 out 0",
              f"xdac vdd 0 {' '.join(f'code{bit}' for bit in range(BITS))} out {CELL}",
              "",
              ".control",
              "op", "let level = v(out)", "set level = $&level",
              "let isup = -i(vsup) * 1e6", "set isup = $&isup",
              f"alter iprobe dc = {ROUT_PROBE_A:g}", "op",
              f"let rout = (v(out) - $level) / {ROUT_PROBE_A:g} / 1e3",
              'echo "dac_out_v = $level"', 'echo "dac_rout_kohm = $&rout"', 'echo "dac_supply_ua = $isup"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


STATIC_FIGURES = ("monotonic", "dnl_max_lsb", "lsb_mv", "out_code0_v", f"out_code{CODES - 1}_v",
                  "rout_code0_kohm", f"rout_code{CODES - 1}_kohm", "isup_code0_ua", f"isup_code{CODES - 1}_ua")


def static(netlist, folder, corner="tt", deck=None):
    """The static bench's figures on a tune_dac netlist at one corner."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DacError(f"{netlist}: no such netlist; `make netlists` writes it from xschem/{CELL}.sch")
    if not re.search(rf"^\.subckt {CELL}\s", sim.read(netlist), re.M):
        raise DacError(f"{netlist}: holds no subcircuit {CELL}")
    folder = sim.prepare(folder)
    if deck is None:
        deck = folder / "static.sp"
        deck.write_text(static_deck())
    label = corner["name"] if isinstance(corner, dict) else corner
    printed = sim.run(deck, [netlist], folder / label, corner)
    missing = [name for name in STATIC_FIGURES if name not in printed]
    if missing:
        raise DacError(f"{deck} at {label}: printed no {', '.join(missing)}")
    return {name: printed[name] for name in STATIC_FIGURES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.sizing.dac",
                                     description="Characterise tune_dac's switches, or run its static bench.")
    parser.add_argument("what", choices=["switches", "static"])
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "spice" / f"{CELL}.spice")
    parser.add_argument("--corner", action="append", help="a locked corner (default: tt, slow and fast)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "sim" / CELL)
    args = parser.parse_args(argv)
    corners = args.corner or list(CORNERS)
    try:
        if args.what == "switches":
            table = on_resistance(args.folder / "switches", corners)
            heads = " | ".join(f"nmos {c} (kohm) | pmos {c} (kohm)" for c in corners)
            lines = [f"| tap | share of vdd | {heads} |", "|---|---|" + "---|---|" * len(corners)]
            for index in range(CODES):
                cells = " | ".join(f"{table[c]['nmos'][index] / 1e3:.4g} | {table[c]['pmos'][index] / 1e3:.4g}"
                                   for c in corners)
                lines.append(f"| {index} | {index / CODES:.4f} | {cells} |")
            if sim.emit("dac", lines):
                return 2

            nmos_max, pmos_min = choose(table)
            return sim.emit("dac", [f"nmos_tap_max = {nmos_max}", f"pmos_tap_min = {pmos_min}"])

        for corner in corners:
            found = static(args.netlist, args.folder / "static", corner)
            if sim.emit("dac", [f"{corner}.{name} = {value:.6g}" for name, value in found.items()]):
                return 2
    except sim.SimError as error:
        print(f"dac: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
