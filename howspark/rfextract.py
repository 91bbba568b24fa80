"""Our own extracted netlist of a gate capacitor or varactor, with the kit's RF model switched on.

Magic finds the fingers and the wiring capacitance as it does for signoff, and the netlist keeps
them with rfmode=1 on every MOS device. signoff's own extraction drops that flag, and without it
the kit's model has no gate resistance and no non-quasi-static charge, so Q at 8 GHz reads in the
thousands. Magic extracts no n-well to substrate junction (the kit's Magic tech file leaves the
n-well values open), so the netlist adds it as a capacitor from each well's net to ground.
"""

import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from howspark import models
from howspark.extract import MAGIC_SCRIPT, ExtractError, command_line, lines, number, read, schematic_ports
from howspark.extract import magic as extract_magic
from howspark.kit import KitError, kit

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUBSTRATE = {"sub", "vsubs", "gnd!", "0", "untied_substrate"}
RF_FLAGS = ("pre_layout=0", "rfmode=1")
# The tank's DC level, at which the well junction is taken. A linear capacitor is enough
# here because the tank swings a few hundred mV around it.
WELL_BIAS = 1.2
DIODES = "diodes.lib"
JUNCTION = "doutcaparea_mod"


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nodes: tuple
    finger_width: float
    length: float
    fingers: int
    words: tuple = ()


def parameters(words, source, line):
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ExtractError(f"{source}: cannot read {word!r} in {line!r}")
        found[key.lower()] = value
    return found


def mos_devices(text, source):
    """Every sg13_lv MOS instance of a netlist: finger width and length in um, and ng * m fingers."""
    found = []
    for line in lines(text):
        words = line.split()
        if words[0][0] not in "xXmM" or words[0].lower().startswith(".m"):
            continue
        model = next((word for word in words if word.lower() in MOS_MODELS), None)
        if model is None:
            raise ExtractError(f"{source}: {words[0]} is no sg13_lv MOS device, which this netlist cannot hold")
        at = words.index(model)
        if at != 5:
            raise ExtractError(f"{source}: {words[0]} has {at - 1} nodes, not d g s b")
        values = parameters(words[6:], source, line)
        for key in ("w", "l"):
            if key not in values:
                raise ExtractError(f"{source}: {words[0]} has no {key}")
        fingers = number(values.get("ng", "1"), f"{source}: ng of {words[0]}")
        multiple = number(values.get("m", "1"), f"{source}: m of {words[0]}")
        if fingers < 1 or multiple < 1 or fingers != int(fingers) or multiple != int(multiple):
            raise ExtractError(f"{source}: {words[0]} has ng={values.get('ng')} m={values.get('m')}")
        width = number(values["w"], f"{source}: w of {words[0]}") * 1e6
        found.append(Device(words[0], model.lower(), tuple(words[1:5]), width / fingers,
                            number(values["l"], f"{source}: l of {words[0]}") * 1e6,
                            int(fingers) * int(multiple), tuple(words[6:])))
    if not found:
        raise ExtractError(f"{source}: no sg13_lv MOS device")
    return found


def finger_table(devices):
    """(model, length, finger width) to finger count, sizes rounded to the nm."""
    table = defaultdict(int)
    for device in devices:
        table[(device.model, round(device.length, 3), round(device.finger_width, 3))] += device.fingers
    return dict(table)


def compare(drawn, schematic, source):
    extracted, wanted = finger_table(drawn), finger_table(schematic)
    if extracted != wanted:
        def show(table):
            return ", ".join(f"{count} x {model} {width} um / {length} um"
                             for (model, length, width), count in sorted(table.items()))
        raise ExtractError(f"{source}: the layout has {show(extracted)}, the schematic {show(wanted)}")


def capacitors(text, source):
    """(node, node, farads) of every capacitor of a Magic netlist."""
    found = []
    for line in lines(text):
        words = line.split()
        if words[0][0] in "cC":
            if len(words) != 4:
                raise ExtractError(f"{source}: cannot read {line!r}")
            found.append((words[1], words[2], number(words[3], f"{source}: {words[0]}")))
    return found


@dataclass(frozen=True)
class Junction:
    """n-well to substrate capacitance per um2 and per um at WELL_BIAS of reverse bias, in F."""

    area: float
    edge: float


def well_junction(folder=None, bias=WELL_BIAS):
    """The kit's deep n-well to substrate junction (ddnwpsub) at bias volts, the nearest it has.

    The kit ships no n-well to substrate diode, so we borrow the outer junction of its isolation
    box at no spacing to a neighbouring well (xd = 0). Its deep sidewall makes the edge term too
    large for a plain n-well, which errs towards more capacitance on the tank.
    """
    try:
        folder = Path(folder) if folder else kit().path("models")
    except KitError as error:
        raise ExtractError(str(error)) from None
    source = folder / DIODES
    try:
        table = models.card(source, JUNCTION)
        table["xds"] = "0"
        values = {name: models.evaluate(name, table, source) for name in ("cj", "mj", "vj", "cjsw", "mjsw", "php")}
    except models.ModelError as error:
        raise ExtractError(str(error)) from None
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ExtractError(f"{source}: {name} of {JUNCTION} is {value:g}, not above zero")
    return Junction(values["cj"] * (1 + bias / values["vj"]) ** -values["mj"],
                    values["cjsw"] * (1 + bias / values["php"]) ** -values["mjsw"])


