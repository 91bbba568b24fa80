"""The spike bench: the trigger and spike circuit driving the oscillator pair on a tank stand-in."""

from dataclasses import dataclass, replace

from howspark import sim
from howspark.sizing.spike import CHOSEN

PERIOD_NS = 10.0
EDGE_NS = 1.0
PERIODS = 3
LATE_NS = 4.0


@dataclass(frozen=True)
class Solver:
    """Transient settings, chosen in the solver study of doc/sizing.md."""

    method: str = "gear"
    order: int = 2
    max_step_ps: float = 2.0
    reltol: float = 1e-3
    # None leaves ngspice's own value (trtol 7, abstol 1e-12 A, vntol 1e-6 V)
    trtol: float = None
    abstol: float = None
    vntol: float = None

    def options(self):
        text = f".options method={self.method} maxord={self.order} reltol={self.reltol:g}"
        for name in ("trtol", "abstol", "vntol"):
            value = getattr(self, name)
            if value is not None:
                text += f" {name}={value:g}"
        return text

    def finer(self, factor=10):
        """The same setting at a factor times smaller maximum step."""
        return replace(self, max_step_ps=self.max_step_ps / factor)


CHOSEN_SOLVER = Solver()

# The tank stand-in of the design review's probe: the inductor3 model at d = 160 um, a quench
# resistor and fixed capacitance to about 7.2 GHz, and output capacitors into 50 ohm.
TANK = """\
* oscillator pair and tank stand-in
xq5 ta tb tail_pair 0 npn13G2 Nx=4
xq6 tb ta tail_pair 0 npn13G2 Nx=2
vsense tail_pair tail 0
xl ta vdd tb 0 inductor3 w=8e-6 s=3e-6 d=160e-6 nr_r=2
r2 ta tb 165
ca ta 0 450f
cb tb 0 450f
xcoa ta outp cap_cmim w=11e-6 l=11e-6 m=1
xcob tb outn cap_cmim w=11e-6 l=11e-6 m=1
rlp outp 0 50
rln outn 0 50
"""


def probes(spike):
    """(name, expression) of every npn13G2's VCE and VCB, with nodes as the runner names them."""
    found = [("q3", "v(x2.x)", "v(x2.b3)", "0"),
             ("q5", "v(ta)", "v(tb)", "v(tail)"),
             ("q6", "v(tb)", "v(ta)", "v(tail)")]
    if spike.scheme == "npn":
        found.append(("qd", "v(x2.x)", "v(x2.x)", "0"))
        for index in range(1, spike.t4_devices + 1):
            letter = chr(96 + index)
            emitter = f"v(x2.e4{letter})" if spike.degeneration else "0"
            found.append((f"q4{letter}", "v(tail)", "v(x2.x)", emitter))
    return found


def measure(mode, spike, start, stop):
    """The figures of one mode. T4's current ripples at the tank's frequency while the pair
    swings, so the FWHM runs from the first rise through half the peak to the last fall."""
    late = start + LATE_NS
    lines = [f"let i4 = i(vsense)",
             f"let isup = -i(vsup)",
             f"meas tran {mode}_peak max i4 from={start}n to={stop}n",
             f"let {mode}_half = {mode}_peak / 2",
             f"meas tran {mode}_up when i4={mode}_half rise=1 from={start}n to={stop}n",
             f"meas tran {mode}_down when i4={mode}_half fall=last from={start}n to={stop}n",
             f"meas tran {mode}_late find i4 at={late}n",
             f"meas tran {mode}_tail min v(tail) from={start}n to={stop}n",
             f"meas tran {mode}_isup avg isup from={start}n to={stop}n"]
    for name, collector, base, emitter in probes(spike):
        lines.append(f"let vce_{name} = {collector} - {emitter}")
        lines.append(f"let vcb_{name} = {collector} - {base}")
        lines.append(f"meas tran {mode}_vce_{name} max vce_{name} from={start}n to={stop}n")
        lines.append(f"meas tran {mode}_vcb_{name} max vcb_{name} from={start}n to={stop}n")
        lines.append(f"meas tran {mode}_vcbmin_{name} min vcb_{name} from={start}n to={stop}n")
    lines += [f"let {mode}_peak_ma = {mode}_peak * 1e3",
              f"let {mode}_fwhm_ps = ({mode}_down - {mode}_up) * 1e12",
              f"let {mode}_late_ratio = {mode}_late / {mode}_peak",
              f"let {mode}_power_mw = {mode}_isup * $supply * 1e3",
              f'echo "{mode}_peak_ma = $&{mode}_peak_ma"',
              f'echo "{mode}_fwhm_ps = $&{mode}_fwhm_ps"',
              f'echo "{mode}_late_ratio = $&{mode}_late_ratio"',
              f'echo "{mode}_tail_min_v = $&{mode}_tail"',
              f'echo "{mode}_power_mw = $&{mode}_power_mw"']
    for name, *_ in probes(spike):
        for kind in ("vce", "vcb", "vcbmin"):
            lines.append(f'echo "{mode}_{kind}_{name}_v = $&{mode}_{kind}_{name}"')
    lines.append(f"wrdata spike_{mode}.dat i4 v(tail) v(x2.x) v(x2.b3) v(outp) v(outn) isup")
    return lines


def deck(spike=CHOSEN, solver=CHOSEN_SOLVER, periods=PERIODS):
    """Text of benches/spike.sp for one spike circuit and solver setting."""
    stop = EDGE_NS + periods * PERIOD_NS
    start = stop - PERIOD_NS
    head = [f"* spike bench: trigger, spike circuit and pair at 100 MHz, both modes; written by "
            f"python3 -m howspark.sizing schematics",
            "vsup vdd 0 {vdd}",
            f"vtrig trig 0 pulse(0 {{vdd}} {EDGE_NS:g}n 50p 50p {PERIOD_NS / 2 - 0.05:g}n {PERIOD_NS:g}n)",
            "vlong long 0 0",
            "x1 trig step vdd 0 schmitt",
            "x2 step long tail 0 spike",
            TANK.rstrip("\n"),
            solver.options(),
            "",
            ".control"]
    # a string variable, because vectors go with the plots that destroy removes
    body = ["let supply_now = @vsup[dc]", "set supply = $&supply_now"]
    for mode, level in (("short", "0"), ("long", "$supply")):
        body += [f"alter vlong dc = {level}", f"tran 1p {stop:g}n 0 {solver.max_step_ps:g}p", sim.RUSAGE]
        body += measure(mode, spike, start, stop)
        body.append("reset")
    lines = head + body + [".endc", ".end"]
    return "\n".join(lines) + "\n"
