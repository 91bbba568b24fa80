"""Pulse figures of a pulse bench's waveform, as the lock file defines them (python3 -m howspark.analysis)."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.signal import hilbert

from howspark import netlist, tankcap
from howspark.sim import SimError, print_figures, read as read_text

# The deck writes its waveform with wrdata after `set wr_vecnames`, which gives a header line of
# names and then a time column before every vector. The vectors come in this order: the two
# outputs, the current drawn from vdd (`let isup = -i(vsup)`), a collector and an emitter vector
# for each npn13G2 named after the device (c_q5, e_q5), and last a vector for each net that a
# varactor terminal sits on, named after the net (v_vtf). A vector on ground is written as
# `let e_q3 = 0 * time`, because wrdata cannot write node 0.
COLUMNS = ("time", "v(outp)", "time", "v(outn)", "time", "isup",
           "time", "c_<npn>", "time", "e_<npn>", "...", "time", "v_<net>", "...")
OUTPUTS = ("v(outp)", "v(outn)")
SUPPLY = "isup"
COLLECTOR = "c_"
EMITTER = "e_"
NET = "v_"

CELL = "uwb_pulser"
NPN = "npn13G2"
PERIOD_NS = 10.0
PERIODS = 16
STEP_PS = 1.0
LOBE_SHARE = 1 / 20
BAND_DB = -10.0
SEARCH_GHZ = (0.1, 25.0)
EDGE_POINTS = 20
FLOOR = 1e-30
NEAR = 1e-9
# The varactor figure starts at 1 ns, the trigger's first edge. The first steps of the transient
# hold a kick off the operating point (1.92 V across a varactor 0.04 ps in, long_low at fast) that
# is gone by 0.07 ns and is no stress that a pulse makes.
VGS_FROM_NS = 1.0
FIGURES = ("band_low_ghz", "band_high_ghz", "peak_ghz", "fwhm_max_ps", "fwhm_min_ps", "vpp_min_mv",
           "power_mw", "energy_pj", "vce_max_v", "varactor_vgs_max_v", "polarity", "first_lobe_min",
           "fcc_margin_db", "ecc_margin_db")

# Emission masks as (from GHz, to GHz, EIRP density limit in dBm/MHz)
MASK_GHZ = (0.96, 20.0)
MASKS = {
    # 47 CFR 15.517(c), indoor UWB systems, average limits in 1 MHz
    "fcc": ((0.96, 1.61, -75.3),
            (1.61, 1.99, -53.3),
            (1.99, 3.1, -51.3),
            (3.1, 10.6, -41.3),
            (10.6, math.inf, -51.3)),
    # Commission Decision 2009/343/EC, Annex, section 1.1, maximum mean e.i.r.p. density. From 4.2 to
    # 4.8 GHz we take -70 dBm/MHz, the level beyond 31 December 2010, not the -41.3 allowed until then.
    "ecc": ((0.0, 1.6, -90.0),
            (1.6, 2.7, -85.0),
            (2.7, 3.4, -70.0),
            (3.4, 3.8, -80.0),
            (3.8, 4.2, -70.0),
            (4.2, 4.8, -70.0),
            (4.8, 6.0, -70.0),
            (6.0, 8.5, -41.3),
            (8.5, 10.6, -65.0),
            (10.6, math.inf, -85.0)),
}


class AnalysisError(RuntimeError):
    pass


class SpillError(AnalysisError):
    """A pulse still rings at its period's edge, as at a trigger rate the pulser cannot follow."""


class FlatError(AnalysisError):
    """A period holds no pulse at all, as with a trigger too weak to switch."""


