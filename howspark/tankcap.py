"""The tank capacitance of equation (3) from the instances of the netlist that a bench simulated.

Every instance on the tank nets (the inductor3's LA and LB) is copied into a small deck at its
operating point, the pair sharing the spike's peak current and each varactor's other terminals at
vtune. Varactors and output capacitors are measured by their admittance at 8 GHz, the pair by its
junction capacitances, the spiral by its model's shunt branch and explicit capacitors by their
value. Every other net is taken as AC ground or the 50 ohm load, so the two sides add in series,
and a capacitance across the tank counts whole.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from howspark import netlist, sim, spiral
from howspark.extract import ExtractError, number

CELL = "uwb_pulser"
INDUCTOR = "inductor3"
NPN = "npn13g2"
MOS = ("sg13_lv_pmos", "sg13_lv_nmos", "sg13_hv_pmos", "sg13_hv_nmos")
MIM = "cap_cmim"
RESISTORS = ("rppd", "rsil", "rhigh")
# the nets that the pulse benches load with 50 ohm to ground
OUTPUTS = ("outp", "outn")
LOAD = 50.0
FREQUENCY = 8e9


class TankCapError(RuntimeError):
    pass


@dataclass(frozen=True)
class Part:
    """One capacitance of the tank, in F, between two nets of the cell."""

    source: str
    kind: str
    nets: tuple
    farads: float


@dataclass(frozen=True)
class TankCap:
    sides: tuple
    parts: tuple

    def side(self, net):
        return sum(part.farads for part in self.parts if on_side(part, net, self.sides))

    def across(self):
        return sum(part.farads for part in self.parts if set(part.nets) == set(self.sides))

    def of_kind(self, kind):
        return sum(part.farads for part in self.parts if part.kind == kind)

    @property
    def total(self):
        """C1 C2 / (C1 + C2) + Cpara: the two sides in series and what lies across the tank."""
        first, second = (self.side(net) for net in self.sides)
        if first <= 0 or second <= 0:
            raise TankCapError(f"a tank side holds no capacitance ({first * 1e15:g} and {second * 1e15:g} fF)")
        return first * second / (first + second) + self.across()


def on_side(part, net, sides):
    return net in part.nets and not set(part.nets) >= set(sides)


@dataclass(frozen=True)
class OnTank:
    """The instances of the cell that touch the tank, sorted by what measures them."""

    sides: tuple
    inductor: netlist.Instance
    varactors: list
    pair: list
    outputs: list
    capacitors: list
    resistors: list


def classify(text, source="netlist", cell=CELL):
    try:
        found = netlist.subckt(text, cell, source)
    except netlist.NetlistError as error:
        raise TankCapError(str(error)) from None
    inductors = found.of_model(INDUCTOR)
    if len(inductors) != 1:
        raise TankCapError(f"{source}: {len(inductors)} {INDUCTOR} instances in .subckt {cell}, where the tank has one")
    inductor = inductors[0]
    if len(inductor.nets) != 4:
        raise TankCapError(f"{source}: {inductor.name} has {len(inductor.nets)} nets, not LA LC LB and substrate")
    sides = (inductor.nets[0], inductor.nets[2])
    if sides[0] == sides[1]:
        raise TankCapError(f"{source}: {inductor.name} has LA and LB on one net, {sides[0]}")

    varactors, pair, outputs, capacitors, resistors, unknown = [], [], [], [], [], []
    for instance in found.instances:
        if instance is inductor or not set(instance.nets) & set(sides):
            continue
        model = instance.model.lower()
        if model in MOS:
            varactors.append(instance)
        elif model == NPN:
            pair.append(instance)
        elif model == MIM:
            outputs.append(instance)
        elif model == "c":
            capacitors.append(instance)
        elif model in RESISTORS or model == "r":
            resistors.append(instance)
        else:
            unknown.append(instance)
    if unknown:
        raise TankCapError(f"{source}: {', '.join(f'{item.name} ({item.model})' for item in unknown)} on the tank, "
                           f"whose capacitance the tank figure cannot take")
    if not varactors:
        raise TankCapError(f"{source}: no MOS varactor on {sides[0]} or {sides[1]}")
    return OnTank(sides, inductor, varactors, pair, outputs, capacitors, resistors)


def varactor_terminals(text, source="netlist", cell=CELL):
    """(device, gate net, well net) of every MOS varactor on the tank, the well net holding its
    drain, source and bulk."""
    found = []
    for instance in classify(text, source, cell).varactors:
        if len(instance.nets) != 4:
            raise TankCapError(f"{source}: {instance.name} has {len(instance.nets)} nets, not D G S B")
        drain, gate, other, bulk = instance.nets
        if len({drain, other, bulk}) != 1 or gate == drain:
            raise TankCapError(f"{source}: {instance.name} on the tank has D G S B on {' '.join(instance.nets)}, "
                               f"not a gate on one net and the rest on another, as a varactor has")
        found.append((instance.device, gate, drain))
    return found


def copy(instance, nets, name=None):
    """The instance's line with its nets replaced, model and parameters kept."""
    params = " ".join(f"{key}={value}" for key, value in instance.params.items())
    return f"{name or instance.name} {' '.join(nets)} {instance.model} {params}".rstrip()


