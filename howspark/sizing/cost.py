"""What a pulse transient costs on netlists like the extracted one: the written schematic, the same
with the capacitance that extraction adds on every net, and with the varactors as separate fingers."""

import re
from concurrent.futures import ProcessPoolExecutor
from itertools import combinations
from pathlib import Path

from howspark import netlist, sim
from howspark.sizing import pulse, pulser, schematics

ROOT = Path(__file__).resolve().parents[2]

CELL = "uwb_pulser"
# nets that extraction does not load: the supply, ground and the substrate
QUIET = {"vdd", "vss", "0", "gnd", "sub"}
# a guess at what extraction adds on a compact layout: to ground on every net, and between every
# two nets that meet at one device
GROUND_F = 5e-15
COUPLING_F = 1e-15
# one varactor side as the schematic writes it: one instance of m fingers
VARACTOR = re.compile(r"^(XMV[AB]) (\S+ \S+ \S+ \S+) (sg13_lv_pmos) w=(\S+) l=(\S+) ng=1 m=(\d+) (rfmode=1)$", re.M)


class CostError(RuntimeError):
    pass


def nets(cell):
    """Every net of a subcircuit that extraction loads, in the order met."""
    found = []
    for item in cell.instances:
        for net in item.nets:
            if net.lower() not in QUIET and net not in found:
                found.append(net)
    return found


def with_parasitics(text, cell=CELL, ground=GROUND_F, coupling=COUPLING_F, source="netlist"):
    """text with a capacitor from every loaded net of cell to vss, and one between every two loaded
    nets that meet at one device, written just before the cell's .ends."""
    try:
        found = netlist.subckt(text, cell, source)
    except netlist.NetlistError as error:
        raise CostError(str(error)) from None
    ground_nets = nets(found)
    if not ground_nets:
        raise CostError(f"{source}: {cell} has no net to load")
    pairs = []
    for item in found.instances:
        loaded = sorted({net for net in item.nets if net.lower() not in QUIET})
        for pair in combinations(loaded, 2):
            if pair not in pairs:
                pairs.append(pair)
    added = [f"* parasitics added by howspark.sizing.cost: {ground * 1e15:g} fF on each of {len(ground_nets)} nets, "
             f"{coupling * 1e15:g} fF on each of {len(pairs)} pairs"]
    added += [f"Cpg{index} {net} vss {ground:g}" for index, net in enumerate(ground_nets)]
    added += [f"Cpc{index} {first} {second} {coupling:g}" for index, (first, second) in enumerate(pairs)]
    lines = text.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return "\n".join(lines[:index] + added + lines[index:]) + "\n"
    raise CostError(f"{source}: no .ends of {cell}")


def fingers_apart(text, source="netlist"):
    """text with each varactor side as m separate single-finger instances, as Magic extracts them."""
    def split(match):
        name, nets_, model, width, length, count, flag = match.groups()
        return "\n".join(f"{name}_{index} {nets_} {model} w={width} l={length} ng=1 m=1 {flag}"
                         for index in range(int(count)))
    result, count = VARACTOR.subn(split, text)
    if count != 2:
        raise CostError(f"{source}: {count} varactor lines of the form {VARACTOR.pattern!r}, not 2")
    return result


VARIANTS = {"written schematic": lambda text: text,
            "with parasitics": with_parasitics,
            "varactor fingers apart": fingers_apart}


def write(folder, variant, tank=pulser.CHOSEN):
    """The netlist file of one variant of the written uwb_pulser, in folder."""
    if variant not in VARIANTS:
        raise CostError(f"no netlist variant {variant!r}; known: {', '.join(VARIANTS)}")
    path = Path(folder) / "uwb_pulser.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(VARIANTS[variant](schematics.spice(pulser.schematic(tank))))
    return path


# the runs of the study: every variant at two cases, the fingers apart at one (it needs 3.6 GB)
RUNS = (("written schematic", "long_low", "tt"), ("written schematic", "short", "slow"),
        ("with parasitics", "long_low", "tt"), ("with parasitics", "short", "slow"),
        ("varactor fingers apart", "long_low", "tt"))


def _run(args):
    variant, case, corner, folder = args
    where = Path(folder) / variant.replace(" ", "_") / case / corner
    try:
        path = write(where, variant)
        return pulse.run(case, corner, where, netlist=path, merged_only=variant != "varactor fingers apart")
    except (CostError, OSError, pulse.PulseError) as error:
        return {"failed": str(error).splitlines()[0]}


def study(folder, workers=4, runs=RUNS):
    """{(variant, case, corner): figures with ngspice's counts}; a failed run holds "failed"."""
    jobs = [(*run, str(folder)) for run in runs]
    with ProcessPoolExecutor(workers) as pool:
        return {run: found for run, found in zip(runs, pool.map(_run, jobs))}


# the varactor primitive's RF netlist, three ways: as written (one instance, m = fingers), every
# finger apart as Magic writes them, and one instance of summed width with ng = fingers
VARACTOR_NETLIST = ROOT / "build" / "rf" / "varactor.spice"
VARACTOR_BENCH = ROOT / "benches" / "varactor_rf.sp"
FORMS = ("m = fingers", "fingers apart", "summed width, ng = fingers")


def varactor_forms(text, source="netlist"):
    """{form: netlist text} of FORMS from our RF netlist of the varactor."""
    found = [line for line in text.splitlines() if line.startswith("X")]
    if len(found) != 1:
        raise CostError(f"{source}: {len(found)} device lines, not the one merged instance")
    line = found[0]
    words = line.split()
    try:
        values = dict(word.split("=", 1) for word in words[6:])
        count, width, length = int(values["m"]), values["w"], values["l"]
        areas = {key: float(values[key]) for key in ("ad", "as", "pd", "ps")}
    except (ValueError, KeyError) as error:
        raise CostError(f"{source}: cannot read {line!r} ({error})") from None
    if count < 2 or values.get("ng") != "1" or not width.endswith("u"):
        raise CostError(f"{source}: {line!r} is not one instance of single fingers with m above 1")
    head = " ".join(words[1:6])
    # Magic gives the shared source area to the first finger
    apart = [f"X{index} {head} w={width} l={length} ng=1 m=1 ad={areas['ad']:.6g} pd={areas['pd']:.6g} "
             f"as={areas['as'] * count if index == 0 else 0:.6g} ps={areas['ps'] * count if index == 0 else 0:.6g} "
             f"pre_layout=0 rfmode=1" for index in range(count)]
    summed = (f"X0 {head} w={float(width[:-1]) * count:g}u l={length} ng={count} m=1 "
              + " ".join(f"{key}={value * count:.6g}" for key, value in areas.items()) + " pre_layout=0 rfmode=1")
    return {FORMS[0]: text, FORMS[1]: text.replace(line, "\n".join(apart)), FORMS[2]: text.replace(line, summed)}


def varactor_figures(folder, corner="tt", path=VARACTOR_NETLIST):
    """{form: the varactor's 8 GHz figures} at one corner."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"{path} is missing; `make` writes it")
    results = {}
    for index, (form, text) in enumerate(varactor_forms(sim.read(path), str(path)).items()):
        where = Path(folder) / f"form{index}"
        where.mkdir(parents=True, exist_ok=True)
        (where / "varactor.spice").write_text(text)
        results[form] = sim.run(VARACTOR_BENCH, [where / "varactor.spice"], where / "run", corner)
    return results
