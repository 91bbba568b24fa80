"""tune_dac's layout: the rppd string of howspark.sizing.dac folded into columns, with its
switch tree and code inverters in tap rings below it."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from howspark import layout as gen
from howspark.cells import write_gds
from howspark.kit import KitError, kit
from howspark.layout.base import contacts, label, layer, rect, snap, to_dbu
from howspark.layout.mos import record_role
from howspark.layout.resistors import BOTTOM
from howspark.layout.rings import RING_WIDTH, guard_ring
from howspark.sizing import dac

ROOT = Path(__file__).resolve().parents[2]

CELL = dac.CELL
GAP = 0.25
# Neighbouring ptap rings stand this far apart and the gap is filled, so that they merge.
FILL = 0.2
# NW.f keeps a ptap 0.24 um from the n-well, which overhangs its ntap ring by NW_e + 0.01.
WELL_SPACE = 0.5
# (nets of the top tracks, nets of the bottom tracks) of each kind of row, by prefix and bit
TRACK_NETS = {"nmos": ("cb", "code"), "pmos": ("code", "cb")}


@dataclass(frozen=True)
class Sizes:
    contact: float
    enclosure: float
    poly_enclosure: float
    contact_to_gate: float
    endcap: float
    m1_space: float
    wide_space: float
    active_space: float
    via: float
    via_side: float
    via_end: float
    wire: float
    wire_space: float
    implant: float
    gate_implant: float
    resistor_pad: float

    @classmethod
    def from_kit(cls):
        k = kit()
        return cls(k.rule("Cnt_a"), k.rule("Cnt_c"), k.rule("Cnt_d"), k.rule("Cnt_f"), k.rule("Gat_c"),
                   k.rule("M1_b"), k.rule("M1_e"), k.rule("Act_b"), k.rule("V1_a"), k.rule("V1_c"),
                   k.rule("V1_c1"), k.rule("Mn_a"), k.rule("Mn_b"), k.rule("pSD_c"), k.rule("pSD_i"),
                   k.rule("Cnt_a") + 2 * k.rule("rppd_met_over_cont"))

    @property
    def strip(self):
        return snap(self.via + 2 * self.via_side)

    @property
    def land(self):
        """Half the length of metal that holds a Via1 with its end enclosure."""
        return snap(self.via / 2 + self.via_end)

    @property
    def track(self):
        return snap(max(self.contact, self.via + 2 * self.via_side))

    @property
    def track_pitch(self):
        return snap(self.track + self.m1_space)

    @property
    def pad(self):
        return snap(self.contact + 2 * self.poly_enclosure)

    def ring(self, kind):
        """An ntap ring one contact wide. A ptap ring keeps the generator's width: its implant starts
        inside its inner edge, and a narrower ring would leave its contacts short of Cnt.g2."""
        return RING_WIDTH if kind == "nmos" else snap(self.contact + 2 * self.enclosure)

    @property
    def edge(self):
        return snap(self.contact / 2 + self.enclosure)

    @property
    def bus_gap(self):
        """From the top of a row's Activ to its first track, which holds the poly pads clear of Activ."""
        return snap(max(self.m1_space, self.endcap + (self.pad - self.track) / 2))

    @property
    def overhang(self):
        return snap(max(self.pad, self.track) / 2)

    @property
    def clearance(self):
        """From a Metal2 wire to the next one, or to an island's edge strip, that belongs to another device."""
        return snap(max(self.wire + self.wire_space, 2 * self.edge + self.active_space))


