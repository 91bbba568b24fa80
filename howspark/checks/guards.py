"""Guard-ring check: every npn13G2 and matched MOS pair must sit in a closed, contacted tap ring."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from howspark import sim
from howspark.kit import KitError, kit
from howspark.layout.mos import ROLE_ATTRIBUTE

DISTANCE = 1.0  # um, from a device's extent to the inner edge of its ring
NPN_PREFIX = "npn13G2"
# The MOS generator records each block's role on its gates. A gate capacitor needs no ring, and
# a gate with no role (drawn by hand, or by a generator that records none) is judged as a pair.
UNJUDGED_ROLES = {"capacitor"}
UPPER_METALS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LAYERS = ["Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1"] + UPPER_METALS
GDS_HEADER = b"\x00\x06\x00\x02"


class GdsError(RuntimeError):
    pass


@dataclass
class Device:
    kind: str
    cell: str
    top: str
    extent: db.Box
    tap: str = "ptap"
    problem: str = ""


def read_gds(path):
    if not path.exists():
        raise GdsError(f"{path}: no such file")
    if not path.is_file():
        raise GdsError(f"{path}: not a file")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise GdsError(f"{path}: cannot read ({error.strerror})") from None
    if head != GDS_HEADER:
        raise GdsError(f"{path}: not a GDS file (it does not begin with a HEADER record)")
    # reader warnings would split the one-line error; a real fault still raises
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).splitlines()[0].split(", in file:")[0]
        raise GdsError(f"{path}: garbled GDS ({reason})") from None
    return layout


def layer_index(layout, name):
    number, datatype = kit().layer(name + ".drawing")
    return layout.find_layer(number, datatype)


def flat(layout, cell, name, trans=None, below=True):
    """Every shape of one layer in a cell, and with below in its children too, in top-cell coordinates."""
    index = layer_index(layout, name)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index) if below else cell.shapes(index))
    return shapes.transformed(trans) if trans is not None else shapes


def own(layout, cell, name, trans=None):
    return flat(layout, cell, name, trans, below=False)


def is_npn(cell):
    return cell.name.startswith(NPN_PREFIX) or cell.basic_name().startswith(NPN_PREFIX)


def mos_kind(layout, cell):
    """How the MOS gates drawn in a cell are judged, or None when it draws none that need a ring."""
    gatpoly = layer_index(layout, "GatPoly")
    if gatpoly is None or cell.shapes(gatpoly).is_empty():
        return None
    activ = own(layout, cell, "Activ")
    roles = set()
    for shape in cell.shapes(gatpoly).each():
        polygon = shape.polygon
        if polygon is not None and not (activ & db.Region(polygon)).is_empty():
            roles.add(shape.property(ROLE_ATTRIBUTE))
    judged = roles - UNJUDGED_ROLES
    if not judged:
        return None
    return "MOS device" if judged == {"single"} else "MOS pair"


def find_devices(layout, top):
    devices = []
    nwell = flat(layout, top, "NWell")

    def visit(cell, trans):
        if is_npn(cell):
            devices.append(Device(NPN_PREFIX, cell.name, top.name, cell.bbox().transformed(trans)))
            return
        # a cell's own gates are one device, and its children are judged as well
        kind = mos_kind(layout, cell)
        if kind:
            devices.append(mos_device(layout, cell, trans, kind, top.name, nwell))
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            for placement in instance.cell_inst.each_cplx_trans():
                visit(child, trans * placement)

    visit(top, db.ICplxTrans())
    return devices


def mos_device(layout, cell, trans, kind, top_name, nwell):
    activ = own(layout, cell, "Activ", trans)
    poly = own(layout, cell, "GatPoly", trans)
    implant = own(layout, cell, "pSD", trans)
    gates = poly & activ
    device = Device(kind, cell.name, top_name, gates.bbox())
    if (gates - nwell).is_empty():
        device.tap = "ntap"
    elif not (gates & nwell).is_empty():
        device.problem = "its gates straddle an NWell edge, so its body is unclear"
        return device

    # Drop every Activ polygon that holds tap diffusion, not just the tap part, because a
    # ring whose implant falls short of its inner edge would otherwise count as device.
    taps = (activ & (implant - nwell)) + ((activ & nwell) - implant)
    shapes = poly + activ.not_interacting(taps)
    for metal in UPPER_METALS:
        shapes += own(layout, cell, metal, trans)
    device.extent = shapes.bbox()
    return device


def ring_holes(layout, top, tap):
    """The holes of every closed, contacted tap ring of one kind under a top cell."""
    activ = flat(layout, top, "Activ")
    implant = flat(layout, top, "pSD")
    nwell = flat(layout, top, "NWell")
    if tap == "ptap":
        diffusion = activ & (implant - nwell)
    else:
        diffusion = (activ & nwell) - implant
    cont = flat(layout, top, "Cont")

    holes = []
    for polygon in (diffusion & flat(layout, top, "Metal1")).merged().each():
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            if contacted(polygon, hole.bbox(), cont):
                holes.append(hole)
    return holes


def contacted(polygon, hole, cont):
    """True when Cont sits on the ring above, below, left and right of the hole."""
    outer = polygon.bbox()
    sides = [
        db.Box(outer.left, hole.top, outer.right, outer.top),
        db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        db.Box(outer.left, hole.bottom, hole.left, hole.top),
        db.Box(hole.right, hole.bottom, outer.right, hole.top),
    ]
    on_ring = cont & db.Region(polygon)
    return all(not (on_ring & db.Region(side)).is_empty() for side in sides)


def judge(device, holes, dbu):
    """Empty when the device is ringed, otherwise the reason it is not."""
    if device.problem:
        return device.problem
    limit = round(DISTANCE / dbu)
    extent = device.extent
    gaps = []
    for hole in holes:
        if not (db.Region(extent) - db.Region(hole)).is_empty():
            continue
        box = hole.bbox()
        gaps.append(max(extent.left - box.left, box.right - extent.right,
                        extent.bottom - box.bottom, box.top - extent.top))
    if not gaps:
        return f"no closed {device.tap} ring with Cont on every side encloses it"
    if min(gaps) > limit:
        return (f"its nearest closed {device.tap} ring is {min(gaps) * dbu:.3f} um from it, "
                f"over the {DISTANCE} um limit")
    return ""


def check_file(path):
    """(number of devices, one line for each device that is not ringed)."""
    layout = read_gds(path)
    devices, failures = 0, []
    for top in layout.top_cells():
        found = find_devices(layout, top)
        holes = {tap: ring_holes(layout, top, tap) for tap in {device.tap for device in found}}
        for device in found:
            reason = judge(device, holes.get(device.tap, []), layout.dbu)
            if reason:
                centre = device.extent.center().to_dtype(layout.dbu)
                failures.append(f"{path}: {device.kind} (cell {device.cell}) in {device.top} "
                                f"at ({centre.x:.3f}, {centre.y:.3f}) um is not ringed: {reason}")
        devices += len(found)
    if devices == 0:
        failures.append(f"{path}: no {NPN_PREFIX} and no MOS gate that needs a ring, so there is nothing to judge")
    return devices, failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m howspark.checks.guards",
        description=f"Require every npn13G2 and matched MOS pair to sit in a closed tap ring "
                    f"within {DISTANCE} um.")
    parser.add_argument("files", nargs="+", type=Path, metavar="GDS")
    args = parser.parse_args(argv)

    try:
        for name in LAYERS:
            kit().layer(name + ".drawing")
    except KitError as error:
        print(f"guards: cannot run: {error}", file=sys.stderr)
        return 2

    devices, failures, errors, failed = 0, [], 0, 0
    for path in args.files:
        try:
            count, lines = check_file(path)
        except (GdsError, KitError) as error:
            print(f"guards: error: {error}", file=sys.stderr)
            errors += 1
            continue
        devices += count
        failures += lines
        failed += bool(lines)
    if sim.emit("guards", failures):
        return 2

    if errors:
        print(f"guards: {errors} of {len(args.files)} files could not be read", file=sys.stderr)
        return 2
    if failures:
        return sim.emit("guards", [f"guards: FAIL in {failed} of {len(args.files)} files"]) or 1
    return sim.emit("guards", [f"guards: pass, every device sits in a closed tap ring within {DISTANCE} um "
                               f"({devices} devices, {len(args.files)} files)"])


if __name__ == "__main__":
    sys.exit(main())