def wells(gds, cell):
    """(area in um2, perimeter in um) of the merged NWell of a cell's layout."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"{gds}: cannot read ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise ExtractError(f"{gds}: no cell {cell}")
    number_, datatype = kit().layer("NWell.drawing")
    index = layout.find_layer(number_, datatype)
    if index is None:
        return 0.0, 0.0
    region = db.Region(top.begin_shapes_rec(index)).merged()
    return region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu


# the areas and perimeters that merge() spreads over the merged instance's m; every other word must agree
SHARED = ("ad", "as", "pd", "ps")


def merge(devices, source="netlist"):
    """One instance for each set of parallel devices with the same model, nets, w, l, ng and every
    other parameter: m is their count and ad, as, pd and ps the mean of theirs, so that the kit's
    model, which multiplies the instance by m, holds the same totals.

    Magic writes each finger as an instance of its own, and 58 instances a side made the pulse
    transient 13 to 15 times slower (the bench cost unit). The fingers are not merged into one
    instance of summed w and ng = fingers: on the kit's model that is another device, 189 fF and
    Q 7 at 8 GHz against 252 fF and Q 51 for 40 fingers of 2 um at tt (the sizing report, section
    Solver on the whole schematic), while m reproduces the separate fingers."""
    groups = {}
    for device in devices:
        values = parameters(device.words, source, device.name)
        if "m" in values and number(values["m"], f"{source}: m of {device.name}") != 1:
            raise ExtractError(f"{source}: {device.name} has m={values['m']}; a merged netlist cannot be merged again")
        others = tuple(sorted((key, value) for key, value in values.items()
                              if key not in SHARED + ("m", "w", "l", "ng", "pre_layout", "rfmode")))
        fingers = device.fingers
        key = (device.model, device.nodes, round(device.length, 4), round(device.finger_width * fingers, 4),
               fingers, others)
        groups.setdefault(key, []).append((device, values))
    merged = []
    for (model, nodes, length, width, fingers, others), members in groups.items():
        count = len(members)
        means = {name: sum(number(values.get(name, "0"), f"{source}: {name} of {device.name}")
                           for device, values in members) / count for name in SHARED}
        words = [f"w={width:.6g}u", f"l={length:.6g}u", f"ng={fingers}", f"m={count}",
                 *(f"{name}={value:.6g}" for name, value in means.items()),
                 *(f"{key}={value}" for key, value in others)]
        merged.append(Device(members[0][0].name, model, nodes, width / fingers, length, fingers * count,
                             tuple(words)))
    return merged


def write(cell, ports, devices, capacitances, well, junction, generator="python3 -m howspark.rfextract"):
    """The netlist text: Magic's devices with their parallel fingers merged and the RF flags on,
    its capacitors and the well junction."""
    nets = set(ports)
    out = [f"* {cell}, written by {generator} from Magic's extraction, with the kit's RF model on",
           f".subckt {cell} {' '.join(ports)}"]
    bodies = set()
    for device in merge(devices, cell):
        for node in device.nodes:
            if node not in nets and node.lower() not in SUBSTRATE:
                nets.add(node)
        out.append(" ".join([device.name, *device.nodes, device.model, *device.words, *RF_FLAGS]))
        if device.model == "sg13_lv_pmos":
            bodies.add(device.nodes[3])
    for index, (first, second, value) in enumerate(capacitances):
        first, second = ("0" if node.lower() in SUBSTRATE else node for node in (first, second))
        if first != second:
            out.append(f"Cw{index} {first} {second} {value:.6g}")
    area, perimeter = well
    if area > 0:
        if len(bodies) != 1:
            raise ExtractError(f"{cell}: its n-well holds pmos bodies on {sorted(bodies) or 'no net'}, "
                               "where one net is needed for the well junction")
        value = junction.area * area + junction.edge * perimeter
        out.append(f"Cwell {bodies.pop()} 0 {value:.6g}")
    out.append(".ends")
    return "\n".join(out) + "\n"


def extract(cell, gds, schematic, out, folder):
    gds, schematic, out, folder = Path(gds).resolve(), Path(schematic), Path(out), Path(folder).resolve()
    try:
        rcfile = kit().path("magicrc")
    except KitError as error:
        raise ExtractError(str(error)) from None
    for path in (gds, schematic, MAGIC_SCRIPT):
        if not path.is_file():
            raise ExtractError(f"{path}: no such file")
    text = read(schematic)
    ports = schematic_ports(text, cell, str(schematic))
    wanted = mos_devices(text, str(schematic))

    # stale output of an earlier run must not stand in for this one
    magic_out = folder / f"{cell}.magic.spice"
    for stale in (out, magic_out):
        stale.unlink(missing_ok=True)
    netlist = read(extract_magic(cell, gds, magic_out, folder, rcfile))
    if ".subckt" not in netlist.lower() or ".ends" not in netlist.lower():
        raise ExtractError(f"{magic_out}: no .subckt ... .ends, so Magic did not finish")
    drawn = mos_devices(netlist, str(magic_out))
    compare(drawn, wanted, cell)

    text = write(cell, ports, drawn, capacitors(netlist, str(magic_out)), wells(gds, cell), well_junction())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None):
    return command_line("rfextract", "Write our RF netlist of a gate capacitor or varactor cell.", extract, argv)


if __name__ == "__main__":
    sys.exit(main())
