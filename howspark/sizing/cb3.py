"""CB3 at its real bias: each candidate's charge over T3's base swing at the three corners, and the
time the base takes to charge through RB onto it (python3 -m howspark.sizing.cb3)."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from howspark import sim
from howspark.kit import KitError

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "cb3.sp"
CORNERS = ("tt", "slow", "fast")
REFERENCE = "tt"

# T3's base swing, and an RB of about 3 kohm at tt
SWING = 0.85
RB_WIDTH = 1.0
RB_LENGTH = 11.4

# gate capacitors are mos_cap combs of 2 um by 1 um fingers
FINGER = 2.0
GATE_LENGTH = 1.0

PER_CANDIDATE = ("ceff_ff", "ceff_cv_ff", "c_low_ff", "c_high_ff", "short_ff", "t90_ps")
SHARED = ("rb_ohm", "bare_t90_ps", "base_final_mv")


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    """One way of building CB3. on_base names the terminal on T3's base; the other goes to T7."""

    name: str
    kind: str
    on_base: str
    fingers: int = 0
    side: float = 0.0

    @property
    def area(self):
        """Gate or MIM area in um2."""
        if self.kind == "mim":
            return self.side**2
        return self.fingers * FINGER * GATE_LENGTH

    @property
    def well(self):
        """Whether an n-well, and so its junction to the substrate, belongs to the device."""
        return self.kind == "pmos"


# each sized for about 650 fF over the swing at tt, except nmos_diffusion, which has only its
# overlap and junctions and would need seven times the area
CANDIDATES = (
    Candidate("pmos_gate", "pmos", "gate", fingers=80),
    Candidate("pmos_well", "pmos", "source, drain and n-well", fingers=37),
    Candidate("nmos_gate", "nmos", "gate", fingers=38),
    Candidate("nmos_diffusion", "nmos", "source and drain", fingers=40),
    Candidate("mim", "mim", "top plate", side=20.8),
)
# The nmos with its gate on the base moves as little as the pmos with its well there, and every
# part of its capacitance is in the kit's MOS model. The pmos would hang its n-well junction on
# the base, which neither the kit's models nor Magic carry, and which would dominate tau1.
CHOSEN = "nmos_gate"

# tau2 at tt and the range of T3's CBE3 it is sized for
TAU2 = 2e-9
CBE3_RANGE = (10e-15, 30e-15)


def candidate(name):
    for entry in CANDIDATES:
        if entry.name == name:
            return entry
    raise StudyError(f"no CB3 candidate {name!r}; known: {', '.join(entry.name for entry in CANDIDATES)}")


def figure_names():
    return list(SHARED) + [f"{entry.name}_{figure}" for entry in CANDIDATES for figure in PER_CANDIDATE]


def comb_well(fingers):
    """(width, length) in um of the rectangle with the area and edge of a pmos comb's n-well.

    The comb is drawn by the mos_cap generator, so the well is the one the layout will have.
    """
    import klayout.db as db

    from howspark import layout as gen
    from howspark.kit import kit

    layout = gen.new_layout()
    cell = layout.create_cell("comb")
    gen.mos_cap(cell, "pmos", FINGER, GATE_LENGTH, fingers)
    index = layout.find_layer(*kit().layer("NWell.drawing"))
    if index is None:
        raise StudyError(f"the comb of {fingers} fingers has no n-well")
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    area = region.area() * layout.dbu**2
    quarter = region.perimeter() * layout.dbu / 4
    if quarter**2 < area:
        raise StudyError(f"the n-well of {fingers} fingers ({area:.1f} um2) is no rectangle")
    root = math.sqrt(quarter**2 - area)
    return quarter - root, quarter + root


def parameters():
    """The .param lines the deck takes its sizes from."""
    um = "{:g}u".format
    values = {"swing": f"{SWING:g}", "finger": um(FINGER), "gate_length": um(GATE_LENGTH),
              "rb_width": um(RB_WIDTH), "rb_length": um(RB_LENGTH)}
    for entry in CANDIDATES:
        if entry.kind == "mim":
            values[f"{entry.name}_side"] = um(entry.side)
            continue
        values[f"{entry.name}_fingers"] = str(entry.fingers)
        if entry.well:
            width, length = comb_well(entry.fingers)
            values[f"{entry.name}_well_w"] = um(round(width, 4))
            values[f"{entry.name}_well_l"] = um(round(length, 4))
    return "\n".join(f".param {name}={value}" for name, value in values.items()) + "\n"


def run(folder, corners=CORNERS, deck=DECK):
    """Run the deck at each corner in folder/CORNER; returns {corner: {figure: value}}."""
    folder = Path(folder)
    sizes = folder / "sizes.spice"
    try:
        sim.prepare(folder)
        sizes.write_text(parameters())
    except (sim.SimError, KitError) as error:
        raise StudyError(str(error)) from None
    results = {}
    for corner in corners:
        try:
            found = sim.run(deck, [sizes], folder / corner, corner)
        except sim.SimError as error:
            raise StudyError(f"corner {corner}: {error}") from None
        results[corner] = check(found, corner, folder / corner / "run.log")
    return results