def read(path):
    """(time, {vector name: values}) of a wrdata file, in the file's order."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise AnalysisError("no such file") from None
    except UnicodeDecodeError as error:
        raise AnalysisError(f"not a text file (byte {error.start} is not UTF-8)") from None
    except OSError as error:
        raise AnalysisError(f"cannot read ({error.strerror})") from None
    lines = text.splitlines()
    if not text.strip():
        raise AnalysisError("empty file")

    # header
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise AnalysisError("no header line of vector names; the deck must `set wr_vecnames` before wrdata")
    if len(names) < 2 or len(names) % 2 or any(name != "time" for name in names[::2]):
        raise AnalysisError(f"the header {' '.join(names)!r} is not pairs of time and a vector, as wrdata "
                            f"writes them without wr_singlescale")
    vectors = names[1::2]
    if len(set(vectors)) != len(vectors):
        raise AnalysisError(f"a vector is written twice among {' '.join(vectors)}")

    # rows
    if sum(1 for line in lines[1:] if line.strip()) < 2:
        raise AnalysisError("fewer than 2 rows of data")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise AnalysisError(f"cannot read the data ({str(error).splitlines()[0]})") from None
    if data.shape[1] != len(names):
        raise AnalysisError(f"the header names {len(names)} columns, the rows hold {data.shape[1]}")
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise AnalysisError(f"data row {bad[0] + 1} holds a value that is no finite number")
    time = data[:, 0]
    apart = np.flatnonzero((data[:, ::2] != time[:, None]).any(axis=1))
    if apart.size:
        raise AnalysisError(f"the time columns disagree in data row {apart[0] + 1}")
    back = np.flatnonzero(np.diff(time) < 0)
    if back.size:
        raise AnalysisError(f"time runs backwards after data row {back[0] + 1}")
    return time, dict(zip(vectors, data[:, 1::2].T))


def arrange(vectors):
    """(differential output, supply current, {npn: (collector, emitter)}, {net: voltage}) of the file's vectors."""
    names = list(vectors)
    expected = (f"{' '.join(OUTPUTS)} {SUPPLY}, then {COLLECTOR}<npn> {EMITTER}<npn> for each npn13G2, "
                f"then {NET}<net> for each varactor terminal")
    paired = 3
    while paired < len(names) and names[paired].startswith(COLLECTOR):
        paired += 2
    devices = names[3:paired:2]
    emitters = names[4:paired:2]
    nets = names[paired:]
    if (tuple(names[:3]) != (*OUTPUTS, SUPPLY) or not devices or len(devices) != len(emitters)
            or any(len(name) == len(COLLECTOR) for name in devices)
            or any(emitter != EMITTER + name[len(COLLECTOR):] for name, emitter in zip(devices, emitters))
            or any(not name.startswith(NET) or len(name) == len(NET) for name in nets)):
        raise AnalysisError(f"the vectors are {' '.join(names)}, not {expected}")
    npn = {name[len(COLLECTOR):]: (vectors[name], vectors[emitter]) for name, emitter in zip(devices, emitters)}
    voltages = {name[len(NET):]: vectors[name] for name in nets}
    return vectors[OUTPUTS[0]] - vectors[OUTPUTS[1]], vectors[SUPPLY], npn, voltages


def netlist_devices(path, cell=CELL):
    """Names of the npn13G2 in cell of a netlist, as the deck's vectors spell them (XQ5 gives q5)."""
    try:
        text = read_text(Path(path))
        found = netlist.flat_devices(text, cell, NPN, str(path))
    except (SimError, netlist.NetlistError) as error:
        raise AnalysisError(str(error)) from None
    if not found:
        raise AnalysisError(f"{path}: .subckt {cell} holds no {NPN}")
    return [device.device for device in found]


def check_devices(npn, devices):
    """Refuse a file that lacks a device of the netlist, or holds one that the netlist lacks."""
    devices = [name.lower() for name in devices]
    if not devices:
        raise AnalysisError(f"no {NPN} named to check the file's columns against")
    missing = [name for name in devices if name not in npn]
    if missing:
        raise AnalysisError(f"no {COLLECTOR}/{EMITTER} columns of {', '.join(missing)}, which the netlist "
                            f"holds, so vce_max_v would leave them out")
    extra = [name for name in npn if name not in devices]
    if extra:
        raise AnalysisError(f"columns of {', '.join(extra)}, which is no {NPN} of the netlist")


def netlist_varactors(path, cell=CELL):
    """(device, gate net, well net) of every varactor on the tank of cell in a netlist, the MOS
    devices that the tank figure takes as varactors."""
    try:
        return tankcap.varactor_terminals(read_text(Path(path)), str(path), cell)
    except (SimError, tankcap.TankCapError) as error:
        raise AnalysisError(str(error)) from None


def check_nets(voltages, varactors):
    """Refuse a file that lacks a varactor terminal of the netlist, or holds a net that is none."""
    if not varactors:
        raise AnalysisError("no varactor named to check the file's columns against")
    terminals = {}
    for device, gate, well in varactors:
        for role, net in (("gate", gate), ("well", well)):
            terminals.setdefault(net.lower(), f"the {role} of {device}")
    missing = [f"{net} ({role})" for net, role in terminals.items() if net not in voltages]
    if missing:
        raise AnalysisError(f"no {NET} column of {', '.join(missing)}, which the netlist holds, so "
                            f"varactor_vgs_max_v would leave it out")
    extra = [net for net in voltages if net not in terminals]
    if extra:
        raise AnalysisError(f"{NET} columns of {', '.join(extra)}, which is no varactor terminal of the netlist")


