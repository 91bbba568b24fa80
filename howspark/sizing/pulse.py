"""The pulse deck of uwb_pulser with vtune from a voltage source, and its runs at the corners."""

import argparse
import math
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from howspark import sim
from howspark.sizing import bench, dac, pulser, schematics

ROOT = Path(__file__).resolve().parents[2]
PERIOD_NS = 10.0
SETTLE = 2
RECORDED = 16
EDGE_NS = 1.0
CORNERS = ("slow", "tt", "fast")
# the wrdata file of a pulse deck, in its run folder
WAVEFORM = "pulse.dat"
# Gear 2 at a 2.5 ps maximum step, chosen in the solver study on the whole schematic (the sizing
# report, section Solver on the whole schematic). The looser abstol and vntol keep T3 from stopping
# the run with "timestep too small" at one crossing corner; 3 ps was cheaper but missed 2 percent
# against its own tenth step (solver.REJECTED). The spike bench keeps 2 ps, because its stand-in's
# swing misses 2 percent at 3 ps at the fast corner.
SOLVER = bench.Solver(max_step_ps=2.5, abstol=1e-10, vntol=1e-5)
# the pulse cases: mode, DAC code
CASES = {"short": ("short", 0), "long_low": ("long", 0), "long_high": ("long", 31), "short_high": ("short", 31)}


class PulseError(RuntimeError):
    pass


def probe(net):
    return "0 * time" if net == "vss" else f"v(xp.{net})"


def probes(tank=pulser.CHOSEN):
    """(vector name, expression) of each npn13G2's collector and emitter, then of each varactor
    terminal's net, as the analysis reads them."""
    found = []
    for name, collector, emitter in pulser.npn_nets(tank):
        for prefix, net in (("c", collector), ("e", emitter)):
            found.append((f"{prefix}_{name.lower()}", probe(net)))
    terminals = {net for _, gate, well in pulser.varactor_nets(tank) for net in (gate, well)}
    found += [(f"v_{net}", probe(net)) for net in sorted(terminals)]
    return found