def check(found, corner, source):
    """The figures of one corner, every one present and above zero."""
    missing = [name for name in figure_names() if name not in found]
    if missing:
        raise StudyError(f"corner {corner}: {source} lacks {', '.join(missing)}")
    for name in figure_names():
        value = found[name]
        if not (math.isfinite(value) and value > 0):
            raise StudyError(f"corner {corner}: {name} = {value:g} in {source}, not a positive number")
    return found


def farthest(ratios):
    """The ratio to tt that lies farthest from 1, either way, of {corner: ratio}."""
    if not ratios:
        raise StudyError("no corner to pick from")
    return max(ratios.values(), key=lambda ratio: abs(math.log(ratio)))


def summary(results):
    """{candidate: {corner: figures}} with each figure's ratio to tt and RB times C_eff."""
    if REFERENCE not in results:
        raise StudyError(f"no figures at {REFERENCE}, against which the corners are taken")
    reference = results[REFERENCE]
    table = {}
    for entry in CANDIDATES:
        rows = {}
        for corner, found in results.items():
            ceff = found[f"{entry.name}_ceff_ff"]
            t90 = found[f"{entry.name}_t90_ps"]
            rb_ratio = found["rb_ohm"] / reference["rb_ohm"]
            ceff_ratio = ceff / reference[f"{entry.name}_ceff_ff"]
            rows[corner] = {
                "ceff_ff": ceff,
                "ceff_per_um2": ceff / entry.area,
                "ceff_ratio": ceff_ratio,
                "rb_ratio": rb_ratio,
                "rc_ratio": rb_ratio * ceff_ratio,
                "rc_ps": found["rb_ohm"] * ceff * 1e-3,
                "t90_ps": t90,
                "t90_ratio": t90 / reference[f"{entry.name}_t90_ps"],
                "ps_per_pf": (t90 - found["bare_t90_ps"]) / ceff * 1e3,
                "short_ff": found[f"{entry.name}_short_ff"],
                "c_low_ff": found[f"{entry.name}_c_low_ff"],
                "c_high_ff": found[f"{entry.name}_c_high_ff"],
            }
        table[entry.name] = rows
    return table


def size_for(tau, rb, cbe3, per_um2):
    """Area in um2 for tau = RB (CBE3 + CB3), equation (2), with CB3's C_eff in F per um2."""
    cb3 = tau / rb - cbe3
    if cb3 <= 0:
        raise StudyError(f"CBE3 of {cbe3 * 1e15:.1f} fF alone gives {tau * 1e9:g} ns or more with RB {rb:.0f} ohm")
    return cb3 / per_um2


def worst(table, name, figure):
    """A candidate's figure at the corner where its ratio to tt lies farthest from 1."""
    return farthest({corner: row[figure] for corner, row in table[name].items()})


def markdown(table):
    lines = ["| candidate | on base | corner | C at 0 V and at the swing (fF) | C_eff (fF) | fF/um2 | to tt "
             "| RB to tt | RB C_eff (ps) | RB C_eff to tt | t90 (ps) | t90 to tt | ps per pF | short mode (fF) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in CANDIDATES:
        for corner, row in table[entry.name].items():
            lines.append(f"| {entry.name} | {entry.on_base} | {corner} | {row['c_low_ff']:.0f}, {row['c_high_ff']:.0f} | "
                         f"{row['ceff_ff']:.1f} | {row['ceff_per_um2']:.2f} | {row['ceff_ratio']:.3f} | "
                         f"{row['rb_ratio']:.3f} | {row['rc_ps']:.0f} | {row['rc_ratio']:.3f} | {row['t90_ps']:.0f} | "
                         f"{row['t90_ratio']:.3f} | {row['ps_per_pf']:.0f} | {row['short_ff']:.1f} |")
    lines += ["", "| candidate | worst RB C_eff to tt | worst t90 to tt |", "|---|---|---|"]
    for entry in CANDIDATES:
        lines.append(f"| {entry.name} | {worst(table, entry.name, 'rc_ratio'):.3f} | "
                     f"{worst(table, entry.name, 't90_ratio'):.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.sizing.cb3",
                                     description="Run the CB3 study at the three corners and print its table.")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "sim" / "cb3")
    args = parser.parse_args(argv)
    try:
        results = run(args.folder)
        lines = [f"{corner} {name} = {value:g}" for corner, found in results.items() for name, value in found.items()]
        table = summary(results)
        lines += ["", markdown(table), ""]
        chosen = candidate(CHOSEN)
        reference = table[CHOSEN][REFERENCE]
        for cbe3 in CBE3_RANGE:
            area = size_for(TAU2, results[REFERENCE]["rb_ohm"], cbe3, reference["ceff_per_um2"] * 1e-15)
            lines.append(f"{CHOSEN}: {area:.1f} um2 ({area / chosen.area * chosen.fingers:.1f} fingers) for tau2 = "
                         f"{TAU2 * 1e9:g} ns at tt with CBE3 = {cbe3 * 1e15:g} fF")
    except StudyError as error:
        print(f"cb3: error: {error}", file=sys.stderr)
        return 2
    return sim.emit("cb3", lines)


if __name__ == "__main__":
    sys.exit(main())