def window(time, period_ns, periods):
    """The uniform grid over the last periods of the record, and the number of points per period."""
    if not (math.isfinite(period_ns) and period_ns > 0) or periods < 1:
        raise AnalysisError(f"no window of {periods} periods of {period_ns} ns")
    step = STEP_PS * 1e-12
    period = period_ns * 1e-9
    points = round(period / step)
    if abs(points * step - period) > 1e-6 * step:
        raise AnalysisError(f"a period of {period_ns:g} ns is no whole number of {STEP_PS:g} ps steps")
    start = time[-1] - periods * period
    if start < time[0] - 1e-3 * step:
        raise AnalysisError(f"the record from {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns is shorter than "
                            f"{periods} periods of {period_ns:g} ns")
    return start + np.arange(periods * points) * step, points


def width(magnitude, step):
    """Envelope FWHM from the first rise to the last fall through half its peak, interpolated."""
    half = magnitude.max() / 2
    above = np.flatnonzero(magnitude >= half)
    first, last = above[0], above[-1]
    rise = first - (magnitude[first] - half) / (magnitude[first] - magnitude[first - 1])
    fall = last + (magnitude[last] - half) / (magnitude[last] - magnitude[last + 1])
    return (fall - rise) * step


def first_lobe(samples, excursion):
    """Signed ratio of the first half-cycle above a twentieth of the largest excursion to that excursion."""
    positive = samples > 0
    starts = np.concatenate([[0], np.flatnonzero(np.diff(positive)) + 1])
    peaks = np.maximum.reduceat(np.abs(samples), starts)
    index = np.flatnonzero(peaks > LOBE_SHARE * excursion)[0]
    return peaks[index] / excursion * (1 if positive[starts[index]] else -1)


def pulse(samples, step, number):
    """(FWHM in s, peak-to-peak, signed first-lobe ratio) of one period's pulse."""
    excursion = np.abs(samples).max()
    if excursion == 0:
        raise FlatError(f"pulse {number} is flat")
    magnitude = np.abs(hilbert(samples))

    # A pulse that runs over its period's edge mixes with its neighbour in the envelope and the
    # lobe search, so we refuse it. The deck sets the trigger's delay to keep pulses inside.
    edges = np.concatenate([magnitude[:EDGE_POINTS], magnitude[-EDGE_POINTS:]])
    if edges.max() > LOBE_SHARE * excursion:
        raise SpillError(f"pulse {number} is not over within its period (envelope at the period's edge "
                         f"{edges.max() / excursion:.3g} of its largest excursion)")

    return width(magnitude, step), samples.max() - samples.min(), first_lobe(samples, excursion)


def crossing(lower, upper):
    """Frequency at which the dB line between two (frequency, dB) points meets the band level."""
    (f0, d0), (f1, d1) = lower, upper
    return f0 + (BAND_DB - d0) / (d1 - d0) * (f1 - f0)


def mask_rows(name):
    if name not in MASKS:
        raise AnalysisError(f"no mask {name!r}; the masks are {', '.join(MASKS)}")
    return MASKS[name]