class Row:
    """Switch islands of one kind whose gates land on Metal1 tracks above and below them, in a tap ring."""

    def __init__(self, top, name, kind, y, tracks, finger, sizes):
        self.cell = top.layout().create_cell(name)
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans()))
        self.kind, self.y, self.tracks, self.finger, self.sizes = kind, y, tracks, finger, sizes
        self.active = []
        self.ring = None

    @staticmethod
    def above(kind, tracks, finger, sizes):
        """From the bottom of the row's Activ to the outer top of its ring."""
        return snap(finger + sizes.bus_gap + sizes.track / 2 + (tracks - 1) * sizes.track_pitch
                    + sizes.overhang + GAP + sizes.ring(kind))

    @staticmethod
    def below(kind, tracks, sizes):
        return snap(sizes.bus_gap + sizes.track / 2 + (tracks - 1) * sizes.track_pitch
                    + sizes.overhang + GAP + sizes.ring(kind))

    @property
    def middle(self):
        return snap(self.y + self.finger / 2)

    def track_y(self, side, track):
        if not 1 <= track <= self.tracks:
            raise ValueError(f"row {self.cell.name} has tracks 1 to {self.tracks}, not {track}")
        s = self.sizes
        step = s.track / 2 + (track - 1) * s.track_pitch
        if side == "top":
            return snap(self.y + self.finger + s.bus_gap + step)
        return snap(self.y - s.bus_gap - step)

    def side_of(self, net):
        """Which tracks carry a gate net, and the track's number."""
        prefix = net.rstrip("0123456789")
        bit = int(net[len(prefix):])
        track = 1 if self.tracks == 1 else bit
        for side, name in zip(("top", "bottom"), TRACK_NETS[self.kind]):
            if name == prefix:
                return side, track
        raise ValueError(f"gate net {net} has no track in row {self.cell.name}")

    def island(self, strips, width, gates, length):
        """Activ under diffusion strips at x = strips, and gates = [(x centre, side, track)] between them."""
        s = self.sizes
        x1, x2 = strips[0] - s.edge, strips[-1] + s.edge
        y1, y2 = self.y, snap(self.y + width)
        rect(self.cell, "Activ", x1, y1, x2, y2)
        self.active.append((x1, y1, x2, y2))
        for x in strips:
            rect(self.cell, "Metal1", x - s.strip / 2, y1, x + s.strip / 2, y2)
            contacts(self.cell, x - s.edge, y1, x + s.edge, y2)
        half = length / 2
        for x, side, track in gates:
            centre = self.track_y(side, track)
            if side == "top":
                rect(self.cell, "GatPoly", x - half, y1 - s.endcap, x + half, centre)
            else:
                rect(self.cell, "GatPoly", x - half, centre, x + half, y2 + s.endcap)
            pad = (x - s.pad / 2, centre - s.pad / 2, x + s.pad / 2, centre + s.pad / 2)
            rect(self.cell, "GatPoly", *pad)
            contacts(self.cell, *pad, enclosure=s.poly_enclosure)

    def close(self):
        """Tracks from the first island to the last, the implant, and the ring."""
        s = self.sizes
        if not self.active:
            raise ValueError(f"row {self.cell.name} holds no device")
        left, right = min(box[0] for box in self.active), max(box[2] for box in self.active)
        for side in ("top", "bottom"):
            for track in range(1, self.tracks + 1):
                y = self.track_y(side, track)
                rect(self.cell, "Metal1", left, y - s.track / 2, right, y + s.track / 2)
        if self.kind == "pmos":
            rect(self.cell, "pSD", left - s.implant, self.y - s.gate_implant,
                 right + s.implant, self.y + self.finger + s.gate_implant)
        inner = (left - GAP, self.track_y("bottom", self.tracks) - s.overhang - GAP,
                 right + GAP, self.track_y("top", self.tracks) + s.overhang + GAP)
        self.ring = guard_ring(self.cell, inner, tap="ptap" if self.kind == "nmos" else "ntap",
                               width=s.ring(self.kind), pin=False)
        record_role(self.cell, "single")

    def side_centre(self, side):
        """y of the middle of the ring's top or bottom side."""
        width = self.sizes.ring(self.kind)
        return snap(self.ring[3] - width / 2) if side == "top" else snap(self.ring[1] + width / 2)


class Router:
    """Metal2 wires running in y and Metal1 tracks running in x, joined by Via1 at their ends."""

    def __init__(self, cell, sizes):
        self.cell, self.sizes = cell, sizes

    def via(self, x, y):
        half = self.sizes.via / 2
        rect(self.cell, "Via1", x - half, y - half, x + half, y + half)

    def wire(self, x, y1, y2):
        s = self.sizes
        rect(self.cell, "Metal2", x - s.wire / 2, min(y1, y2) - s.land, x + s.wire / 2, max(y1, y2) + s.land)

    def jumper(self, y, x1, x2):
        s = self.sizes
        rect(self.cell, "Metal2", min(x1, x2) - s.land, y - s.wire / 2, max(x1, x2) + s.land, y + s.wire / 2)

    def run(self, y, x1, x2):
        s = self.sizes
        rect(self.cell, "Metal1", min(x1, x2) - s.land, y - s.track / 2, max(x1, x2) + s.land, y + s.track / 2)
        self.via(x1, y)
        self.via(x2, y)


