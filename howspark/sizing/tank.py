"""The tank from equation (3) with operating-point capacitances, and the share of its loss in R2."""

import math
from dataclasses import dataclass
from pathlib import Path

from howspark import sim, spiral
from howspark.sizing import dac, equations, pulser

ROOT = Path(__file__).resolve().parents[2]
OPERATING = ROOT / "benches" / "tank_op.sp"
LOSS = ROOT / "benches" / "tank_loss.sp"
LOAD = 50.0
OP_FIGURES = ("cbe5_ff", "cbc5_ff", "cbe6_ff", "cbc6_ff", "varactor_ff", "varactor_q")
LOSS_FIGURES = ("g_all_ms", "quench_share", "r2_ohm")


class TankError(RuntimeError):
    pass


@dataclass(frozen=True)
class Estimate:
    """Equation (3) at one corner and code, capacitances in F and inductance in H."""

    varactor: float
    pair: float
    output: float
    spiral: float
    inductance: float

    @property
    def cpara(self):
        return self.pair + self.output + self.spiral

    @property
    def frequency(self):
        return equations.omega0(self.varactor, self.varactor, self.cpara, self.inductance / 2,
                                self.inductance / 2) / (2 * math.pi)


def vtune(corner, code):
    share = dac.share(code)
    return sim.corner(corner)["vdd"] * share


def params(tank, corner, code, frequency, tail_current, level=None):
    tank.check()
    width, space, diameter, turns = tank.spiral
    level = vtune(corner, code) if level is None else level
    values = {"t5_emitters": tank.t5_emitters, "t6_emitters": tank.t6_emitters,
              "tail_current": f"{tail_current:g}", "vtune": f"{level:g}",
              "varactor_fingers": tank.varactor_fingers, "frequency": f"{frequency:g}",
              "spiral_w": f"{width:g}u", "spiral_s": f"{space:g}u", "spiral_d": f"{diameter:g}u",
              "spiral_turns": turns, "quench_w": f"{tank.quench[0]:g}u", "quench_l": f"{tank.quench[1]:g}u",
              "output_side": f"{tank.output_cap:g}u"}
    return ".param " + " ".join(f"{key}={value}" for key, value in values.items()) + "\n"


def run(deck, names, folder, corner, header, frequency):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck.name
    # .control does not see .param values, so the frequency goes in as a number
    path.write_text(header + deck.read_text().replace("{frequency}", f"{frequency:g}"))
    try:
        found = sim.run(path, [ROOT / "models" / "inductor3.lib"], folder / "run", corner)
    except sim.SimError as error:
        raise TankError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise TankError(f"{path} at {corner}: printed no {', '.join(missing)}")
    return found


def estimate(folder, corner, code, tail_current, tank=pulser.CHOSEN, frequency=8e9, level=None):
    """Equation (3): the varactors in series, and beside them the pair, the loads and the spiral.

    With the tail at AC ground, each transistor's base-emitter capacitance hangs on one side and
    appears across the tank at a quarter, while its base-collector capacitance lies across the
    tank whole. Each output capacitor into 50 ohm acts as C / (1 + (omega R C)^2) on its side.
    """
    found = run(OPERATING, OP_FIGURES, Path(folder) / "op", corner,
                params(tank, corner, code, frequency, tail_current, level), frequency)
    width, space, diameter = (value * 1e-6 for value in tank.spiral[:3])
    turns = tank.spiral[3]
    inductance = spiral.inductance(width, space, diameter, turns)
    side_a, _, side_b = spiral.shunt_capacitance(width, space, diameter, turns)
    from howspark import models

    mim = models.cmim({"tt": "typ", "slow": "wcs", "fast": "bcs"}[corner])
    output = mim.capacitance(tank.output_cap * 1e-6, tank.output_cap * 1e-6)
    omega = 2 * math.pi * frequency
    loaded = output / (1 + (omega * LOAD * output) ** 2)
    pair = (found["cbe5_ff"] + found["cbe6_ff"]) / 4 * 1e-15 + (found["cbc5_ff"] + found["cbc6_ff"]) * 1e-15
    return Estimate(varactor=found["varactor_ff"] * 1e-15, pair=pair, output=loaded / 2,
                    spiral=(side_a + side_b) / 4, inductance=inductance), found


def loss(folder, corner, code, frequency, tank=pulser.CHOSEN):
    """{quench_share, r2_ohm, g_all_ms} of the tank at its frequency, with the varactors' RF loss."""
    return run(LOSS, LOSS_FIGURES, Path(folder) / "loss", corner, params(tank, corner, code, frequency, 1e-3), frequency)
