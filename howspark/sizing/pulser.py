"""uwb_pulser as one flat schematic: the trigger, the spike circuit, the oscillator and its tank.

T5 and T6 are cross-coupled on the tank, with the spike as their tail current. The tank is the
centre-tapped spiral with the centre tap on vdd, a varactor from each side to the filtered
vtune, and R2 across it, which quenches the ring once the spike has gone. cap_cmim capacitors
couple each side to its 50 ohm load.
"""

from dataclasses import dataclass, replace

from howspark import spiral, tankcap
from howspark.sizing import schmitt, spike
from howspark.sizing.schematics import Device, Schematic, spice

PORTS = ["vdd", "vss", "trig", "long", "vtune", "outp", "outn"]


@dataclass(frozen=True)
class Tank:
    """Sizes of the oscillator and its tank, lengths in um."""

    spiral: tuple = (8.0, 3.0, 161.0, 2)        # w, s, d, turns
    varactor_fingers: int = 58                  # 2 um by 0.2 um fingers on each side
    quench: tuple = (2.0, 1.0)                  # R2, an rppd of width and length
    output_cap: float = 9.0                     # side of each square output cap_cmim
    t5_emitters: int = 4                        # T6, on tb, is the larger, so outp - outn starts positive
    t6_emitters: int = 8
    filter_resistor: tuple = (1.0, 40.0)        # vtune filter rppd
    filter_cap: tuple = (2.0, 1.0, 20)          # vtune filter nmos gate capacitor to vss

    def check(self):
        for name in ("varactor_fingers", "t5_emitters", "t6_emitters"):
            value = getattr(self, name)
            if not isinstance(value, int) or value < 1:
                raise ValueError(f"tank: {name} = {value!r} is not a whole number of at least 1")
        if max(self.t5_emitters, self.t6_emitters) > 10:
            raise ValueError("tank: an npn13G2 has at most 10 emitters")
        width, space, diameter, turns = self.spiral
        spiral.solved(width * 1e-6, space * 1e-6, diameter * 1e-6, turns)


CHOSEN = Tank()


def um(value):
    return f"{value:g}e-6"


def renamed(devices, ports, prefix):
    """The devices of a block with its ports mapped to nets and its inner nets prefixed."""
    result = []
    for device in devices:
        pins = {pin: ports.get(net, f"{prefix}_{net}") for pin, net in device.pins.items()}
        params = dict(device.params)
        if device.model == "rppd":
            params["body"] = ports.get(params["body"], f"{prefix}_{params['body']}")
        result.append(Device(f"{prefix.upper()}{device.name}", device.model, pins, params))
    return result


def tank_devices(tank):
    tank.check()
    width, space, diameter, turns = tank.spiral
    rf = {"w": "2u", "l": "0.2u", "ng": "1", "m": str(tank.varactor_fingers), "rfmode": "1"}
    side = um(tank.output_cap)
    gate_width, gate_length, gate_fingers = tank.filter_cap
    return [
        Device("Q5", "npn13G2", {"C": "ta", "B": "tb", "E": "tail", "S": "vss"}, {"Nx": str(tank.t5_emitters)}),
        Device("Q6", "npn13G2", {"C": "tb", "B": "ta", "E": "tail", "S": "vss"}, {"Nx": str(tank.t6_emitters)}),
        Device("L1", "inductor3", {"LA": "ta", "LC": "vdd", "LB": "tb", "B": "vss"},
               {"w": um(width), "s": um(space), "d": um(diameter), "nr_r": str(turns)}),
        Device("R2", "rppd", {"P": "ta", "M": "tb"},
               {"w": um(tank.quench[0]), "l": um(tank.quench[1]), "body": "vss", "b": "0", "m": "1"}),
        Device("MVA", "sg13_lv_pmos", {"D": "ta", "G": "vtf", "S": "ta", "B": "ta"}, dict(rf)),
        Device("MVB", "sg13_lv_pmos", {"D": "tb", "G": "vtf", "S": "tb", "B": "tb"}, dict(rf)),
        Device("CA", "cap_cmim", {"c0": "ta", "c1": "outp"}, {"w": side, "l": side, "m": "1"}),
        Device("CB", "cap_cmim", {"c0": "tb", "c1": "outn"}, {"w": side, "l": side, "m": "1"}),
        Device("RF", "rppd", {"P": "vtune", "M": "vtf"},
               {"w": um(tank.filter_resistor[0]), "l": um(tank.filter_resistor[1]), "body": "vss", "b": "0",
                "m": "1"}),
        Device("MF", "sg13_lv_nmos", {"D": "vss", "G": "vtf", "S": "vss", "B": "vss"},
               {"w": f"{gate_width * gate_fingers:g}u", "l": f"{gate_length:g}u", "ng": str(gate_fingers), "m": "1"}),
    ]


def devices(tank=CHOSEN, circuit=spike.CHOSEN):
    trigger = schmitt.schematic()
    spiking = spike.schematic(circuit)
    parts = renamed(trigger.devices, {"in": "trig", "out": "step", "vdd": "vdd", "vss": "vss"}, "t")
    parts += renamed(spiking.devices, {"step": "step", "long": "long", "tail": "tail", "vss": "vss"}, "s")
    return parts + tank_devices(tank)


def schematic(tank=CHOSEN, circuit=spike.CHOSEN):
    return Schematic("uwb_pulser", "trigger, spike circuit, cross-coupled pair on the spiral tank, output coupling",
                     PORTS, devices(tank, circuit))


def npn_nets(tank=CHOSEN, circuit=spike.CHOSEN):
    """(device, collector net, emitter net) of every npn13G2, which the benches probe."""
    return [(device.name, device.pins["C"], device.pins["E"])
            for device in devices(tank, circuit) if device.model == "npn13G2"]


def varactor_nets(tank=CHOSEN, circuit=spike.CHOSEN):
    """(device, gate net, well net) of every varactor on the tank, found as the analysis finds them in a netlist."""
    return tankcap.varactor_terminals(spice(schematic(tank, circuit)), "the sizing's uwb_pulser")


def probed_nets(tank=CHOSEN, circuit=spike.CHOSEN):
    """Inner nets that the pulse benches probe: every npn13G2 collector and emitter and every varactor
    terminal, the filtered vtune among them. The layout must label each in the top cell, because
    under extraction signoff reaches only labelled nets."""
    nets = {net for _, collector, emitter in npn_nets(tank, circuit) for net in (collector, emitter)}
    nets |= {net for _, gate, well in varactor_nets(tank, circuit) for net in (gate, well)}
    return sorted(nets - set(PORTS))


def variant(**changes):
    return replace(CHOSEN, **changes)