def tap_pins(column):
    """{T0: (x, y), ...}: the centre of every junction pin of an rppd_string cell."""
    layout = column.layout()
    found = {}
    for shape in column.shapes(layer(layout, "Metal1.text")).each():
        point = shape.text.trans.disp
        found[shape.text.string] = (point.x * layout.dbu, point.y * layout.dbu)
    return found


def gate_nets(schematic):
    return {device.name: device.pins["G"] for device in schematic.devices if "G" in device.pins}


def slots(taken, count, half, clearance):
    """Sources of count inverters, left to right, in the gaps between the x of the wires in taken."""
    found = []
    taken = sorted(taken)
    for left, right in zip(taken, taken[1:]):
        x = snap(left + clearance)
        while len(found) < count and x + half + clearance <= right + 1e-9:
            found.append(x)
            x = snap(x + half + clearance)
    if len(found) < count:
        raise ValueError(f"the rows have room for {len(found)} of {count} inverters")
    return found


def build(layout):
    """Draw tune_dac in layout and return its top cell."""
    s = Sizes.from_kit()
    schematic = dac.schematic()
    gates = gate_nets(schematic)
    top = layout.create_cell(CELL)
    route = Router(top, s)

    # string columns
    width, length = dac.SEGMENT
    segments = dac.CODES // dac.COLUMNS
    dummies = [device for device in schematic.devices if device.name.startswith("RD")]
    if len(dummies) != 2 * dac.COLUMNS:
        raise ValueError(f"the schematic holds {len(dummies)} dummy segments, not one at each end of "
                         f"{dac.COLUMNS} columns")
    column = layout.create_cell(f"{CELL}_column")
    string = gen.rppd_string(column, segments, width, length, dummies=1)
    ring, bars, active = string["ring"], string["bars"], string["active"]
    pins = tap_pins(column)
    pad_y = {BOTTOM: pins["T0"][1], 1 - BOTTOM: pins["T1"][1]}
    step = snap(ring[2] - ring[0] + FILL)
    origins = [round(index * step, 6) for index in range(dac.COLUMNS)]
    for x in origins:
        top.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Point(to_dbu(layout, x), 0))))
    half = snap((bars[1][0] - bars[0][0]) / 2)
    longest = max(dac.SWITCH[1], dac.INVERTER_NMOS[1], dac.INVERTER_PMOS[1])
    if (half - longest) / 2 - s.contact / 2 < s.contact_to_gate - 1e-9:
        raise ValueError(f"a gate of {longest} um between strips {half} um apart comes closer than "
                         f"{s.contact_to_gate} um to their contacts")

    # tap and tree-node positions
    taps, ends = [], []
    for origin in origins:
        for name, _, end in string["taps"][:-1]:
            taps.append((snap(origin + bars[active[int(name[1:])]][0] + s.land), pad_y[end]))
        ends.append((snap(origin + bars[active[-1]][1] - s.land, up=False), pad_y[string["taps"][-1][2]]))
    nodes = [[x for x, _ in taps]]
    for level in range(1, dac.BITS + 1):
        below = nodes[-1]
        nodes.append([snap((below[2 * j] + below[2 * j + 1]) / 2) for j in range(len(below) // 2)])
    for j, centre in enumerate(nodes[1]):
        if abs(centre - half - taps[2 * j][0]) > 1e-6:
            raise ValueError(f"taps {2 * j} and {2 * j + 1} are not one bar pitch apart")
    x_vdd, y_vdd = ends[-1]

    # rows from the string down
    finger = dac.SWITCH[0]
    wide = dac.BITS - 1
    rows = {}
    y = ring[1] - FILL
    rows["n1"] = Row(top, f"{CELL}_n1", "nmos", snap(y - Row.above("nmos", 1, finger, s)), 1, finger, s)
    y = rows["n1"].y - Row.below("nmos", 1, s) - WELL_SPACE
    rows["p1"] = Row(top, f"{CELL}_p1", "pmos", snap(y - Row.above("pmos", 1, finger, s)), 1, finger, s)
    p1_bottom = rows["p1"].y - Row.below("pmos", 1, s)
    channel = snap(p1_bottom - s.wide_space - s.track / 2)
    y = min(channel - s.track / 2 - s.wide_space, p1_bottom - WELL_SPACE)
    rows["n2"] = Row(top, f"{CELL}_n2", "nmos", snap(y - Row.above("nmos", wide, finger, s)), wide, finger, s)
    y = rows["n2"].y - Row.below("nmos", wide, s)
    tracks = [snap(y - s.wide_space - s.track / 2 - index * s.track_pitch) for index in range(dac.BITS - 2)]
    y = min(tracks[-1] - s.track / 2 - s.wide_space, y - WELL_SPACE)
    rows["p2"] = Row(top, f"{CELL}_p2", "pmos", snap(y - Row.above("pmos", wide, finger, s)), wide, finger, s)
    n1, p1, n2, p2 = rows["n1"], rows["p1"], rows["n2"], rows["p2"]

    def row_of(level, kind):
        return rows[("n" if kind == "nmos" else "p") + ("1" if level == 1 else "2")]

    # switch islands
    sides = {}
    for level, index, sort, *_ in dac.switches():
        for kind in (("nmos", "pmos") if sort == "tg" else (sort,)):
            sides.setdefault((level, index // 2, kind), set()).add(index % 2)
    for (level, j, kind), present in sorted(sides.items()):
        row = row_of(level, kind)
        centre = nodes[level][j]
        strips, placed = [centre], []
        letter = "N" if kind == "nmos" else "P"
        for side, x, gate_x, wanted in ((0, centre - half, centre - half / 2, "top"),
                                        (1, centre + half, centre + half / 2, "bottom")):
            if side not in present:
                continue
            net = gates[f"M{letter}{level}_{2 * j + side}"]
            where, track = row.side_of(net)
            if where != wanted:
                raise ValueError(f"M{letter}{level}_{2 * j + side}'s gate {net} lies on the {where} tracks, "
                                 f"but its island contacts it on the {wanted}")
            strips.append(x)
            placed.append((gate_x, where, track))
        row.island(sorted(strips), finger, placed, dac.SWITCH[1])

    # Code inverters go in the gaps between the islands, clear of every switch's wires, present or not,
    # so that the rows need no room of their own for them. Wires of the other row pair count too,
    # because some end just beyond the rings, where the inverters' source stubs land.
    wires = set(nodes[0]) | {x_vdd}
    for level in range(1, dac.BITS + 1):
        for centre in nodes[level]:
            wires |= {centre - half, centre, centre + half}
    inverters = list(zip([0], slots(wires, 1, half, s.clearance)))
    inverters += list(zip(range(1, dac.BITS), slots(wires, dac.BITS - 1, half, s.clearance)))
    for bit, x_source in inverters:
        level = 1 if bit == 0 else 2
        for kind, size, name in (("nmos", dac.INVERTER_NMOS, f"MNI{bit}"), ("pmos", dac.INVERTER_PMOS, f"MPI{bit}")):
            row = row_of(level, kind)
            where, track = row.side_of(gates[name])
            row.island([x_source, x_source + half], size[0], [(x_source + half / 2, where, track)], size[1])
    for row in rows.values():
        row.close()

    # switch wiring: each level's inputs and output on Metal2, the joins to the next level on Metal1
    def switch_vias(level, j, x_source, side):
        for kind in ("nmos", "pmos"):
            present = sides.get((level, j, kind), set())
            row = row_of(level, kind)
            if side is None and present or side in present:
                route.via(x_source, row.middle)

    for index, (x, y) in enumerate(taps):
        route.wire(x, pad_y[1 - BOTTOM], p1.middle)
        route.via(x, y)
        switch_vias(1, index // 2, x, index % 2)
    for level in range(1, dac.BITS + 1):
        for j, centre in enumerate(nodes[level]):
            switch_vias(level, j, centre, None)
            if level == 1:
                route.wire(centre, n1.middle, channel)
                route.via(centre, channel)
                continue
            route.wire(centre, n2.middle, p2.middle)
            if level < dac.BITS:
                route.via(centre, tracks[level - 2])
            else:
                label(top, "Metal2", "out", centre - s.wire / 2, p2.ring[3], centre + s.wire / 2, n2.ring[1])
            feed = channel if level == 2 else tracks[level - 3]
            for side, child in enumerate(nodes[level - 1][2 * j:2 * j + 2]):
                x_source = centre + (half if side else -half)
                switch_vias(level, j, x_source, side)
                route.wire(x_source, channel if level == 2 else n2.middle, p2.middle)
                route.run(feed, child, x_source)

    # Each inverter's source runs to its ring and its gate tracks join between the rows, both on
    # the source's x: the two never overlap, since the gate tracks lie beyond the other side of the Activ.
    for bit, x_source in inverters:
        level = 1 if bit == 0 else 2
        n, p = row_of(level, "nmos"), row_of(level, "pmos")
        track = 1 if bit == 0 else bit
        n_middle = snap(n.y + dac.INVERTER_NMOS[0] / 2)
        p_middle = snap(p.y + dac.INVERTER_PMOS[0] / 2)
        x_drain = x_source + half
        for y1, y2 in ((n_middle, n.side_centre("top")), (p_middle, p.side_centre("bottom"))):
            route.wire(x_source, y1, y2)
            route.via(x_source, y1)
            route.via(x_source, y2)
        cb_n, cb_p = n.track_y(n.side_of(f"cb{bit}")[0], track), p.track_y(p.side_of(f"cb{bit}")[0], track)
        route.wire(x_drain, cb_n, cb_p)
        for y in (cb_n, cb_p, n_middle, p_middle):
            route.via(x_drain, y)
        code_n, code_p = n.track_y(n.side_of(f"code{bit}")[0], track), p.track_y(p.side_of(f"code{bit}")[0], track)
        route.wire(x_source, code_n, code_p)
        route.via(x_source, code_n)
        route.via(x_source, code_p)
        label(top, "Metal2", f"code{bit}", x_source - s.wire / 2, p.ring[3], x_source + s.wire / 2, n.ring[1])

    # vss: the column rings and the first nmos row merge, and a strap down the left joins the second
    for left, right in zip(origins, origins[1:]):
        for name in ("Activ", "pSD", "Metal1"):
            rect(top, name, left + ring[2], ring[1], right + ring[0], ring[3])
    x1, x2 = max(n1.ring[0], origins[0] + ring[0]), min(n1.ring[2], origins[-1] + ring[2])
    for name in ("Activ", "pSD", "Metal1"):
        rect(top, name, x1, n1.ring[3], x2, ring[1])
    pad_half = s.resistor_pad / 2
    rect(top, "Metal1", origins[0] + bars[0][1], pad_y[BOTTOM] - pad_half, origins[0] + bars[1][0],
         pad_y[BOTTOM] + pad_half)
    strap = origins[0] + ring[0]
    if strap + RING_WIDTH + s.wide_space > min(n1.ring[0], p1.ring[0]):
        raise ValueError("the vss strap left of the rows has no room beside them")
    ptap = s.ring("nmos")
    rect(top, "Metal1", strap, n2.ring[3] - ptap, strap + RING_WIDTH, ring[1] + RING_WIDTH)
    rect(top, "Metal1", strap, n2.ring[3] - ptap, max(strap + RING_WIDTH, n2.ring[0] + ptap), n2.ring[3])
    centre = snap((ring[1] + ring[3]) / 2)
    label(top, "Metal1", "vss", strap, centre - 0.5, strap + RING_WIDTH, centre + 0.5)

    # column ends: each joins the next column's first tap, the last is vdd
    for (x, y), (next_x, _) in zip(ends, taps[segments::segments]):
        route.via(x, y)
        route.jumper(y, x, next_x)
    route.via(x_vdd, y_vdd)
    stops = [y_vdd]
    ntap = s.ring("pmos")
    for row, side in ((p1, "top"), (p1, "bottom"), (p2, "top")):
        y = row.side_centre(side)
        if not row.ring[0] + ntap / 2 <= x_vdd <= row.ring[2] - ntap / 2:
            rect(top, "Metal1", min(row.ring[2] - ntap, x_vdd - s.land), y - ntap / 2,
                 max(row.ring[2], x_vdd + s.land), y + ntap / 2)
        route.via(x_vdd, y)
        stops.append(y)
    route.wire(x_vdd, max(stops), min(stops))
    centre = snap((p1.ring[1] + p1.ring[3]) / 2)
    label(top, "Metal1", "vdd", p1.ring[2] - ntap, centre - 0.5, p1.ring[2], centre + 0.5)
    return top


def write(path):
    layout = gen.new_layout()
    return write_gds(layout, build(layout), path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.blocks.tune_dac",
                                     description="Write tune_dac's layout to a GDS file.")
    parser.add_argument("gds", type=Path, metavar="OUT.gds")
    args = parser.parse_args(argv)
    if args.gds.suffix.lower() != ".gds":
        print(f"tune_dac: {args.gds}: the output must be a .gds file", file=sys.stderr)
        return 1
    if args.gds.is_dir():
        print(f"tune_dac: {args.gds}: is a folder", file=sys.stderr)
        return 1
    try:
        kit()
        args.gds.parent.mkdir(parents=True, exist_ok=True)
        print(write(args.gds))
    except (KitError, ValueError) as error:
        print(f"tune_dac: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"tune_dac: {error.filename}: {error.strerror}" if error.filename else f"tune_dac: {error}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