def deck(tank, vtune, tail_current, frequency=FREQUENCY, source="netlist"):
    """An operating point and one AC point of every instance on the tank, each printing its capacitance in fF."""
    sides = set(tank.sides)
    lines = ["* tank capacitance of the simulated netlist's instances on " + " and ".join(tank.sides),
             "vcc cc 0 {vdd}", f"vg g 0 {vtune:.6g}", f"itail tail 0 {tail_current:.6g}"]
    control = ["op"]

    # pair, at the spike's peak with the tail at AC ground
    tails = {instance.nets[2] for instance in tank.pair}
    if len(tails) > 1:
        raise TankCapError(f"{source}: the npn13G2 on the tank have emitters on {', '.join(sorted(tails))}, not one tail")
    for index, instance in enumerate(tank.pair):
        if len(instance.nets) != 4:
            raise TankCapError(f"{source}: {instance.name} has {len(instance.nets)} nets, not C B E and substrate")
        collector, base, emitter, _ = instance.nets
        others = [net for net in (collector, base) if net not in sides]
        if others:
            raise TankCapError(f"{source}: {instance.name} has its collector or base on {others[0]}, off the tank, "
                               f"where the tank figure cannot bias it")
        name = f"xq{index}"
        lines.append(copy(instance, ("cc", "cc", "tail", "0"), name))
        for part, terminals in (("cbe", ("cbe", "cbex")), ("cbc", ("cbc", "cbcx"))):
            total = " + ".join(f"@q.{name}.qnpn13g2[{terminal}]" for terminal in terminals)
            control += [f"let {part}_{index} = ({total}) * 1e15", f'echo "{part}_{index} = $&{part}_{index}"']

    # varactors and output capacitors, each on a node of its own driven from vdd
    for index, instance in enumerate(tank.varactors):
        on = [net for net in instance.nets if net in sides]
        if len(set(on)) != 1:
            raise TankCapError(f"{source}: {instance.name} sits on both sides of the tank")
        off = {net for net in instance.nets if net not in sides}
        if len(off) != 1:
            raise TankCapError(f"{source}: {instance.name} has {len(off)} terminal nets off the tank, where a "
                               f"varactor has one, its vtune")
        nets = [f"w{index}" if net in sides else "g" for net in instance.nets]
        lines += [f"vw{index} w{index} 0 dc {{vdd}} ac 1", copy(instance, nets)]
    for index, instance in enumerate(tank.outputs):
        if len(instance.nets) != 2 or len(set(instance.nets) & sides) != 1:
            raise TankCapError(f"{source}: {instance.name} is not a capacitor from one tank side")
        far = next(net for net in instance.nets if net not in sides)
        load = f"o{index}" if far.lower() in OUTPUTS else "0"
        nets = [f"m{index}" if net in sides else load for net in instance.nets]
        lines += [f"vm{index} m{index} 0 dc {{vdd}} ac 1", copy(instance, nets)]
        if load != "0":
            lines.append(f"ro{index} {load} 0 {LOAD:g}")

    control.append(f"ac lin 1 {frequency:g} {frequency:g}")
    for prefix, source_prefix, count in (("cvar", "vw", len(tank.varactors)), ("cmim", "vm", len(tank.outputs))):
        for index in range(count):
            control += [f"let {prefix}_{index} = imag(-i({source_prefix}{index})) / (2 * pi * {frequency:g}) * 1e15",
                        f'echo "{prefix}_{index} = $&{prefix}_{index}"']
    return "\n".join(lines + ["", ".control", *control, ".endc", ".end"]) + "\n"