def lines_of(values, what):
    """values as a 1-D array of finite floats."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AnalysisError(f"the {what} are not numbers") from None
    if values.ndim != 1:
        raise AnalysisError(f"the {what} are not a flat list")
    if not np.isfinite(values).all():
        raise AnalysisError(f"the {what} hold a value that is no finite number")
    return values


def mask_db(frequency, name):
    """Level in dB of the named mask at frequencies in GHz, its band at 0 dB."""
    rows = mask_rows(name)
    top = max(limit for *_, limit in rows)
    scalar = np.ndim(frequency) == 0
    frequency = lines_of(np.atleast_1d(frequency), "frequencies")

    # A line on a corner takes the lower of the two levels.
    level = np.full(frequency.shape, np.inf)
    for low, high, limit in rows:
        on = (frequency >= low * (1 - NEAR)) & (frequency <= high * (1 + NEAR))
        level[on] = np.minimum(level[on], limit - top)

    outside = np.flatnonzero(np.isinf(level))
    if outside.size:
        raise AnalysisError(f"the {name} mask sets no limit at {frequency[outside[0]]:g} GHz")
    return float(level[0]) if scalar else level


def margin_db(frequency, level, name):
    """Least distance in dB of the named mask above a normalised PSD, over its lines from 0.96 to 20 GHz."""
    mask_rows(name)
    frequency = lines_of(frequency, "frequencies")
    level = lines_of(level, "levels")
    if not frequency.size:
        raise AnalysisError("no lines")
    if frequency.size != level.size:
        raise AnalysisError(f"{frequency.size} frequencies and {level.size} levels")
    low, high = MASK_GHZ
    inside = (frequency >= low * (1 - NEAR)) & (frequency <= high * (1 + NEAR))
    if not inside.any():
        raise AnalysisError(f"no line from {low:g} to {high:g} GHz for the {name} mask")
    return float(np.min(mask_db(frequency[inside], name) - level[inside]))


def spectrum(samples, periods, period_ns):
    """Band edges and peak in GHz and mask margins in dB of the coherent FFT of whole periods."""
    # Over whole periods of a periodic train only every periods-th bin, a multiple of the PRF,
    # holds a line. The bins between hold the pulse-to-pulse variation and are left out.
    lines = np.abs(np.fft.rfft(samples)[::periods]) ** 2
    frequency = np.arange(lines.size) / period_ns
    low, high = SEARCH_GHZ
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    frequency, lines = frequency[inside], lines[inside]
    if not lines.size or lines.max() == 0:
        raise AnalysisError(f"the output holds no line from {low:g} to {high:g} GHz")
    level = 10 * np.log10(np.maximum(lines / lines.max(), FLOOR))
    within = np.flatnonzero(level >= BAND_DB)
    first, last = within[0], within[-1]
    band_low, band_high = frequency[first], frequency[last]
    if first > 0:
        band_low = crossing((frequency[first - 1], level[first - 1]), (frequency[first], level[first]))
    if last < lines.size - 1:
        band_high = crossing((frequency[last], level[last]), (frequency[last + 1], level[last + 1]))
    return {"band_low_ghz": band_low, "band_high_ghz": band_high, "peak_ghz": frequency[np.argmax(lines)],
            **{f"{name}_margin_db": margin_db(frequency, level, name) for name in MASKS}}


def analyse(path, vdd, period_ns=PERIOD_NS, periods=PERIODS, *, devices, varactors):
    """{figure: value} of a pulse bench's wrdata file at supply vdd (V); devices names every
    npn13G2 of the netlist and varactors gives every (varactor, gate net, well net), each of which
    the file must hold."""
    try:
        if not (math.isfinite(vdd) and vdd > 0):
            raise AnalysisError(f"vdd = {vdd} V")
        time, vectors = read(path)
        output, supply, npn, voltages = arrange(vectors)
        check_devices(npn, devices)
        check_nets(voltages, varactors)
        grid, points = window(time, period_ns, periods)
        output = np.interp(grid, time, output)

        # pulses
        widths, swings, lobes = zip(*(pulse(samples, STEP_PS * 1e-12, number + 1)
                                      for number, samples in enumerate(output.reshape(periods, points))))

        # spectrum
        spectral = spectrum(output, periods, period_ns)

        # power
        current = np.interp(grid, time, supply).mean()
        if current <= 0:
            raise AnalysisError(f"the mean supply current is {current * 1e3:.4g} mA; {SUPPLY} must be the "
                                f"current drawn from vdd, which is -i() of the supply source")
        power = vdd * current * 1e3

        # devices, over the whole record
        vce = max((collector - emitter).max() for collector, emitter in npn.values())

        # varactors, after the first nanosecond
        after = time >= VGS_FROM_NS * 1e-9 * (1 - NEAR)
        if not after.any():
            raise AnalysisError(f"the record ends at {time[-1] * 1e9:g} ns, before {VGS_FROM_NS:g} ns")
        vgs = max(np.abs(voltages[gate.lower()][after] - voltages[well.lower()][after]).max()
                  for _, gate, well in varactors)

        found = {**spectral, "fwhm_max_ps": max(widths) * 1e12, "fwhm_min_ps": min(widths) * 1e12,
                 "vpp_min_mv": min(swings) * 1e3, "power_mw": power, "energy_pj": power * period_ns,
                 "vce_max_v": vce, "varactor_vgs_max_v": vgs, "polarity": float(all(lobe > 0 for lobe in lobes)),
                 "first_lobe_min": min(abs(lobe) for lobe in lobes)}
        for name, value in found.items():
            if not math.isfinite(value):
                raise AnalysisError(f"{name} = {value}")
        return {name: float(found[name]) for name in FIGURES}
    except AnalysisError as error:
        raise type(error)(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.analysis",
                                     description="Print the pulse figures of a pulse bench's wrdata file.")
    parser.add_argument("file", type=Path, help="wrdata file with the columns " + " ".join(COLUMNS))
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage of the run, in V")
    parser.add_argument("--netlist", type=Path, required=True,
                        help=f"the netlist that the deck simulated, whose {NPN} devices and varactor "
                             f"terminals the file must hold")
    parser.add_argument("--cell", default=CELL, help="the cell of the netlist that holds them (default %(default)s)")
    parser.add_argument("--period-ns", type=float, default=PERIOD_NS, help="trigger period (default %(default)s)")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help="periods analysed, the last of the record (default %(default)s)")
    args = parser.parse_args(argv)
    return print_figures("analysis", lambda: analyse(args.file, args.vdd, args.period_ns, args.periods,
                                                     devices=netlist_devices(args.netlist, args.cell),
                                                     varactors=netlist_varactors(args.netlist, args.cell)),
                         AnalysisError)


if __name__ == "__main__":
    sys.exit(main())