def deck(case, solver=SOLVER, tank=pulser.CHOSEN, periods=SETTLE + RECORDED, feed=None,
         period_ns=PERIOD_NS, sine_mv=None):
    """Text of a pulse deck for one case of CASES.

    vtune comes from a source at the code's share of vdd, or with feed = (volts, ohms) from the
    DAC's Thevenin equivalent as its operating point gave it. trig is a square wave of period_ns,
    or with sine_mv a sinusoid of that peak round vdd / 2 from 50 ohm."""
    if case not in CASES:
        raise PulseError(f"no pulse case {case!r}; known: {', '.join(CASES)}")
    mode, code = CASES[case]
    share = dac.share(code)
    if feed is None:
        vtune = [f"vvt vtune 0 {{vdd * {share:.6g}}}"]
    else:
        volts, ohms = feed
        if not (math.isfinite(volts) and math.isfinite(ohms) and ohms > 0):
            raise PulseError(f"vtune feed of {volts!r} V through {ohms!r} ohm")
        vtune = [f"vvt vdac 0 {volts:.6g}", f"rvt vdac vtune {ohms:.6g}"]
    if not (math.isfinite(period_ns) and period_ns > 0.2):
        raise PulseError(f"a trigger period of {period_ns!r} ns")
    if sine_mv is None:
        trigger = [f"vtrig trig 0 pulse(0 {{vdd}} {EDGE_NS:g}n 50p 50p {period_ns / 2 - 0.05:g}n {period_ns:g}n)"]
    elif math.isfinite(sine_mv) and sine_mv > 0:
        # The bias of vdd / 2 ramps up over the first nanosecond. With trig near a threshold at
        # time 0 the Schmitt trigger has no single operating point and the transient cannot start.
        trigger = [f"vbias bias 0 pwl(0 0 {EDGE_NS:g}n {{vdd / 2}})",
                   f"vtrig source bias sin(0 {sine_mv:.6g}m {1e3 / period_ns:.6g}meg 0 0 -90)",
                   "rtrig source trig 50"]
    else:
        raise PulseError(f"a trigger sine of {sine_mv!r} mV")
    stop = EDGE_NS + periods * period_ns
    lines = [f"* uwb_pulser pulse deck, {case}: {mode} mode at code {code}, {SETTLE} settling and "
             f"{RECORDED} recorded periods",
             "vsup vdd 0 {vdd}",
             *trigger,
             "vlong long 0 " + ("{vdd}" if mode == "long" else "0"),
             *vtune,
             "xp vdd 0 trig long vtune outp outn uwb_pulser",
             "rlp outp 0 50",
             "rln outn 0 50",
             solver.options(),
             "",
             ".control",
             "set wr_vecnames",
             f"tran 1p {stop:g}n 0 {solver.max_step_ps:g}p",
             sim.RUSAGE,
             "let isup = -i(vsup)"]
    names = []
    for name, expression in probes(tank):
        lines.append(f"let {name} = {expression}")
        names.append(name)
    lines += [f"wrdata {WAVEFORM} v(outp) v(outn) isup {' '.join(names)}",
              "let points = length(time)",
              'echo "points = $&points"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def merged(netlist):
    """Refuse a netlist whose uwb_pulser holds a device as separate parallel fingers, before the
    transient that would run 13 to 15 times longer on it."""
    from howspark import netlist as reader

    try:
        reader.refuse_parallel(sim.read(Path(netlist)), "uwb_pulser", str(netlist))
    except (sim.SimError, reader.NetlistError) as error:
        raise PulseError(str(error)) from None
    return netlist


def run(case, corner, folder, solver=SOLVER, tank=pulser.CHOSEN, netlist=None, merged_only=True):
    """The analysis figures of one case at one corner, with the run's seconds and ngspice's counts.

    merged_only=False lets a netlist with a device's fingers apart through, for the bench-cost
    study that times it."""
    from howspark import analysis

    folder = Path(folder)
    path = folder / "pulse.sp"
    try:
        sim.prepare(folder)
        if netlist is None:
            netlist = folder / "uwb_pulser.spice"
            netlist.write_text(schematics.spice(pulser.schematic(tank)))
        path.write_text(deck(case, solver, tank))
    except sim.SimError as error:
        raise PulseError(str(error)) from None
    except OSError as error:
        raise PulseError(f"{error.filename}: cannot write ({error.strerror})") from None
    if merged_only:
        merged(netlist)
    started = time.monotonic()
    try:
        sim.run(path, [netlist, ROOT / "models" / "inductor3.lib"], folder / "run", corner, timeout=3600,
                outputs=[WAVEFORM])
    except sim.SimError as error:
        raise PulseError(str(error)) from None
    seconds = time.monotonic() - started
    try:
        found = analysis.analyse(folder / "run" / WAVEFORM, sim.corner(corner)["vdd"], PERIOD_NS, RECORDED,
                                 devices=analysis.netlist_devices(netlist),
                                 varactors=analysis.netlist_varactors(netlist))
        found.update(sim.solver_counts(sim.read(folder / "run" / "run.log"), folder / "run" / "run.log"))
    except (analysis.AnalysisError, sim.SimError) as error:
        raise PulseError(str(error)) from None
    found["seconds"] = seconds
    return found


def _case(args):
    case, corner, folder, solver, tank, fine = args
    if fine:
        solver = replace(solver, max_step_ps=solver.max_step_ps / 10)
    where = Path(folder) / f"{case}{'_fine' if fine else ''}" / (corner["name"] if isinstance(corner, dict) else corner)
    try:
        return run(case, corner, where, solver, tank)
    except PulseError as error:
        return {"failed": str(error).splitlines()[0]}


def batch(jobs, workers=6):
    """Figures of each (case, corner, folder, solver, tank, fine) job, in order; a failed run holds "failed"."""
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(_case, jobs))


def jobs(folder, names=("short", "long_low", "long_high"), corners=CORNERS, solver=SOLVER,
         tank=pulser.CHOSEN, fine=False):
    """The (case, corner, folder, solver, tank, fine) job of each case at each corner, and its finer run."""
    return [(name, corner, str(folder), solver, tank, step) for name in names for corner in corners
            for step in ((False, True) if fine else (False,))]


def cases(folder, names=("short", "long_low", "long_high"), corners=CORNERS, workers=6,
          solver=SOLVER, tank=pulser.CHOSEN, fine=False):
    """{(case, corner, fine): figures} of the pulse cases; a failed run holds "failed"."""
    listed = jobs(folder, names, corners, solver, tank, fine)
    return {(job[0], job[1], job[5]): found for job, found in zip(listed, batch(listed, workers))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.sizing.pulse",
                                     description="Run one pulse case of the written uwb_pulser and print its figures.")
    parser.add_argument("case", choices=list(CASES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "sim" / "pulse")
    args = parser.parse_args(argv)
    return sim.print_figures("pulse", lambda: run(args.case, args.corner, args.folder / args.case / args.corner),
                             (PulseError, sim.SimError))


if __name__ == "__main__":
    raise SystemExit(main())
