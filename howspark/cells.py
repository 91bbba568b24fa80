"""Test cells of the primitives, each written to its own GDS."""

import argparse
import sys
from pathlib import Path

from howspark import layout as gen
from howspark.kit import KitError, kit

# sizes that the pulser uses: Schmitt-trigger and neighbour devices of the oscillator.
# Both pairs take 2 um fingers: with 1 um the nmos pair's 3 sigma offset came out at 35 mV
# in `signoff sim signoff/primitives.toml pair_offset`, over the 30 mV row of that bench.
NMOS_FINGER = 2.0
PMOS_FINGER = 2.0
RING_FINGER = 1.0  # the nmos device inside the guard_ring test cell
LENGTH = 0.13

# Mirrors run at 20 uA in and 80 uA out. The nmos needs 2 um of channel to keep its ratio
# error near 3 percent with the output at half supply; at 1 um it was 6 at tt and 11 at fast.
MIRROR_FINGER = 2.0
MIRROR_LENGTH = {"nmos": 2.0, "pmos": 1.0}
MIRROR_RATIO = 4

# gate capacitor, a pmos in its own n-well so that both terminals can sit at any voltage
CAP_FINGER = 2.0
CAP_LENGTH = 1.0
CAP_FINGERS = 8

# Tank varactor, biased in inversion: gate on vtune, source, drain and n-well on the tank. At
# 0.2 um gates the kit's RF model gives about 209 fF at vtune = 0 and 96 fF at 1.2 V with the
# tank at 1.2 V, and a Q of 9 to 53 at 8 GHz. At 0.13 um Q is higher but the ratio falls to 1.5,
# too little for the tank's 1.4 with the fixed capacitance around it.
VARACTOR_FINGER = 2.0
VARACTOR_LENGTH = 0.2
VARACTOR_FINGERS = 40

# The string's test segment. At 1 um by 3 um it is about 840 ohm at tt, of which the two heads
# (rzspec / w) are 70 ohm. tune_dac's own segments are 10 um long (howspark.sizing.dac).
RPPD_WIDTH = 1.0
RPPD_LENGTH = 3.0
RPPD_SEGMENTS = 4  # active segments of the test cell, taps T0 to T4

# An 8 um x 8 um cap_cmim unit is about 97 fF at tt. The output series capacitors are a few
# hundred fF, so each is a handful of units, and the 2 x 2 test cell (389 fF) is one of that size.
MIM_UNIT = 8.0
MIM_COLUMNS = 2
MIM_ROWS = 2

# The tank spiral at test size. Two turns of 8 um at 3 um space round a 120 um hole come to
# about 1.05 nH from LA to LB in the current-sheet expression.
SPIRAL_WIDTH = 8.0
SPIRAL_SPACE = 3.0
SPIRAL_DIAMETER = 120.0
SPIRAL_TURNS = 2


def nmos_pair(layout):
    cell = layout.create_cell("nmos_pair")
    gen.mos_pair(cell, "nmos", NMOS_FINGER, LENGTH)
    return cell


def pmos_pair(layout):
    cell = layout.create_cell("pmos_pair")
    gen.mos_pair(cell, "pmos", PMOS_FINGER, LENGTH)
    return cell


def nmos_mirror(layout):
    cell = layout.create_cell("nmos_mirror")
    gen.mos_mirror(cell, "nmos", MIRROR_FINGER, MIRROR_LENGTH["nmos"], ratio=MIRROR_RATIO)
    return cell


def pmos_mirror(layout):
    cell = layout.create_cell("pmos_mirror")
    gen.mos_mirror(cell, "pmos", MIRROR_FINGER, MIRROR_LENGTH["pmos"], ratio=MIRROR_RATIO)
    return cell


def mos_cap(layout):
    cell = layout.create_cell("mos_cap")
    gen.mos_cap(cell, "pmos", CAP_FINGER, CAP_LENGTH, CAP_FINGERS)
    return cell


def varactor(layout):
    cell = layout.create_cell("varactor")
    gen.varactor(cell, VARACTOR_FINGER, VARACTOR_LENGTH, VARACTOR_FINGERS)
    return cell


def guard_ring(layout):
    cell = layout.create_cell("guard_ring")
    gen.mos_device(cell, "nmos", RING_FINGER, LENGTH, fingers=2)
    return cell


def rppd_string(layout):
    cell = layout.create_cell("rppd_string")
    gen.rppd_string(cell, RPPD_SEGMENTS, RPPD_WIDTH, RPPD_LENGTH)
    return cell


def npn_cell(layout):
    return gen.npn_cell(layout, "npn_cell")


def mim_array(layout):
    cell = layout.create_cell("mim_array")
    gen.mim_array(cell, MIM_COLUMNS, MIM_ROWS, MIM_UNIT, MIM_UNIT)
    return cell


def spiral_ct(layout):
    cell = layout.create_cell("spiral_ct")
    gen.spiral_ct(cell, SPIRAL_WIDTH, SPIRAL_SPACE, SPIRAL_DIAMETER, SPIRAL_TURNS)
    return cell


CELLS = {
    "nmos_pair": nmos_pair,
    "pmos_pair": pmos_pair,
    "nmos_mirror": nmos_mirror,
    "pmos_mirror": pmos_mirror,
    "mos_cap": mos_cap,
    "varactor": varactor,
    "rppd_string": rppd_string,
    "mim_array": mim_array,
    "guard_ring": guard_ring,
    "npn_cell": npn_cell,
    "spiral_ct": spiral_ct,
}


def build(name, folder):
    if name not in CELLS:
        raise KeyError(f"no test cell {name!r}; known: {', '.join(sorted(CELLS))}")
    if folder.exists() and not folder.is_dir():
        raise ValueError(f"{folder}: not a folder")
    layout = gen.new_layout()
    cell = CELLS[name](layout)
    folder.mkdir(parents=True, exist_ok=True)
    return write_gds(layout, cell, folder / f"{name}.gds")


def cell_for_top(layout, cell):
    import klayout.db as db

    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    return options


def write_gds(layout, cell, path):
    """Write cell and its children to path, which holds either the whole file or what it held before."""
    path = Path(path)
    options = cell_for_top(layout, cell)
    options.format = "GDS2"
    data = layout.write_bytes(options)

    # KLayout's own writer reports no error when its last block fails to reach the disk, and
    # leaves a cut file. We write the bytes ourselves under another name and rename it, so that a
    # full disk or a file size limit leaves no partial GDS for make to take as built.
    partial = path.with_name(f".{path.stem}.partial{path.suffix}")
    try:
        with open(partial, "wb") as stream:
            stream.write(data)
        partial.replace(path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise OSError(f"cannot write {path}: {error.strerror}") from None
    return path

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.cells", description="Write test-cell GDS files.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("cells", nargs="*", help="default: every test cell")
    args = parser.parse_args(argv)
    try:
        kit()
        for name in args.cells or sorted(CELLS):
            print(build(name, args.folder))
    except (KitError, KeyError, ValueError) as error:
        print(f"cells: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"cells: {error.filename}: {error.strerror}" if error.filename else f"cells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