def spiral_parts(inductor, source):
    """The inductor3 model's shunt capacitance at LA and LB, unless the instance turns it off."""
    try:
        shunt = number(inductor.params.get("shunt", "1"), f"{source}: shunt of {inductor.name}")
        sizes = [number(inductor.params[key], f"{source}: {key} of {inductor.name}") for key in spiral.SIZES]
    except KeyError as error:
        raise TankCapError(f"{source}: {inductor.name} has no {error.args[0]}") from None
    except ExtractError as error:
        raise TankCapError(str(error)) from None
    if not shunt:
        return []
    try:
        side_a, _, side_b = spiral.shunt_capacitance(*sizes)
    except ValueError as error:
        raise TankCapError(f"{source}: {inductor.name}: {error}") from None
    return [Part(inductor.name, "spiral", (inductor.nets[0], inductor.nets[3]), side_a),
            Part(inductor.name, "spiral", (inductor.nets[2], inductor.nets[3]), side_b)]


def parts(tank, printed, source="netlist"):
    """Every capacitance on the tank, from the deck's figures and the netlist's own values."""
    def figure(name):
        if name not in printed:
            raise TankCapError(f"the tank deck printed no {name}")
        value = printed[name] * 1e-15
        if not (math.isfinite(value) and value > 0):
            raise TankCapError(f"the tank deck printed {name} = {printed[name]:g} fF")
        return value

    found = []
    for index, instance in enumerate(tank.pair):
        collector, base, emitter, _ = instance.nets
        found += [Part(instance.name, "pair", (base, emitter), figure(f"cbe_{index}")),
                  Part(instance.name, "pair", (base, collector), figure(f"cbc_{index}"))]
    for index, instance in enumerate(tank.varactors):
        side = next(net for net in instance.nets if net in tank.sides)
        other = next(net for net in instance.nets if net not in tank.sides)
        found.append(Part(instance.name, "varactor", (side, other), figure(f"cvar_{index}")))
    for index, instance in enumerate(tank.outputs):
        side = next(net for net in instance.nets if net in tank.sides)
        far = next(net for net in instance.nets if net not in tank.sides)
        found.append(Part(instance.name, "output", (side, far), figure(f"cmim_{index}")))
    for instance in tank.capacitors:
        value = instance.params.get("value")
        if value is None:
            raise TankCapError(f"{source}: {instance.name} has no value")
        try:
            farads = number(value, f"{source}: value of {instance.name}")
        except ExtractError as error:
            raise TankCapError(str(error)) from None
        if not (math.isfinite(farads) and farads > 0):
            raise TankCapError(f"{source}: {instance.name} of {value} F is no capacitance")
        found.append(Part(instance.name, "wiring", instance.nets, farads))
    found += spiral_parts(tank.inductor, source)
    # a capacitance between two nets of one side, or off the tank, does not load it
    return tuple(part for part in found if len(set(part.nets)) == 2)


def measure(netlist_path, folder, corner="tt", head=None, vtune=0.0, tail_current=12e-3, frequency=FREQUENCY):
    """TankCap of the cell in netlist_path at one corner (or signoff's header head) and vtune."""
    netlist_path = Path(netlist_path)
    try:
        text = sim.read(netlist_path)
    except sim.SimError as error:
        raise TankCapError(str(error)) from None
    tank = classify(text, str(netlist_path))
    folder = Path(folder)
    try:
        sim.prepare(folder)
        path = folder / "tank_cap.sp"
        path.write_text(deck(tank, vtune, tail_current, frequency, str(netlist_path)))
    except sim.SimError as error:
        raise TankCapError(str(error)) from None
    except OSError as error:
        raise TankCapError(f"{folder}: cannot write the tank deck ({error.strerror})") from None
    try:
        printed = sim.run(path, [netlist_path], folder / "run", corner, head=head)
    except sim.SimError as error:
        raise TankCapError(str(error)) from None
    return TankCap(tank.sides, parts(tank, printed, str(netlist_path)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.tankcap",
                                     description="Print the tank capacitance of equation (3) from a netlist's instances.")
    parser.add_argument("netlist", type=Path, help="a netlist holding .subckt uwb_pulser")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vtune", type=float, default=0.0, help="volts on the varactors' gates")
    parser.add_argument("--tail", type=float, default=12e-3, help="the pair's tail current in A")
    parser.add_argument("--folder", type=Path, default=Path("build") / "sim" / "tankcap")
    args = parser.parse_args(argv)

    def figures():
        found = measure(args.netlist, args.folder, args.corner, vtune=args.vtune, tail_current=args.tail)
        return {"tank_cap_ff": found.total * 1e15, **{f"side_{net}_ff": found.side(net) * 1e15 for net in found.sides},
                "across_ff": found.across() * 1e15}

    return sim.print_figures("tankcap", figures, (TankCapError, sim.SimError))


if __name__ == "__main__":
    sys.exit(main())
