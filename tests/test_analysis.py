"""Pulse analysis against waveforms of known figures, written in ngspice's wrdata layout."""

import math
import subprocess
import sys

import numpy as np
import pytest

from howspark import analysis, bench, sim
from howspark.sizing.schematics import ROOT

ONE_NPN = ROOT / "tests" / "cases" / "analysis_one_npn.spice"
VARACTORS = [("mva", "vtf", "ta"), ("mvb", "vtf", "tb")]
PERIOD = 10e-9
SETTLING = 1
COUNT = 16
CENTRE = 5e-9
START = 2e-9
COMMON = 0.6
VDD = 1.2
LOBES = (0.3, -0.7, 1.0, -0.8, 0.5, -0.2)
SCALE = 0.2
LOBE_GHZ = 4.0


def times(periods=SETTLING + COUNT, period=PERIOD):
    """Uneven steps of 0.5 to 3.5 ps, as ngspice's own step control gives."""
    steps = np.random.default_rng(7).uniform(0.5e-12, 3.5e-12, int(periods * period / 1.9e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < periods * period - 0.2e-12], periods * period)


def train(time, shape, period=PERIOD):
    """shape(local time, pulse number) in every period; number -1 is the settling period."""
    values = np.zeros_like(time)
    for k in range(round(time[-1] / period)):
        inside = (time >= k * period) & (time < (k + 1) * period)
        values[inside] = shape(time[inside] - k * period, k - SETTLING)
    return values


def burst(tau, fwhm, frequency, amplitude=SCALE):
    """Gaussian-envelope tone burst centred in the period."""
    offset = tau - CENTRE
    return amplitude * np.exp(-4 * math.log(2) * (offset / fwhm) ** 2) * np.cos(2 * math.pi * frequency * offset)


def lobes(tau, amplitudes=LOBES, frequency=LOBE_GHZ * 1e9, scale=SCALE):
    """Half-cycles of a sine from START, each of its own signed amplitude."""
    half = 1 / (2 * frequency)
    index = np.floor((tau - START) / half).astype(int)
    inside = (tau >= START) & (index < len(amplitudes))
    signs = np.asarray(amplitudes)[np.clip(index, 0, len(amplitudes) - 1)]
    return np.where(inside, scale * signs * np.abs(np.sin(2 * math.pi * frequency * (tau - START))), 0.0)


def write(path, time, output, supply=None, npn=None, nets=None):
    """A wrdata file of the deck's vectors, the output split round a common mode."""
    supply = np.full_like(time, 3e-3) if supply is None else supply
    npn = npn or {"q1": (np.full_like(time, 1.0), np.zeros_like(time))}
    if nets is None:
        nets = {"ta": np.full_like(time, 1.2), "tb": np.full_like(time, 1.2), "vtf": np.full_like(time, 0.1)}
    vectors = {"v(outp)": COMMON + output / 2, "v(outn)": COMMON - output / 2, "isup": supply}
    for name, (collector, emitter) in npn.items():
        vectors[f"c_{name}"] = collector
        vectors[f"e_{name}"] = emitter
    for net, values in nets.items():
        vectors[f"v_{net}"] = values
    header = " " + "".join(f"{'time':<16}{name:<16}" for name in vectors)
    columns = [column for values in vectors.values() for column in (time, values)]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e", header=header, comments="")
    return path


@pytest.fixture(scope="module")
def time():
    return times()


def run(tmp_path, time, output, vdd=VDD, **vectors):
    devices = list(vectors.get("npn") or ["q1"])
    return analysis.analyse(write(tmp_path / "pulse.dat", time, output, **vectors), vdd, devices=devices,
                            varactors=VARACTORS)


def half_width_ghz(fwhm, drop_db):
    """Distance from the centre at which a Gaussian burst's PSD has fallen by drop_db.

    The PSD of exp(-4 ln2 t^2 / F^2) falls as exp(-pi^2 f^2 F^2 / (2 ln2)), so it is drop_db down at
    f = sqrt(2 ln2 ln10 drop_db / 10) / (pi F). At 10 dB the whole width is 1.137 / F.
    """
    return math.sqrt(2 * math.log(2) * math.log(10) * drop_db / 10) / (math.pi * fwhm) / 1e9


# envelope, band and peak of a Gaussian burst

def test_ten_db_width_of_a_gaussian():
    assert 2 * half_width_ghz(1e-9, 10) == pytest.approx(1.137, abs=1e-3)


@pytest.mark.parametrize("fwhm, frequency", [(300e-12, 6.9e9), (2e-9, 7.5e9)])
def test_gaussian_burst_train(tmp_path, time, fwhm, frequency):
    found = run(tmp_path, time, train(time, lambda tau, k: burst(tau, fwhm, frequency)))
    assert found["fwhm_max_ps"] == pytest.approx(fwhm * 1e12, rel=0.01)
    assert found["fwhm_min_ps"] == pytest.approx(fwhm * 1e12, rel=0.01)
    half = half_width_ghz(fwhm, 10)
    assert found["band_low_ghz"] == pytest.approx(frequency / 1e9 - half, abs=0.01)
    assert found["band_high_ghz"] == pytest.approx(frequency / 1e9 + half, abs=0.01)
    assert found["band_high_ghz"] - found["band_low_ghz"] == pytest.approx(1.137 / (fwhm * 1e9), rel=0.02)
    assert found["peak_ghz"] == pytest.approx(frequency / 1e9, abs=1e-9)
    fine = np.linspace(0, PERIOD, 2_000_001)
    swing = np.ptp(burst(fine, fwhm, frequency))
    assert found["vpp_min_mv"] == pytest.approx(swing * 1e3, rel=0.01)


# polarity and first lobe

def test_train_of_one_polarity(tmp_path, time):
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau)))
    assert found["polarity"] == 1
    assert found["first_lobe_min"] == pytest.approx(0.3, abs=0.002)
    assert found["vpp_min_mv"] == pytest.approx(1.8 * SCALE * 1e3, rel=0.005)


@pytest.mark.parametrize("flipped", [0, 7, COUNT - 1])
def test_one_pulse_of_opposite_sign(tmp_path, time, flipped):
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau) * (-1 if k == flipped else 1)))
    assert found["polarity"] == 0
    assert found["first_lobe_min"] == pytest.approx(0.3, abs=0.002)


def test_growing_burst_with_a_small_first_lobe(tmp_path, time):
    growing = (0.03, -0.2, 0.5, -1.0, 0.6, -0.3, 0.1)
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau, growing)))
    assert found["polarity"] == 0
    assert found["first_lobe_min"] == pytest.approx(0.2, abs=0.002)


@pytest.mark.parametrize("share, polarity, first", [(0.049, 0, 0.3), (0.051, 1, 0.051)])
def test_first_lobe_at_the_threshold(tmp_path, time, share, polarity, first):
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau, (share, -0.3, 1.0, -0.6, 0.2))))
    assert found["polarity"] == polarity
    assert found["first_lobe_min"] == pytest.approx(first, abs=0.0005)


# band edges with a second lobe

@pytest.mark.parametrize("main, second, amplitude", [(7.0, 2.5, 0.5), (5.0, 9.5, 0.5), (7.0, 2.5, 0.3)])
def test_second_spectral_lobe(tmp_path, time, main, second, amplitude):
    fwhm = 1e-9

    def shape(tau, k):
        return burst(tau, fwhm, main * 1e9) + burst(tau, fwhm, second * 1e9, amplitude * SCALE)

    found = run(tmp_path, time, train(time, shape))
    below = 20 * math.log10(amplitude)
    low, high = main - half_width_ghz(fwhm, 10), main + half_width_ghz(fwhm, 10)
    if below > -10:
        if second < main:
            low = second - half_width_ghz(fwhm, 10 + below)
        else:
            high = second + half_width_ghz(fwhm, 10 + below)
    assert found["band_low_ghz"] == pytest.approx(low, abs=0.01)
    assert found["band_high_ghz"] == pytest.approx(high, abs=0.01)
    assert found["peak_ghz"] == pytest.approx(main, abs=1e-9)
    if below > -10 and second < main:
        assert found["band_low_ghz"] < 3.1


# emission masks

def drop_db(offset_ghz, fwhm):
    """How far a Gaussian burst's PSD lies below its centre at offset_ghz from it."""
    return 10 / math.log(10) * (math.pi * offset_ghz * 1e9 * fwhm) ** 2 / (2 * math.log(2))


MASK_CORNERS = [
    ("fcc", 0.96, None, -34.0, -34.0),
    ("fcc", 1.61, -34.0, -34.0, -12.0),
    ("fcc", 1.99, -12.0, -12.0, -10.0),
    ("fcc", 3.1, -10.0, -10.0, 0.0),
    ("fcc", 10.6, 0.0, -10.0, -10.0),
    ("fcc", 20.0, -10.0, -10.0, -10.0),
    ("ecc", 0.96, -48.7, -48.7, -48.7),
    ("ecc", 1.6, -48.7, -48.7, -43.7),
    ("ecc", 2.7, -43.7, -43.7, -28.7),
    ("ecc", 3.4, -28.7, -38.7, -38.7),
    ("ecc", 3.8, -38.7, -38.7, -28.7),
    ("ecc", 4.2, -28.7, -28.7, -28.7),
    ("ecc", 4.8, -28.7, -28.7, -28.7),
    ("ecc", 6.0, -28.7, -28.7, 0.0),
    ("ecc", 8.5, 0.0, -23.7, -23.7),
    ("ecc", 10.6, -23.7, -43.7, -43.7),
    ("ecc", 20.0, -43.7, -43.7, -43.7),
]


@pytest.mark.parametrize("mask, corner, below, at, above", MASK_CORNERS)
def test_mask_levels_at_the_corners(mask, corner, below, at, above):
    if below is not None:
        assert analysis.mask_db(corner - 1e-3, mask) == pytest.approx(below, abs=1e-9)
    assert analysis.mask_db(corner, mask) == pytest.approx(at, abs=1e-9)
    assert analysis.mask_db(corner + 1e-3, mask) == pytest.approx(above, abs=1e-9)
    levels = analysis.mask_db(np.array([corner, corner + 1e-3]), mask)
    assert levels == pytest.approx([at, above], abs=1e-9)


LINES_GHZ = np.arange(1, 251) / 10


@pytest.mark.parametrize("mask, lowest", [("fcc", -34.0), ("ecc", -48.7)])
@pytest.mark.parametrize("step", [-0.01, 0.01])
def test_flat_spectrum_on_the_lowest_step(mask, lowest, step):
    level = np.full(LINES_GHZ.size, lowest + step)
    assert analysis.margin_db(LINES_GHZ, level, mask) == pytest.approx(-step, abs=1e-9)


@pytest.mark.parametrize("mask, line, limit", [
    ("fcc", 1.0, -34.0), ("fcc", 1.8, -12.0), ("fcc", 3.1, -10.0), ("fcc", 3.2, 0.0), ("fcc", 10.5, 0.0),
    ("fcc", 10.6, -10.0), ("fcc", 20.0, -10.0),
    ("ecc", 1.6, -48.7), ("ecc", 2.7, -43.7), ("ecc", 3.0, -28.7), ("ecc", 3.4, -38.7), ("ecc", 4.5, -28.7),
    ("ecc", 6.0, -28.7), ("ecc", 6.1, 0.0), ("ecc", 8.5, -23.7), ("ecc", 9.0, -23.7), ("ecc", 10.6, -43.7),
    ("ecc", 20.0, -43.7),
])
@pytest.mark.parametrize("step", [-0.01, 0.01])
def test_one_line_at_the_mask(mask, line, limit, step):
    level = np.full(LINES_GHZ.size, -80.0)
    level[np.flatnonzero(np.isclose(LINES_GHZ, line))] = limit + step
    assert analysis.margin_db(LINES_GHZ, level, mask) == pytest.approx(-step, abs=1e-9)


@pytest.mark.parametrize("mask, lines, margin", [
    ("fcc", ((5.0, -2.0), (12.0, -13.0)), 2.0),
    ("fcc", ((5.0, -4.0), (12.0, -13.0)), 3.0),
    ("ecc", ((7.0, -2.0), (9.0, -26.7)), 2.0),
    ("ecc", ((7.0, -4.0), (9.0, -26.7)), 3.0),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_least_of_two_margins(mask, lines, margin, reverse):
    frequency, level = zip(*(lines[::-1] if reverse else lines))
    assert analysis.margin_db(frequency, level, mask) == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("mask, inside, low, high", [("fcc", 5.0, -34.0, -10.0), ("ecc", 7.0, -48.7, -43.7)])
def test_mask_span(mask, inside, low, high):
    outside = analysis.margin_db([0.95, inside, 20.01], [10.0, -1.0, 10.0], mask)
    assert outside == pytest.approx(1.0, abs=1e-9)
    assert analysis.margin_db([0.96, inside], [low + 0.01, -1.0], mask) == pytest.approx(-0.01, abs=1e-9)
    assert analysis.margin_db([inside, 20.0], [-1.0, high + 0.01], mask) == pytest.approx(-0.01, abs=1e-9)


@pytest.mark.parametrize("centre, fcc, ecc", [(7.25, 0.0, 0.0), (9.0, 0.0, -23.7), (2.5, -10.0, -43.7)])
def test_narrow_burst_margins(tmp_path, time, centre, fcc, ecc):
    # The largest line is 0 dB and so is each mask in its band, so a pulse inside the band and
    # under the mask elsewhere reads exactly 0, never more.
    found = run(tmp_path, time, train(time, lambda tau, k: burst(tau, 1e-9, centre * 1e9)))
    assert found["fcc_margin_db"] == pytest.approx(fcc, abs=1e-6)
    assert found["ecc_margin_db"] == pytest.approx(ecc, abs=1e-6)


def test_wide_burst_over_the_ecc_mask(tmp_path, time):
    # 300 ps at 7.25 GHz spills past 6 GHz; the line on the corner takes the stricter level
    found = run(tmp_path, time, train(time, lambda tau, k: burst(tau, 300e-12, 7.25e9)))
    assert found["fcc_margin_db"] == 0
    expected = -28.7 + drop_db(1.25, 300e-12) - drop_db(0.05, 300e-12)
    assert found["ecc_margin_db"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("frequency, level, mask, message", [
    ([5.0], [-1.0], "etsi", "no mask 'etsi'"),
    (None, None, "fcc", "frequencies are not a flat list"),
    ([], [], "fcc", "no lines"),
    ([5.0, 6.0], [-1.0], "fcc", "2 frequencies and 1 levels"),
    ([5.0, 6.0], [-1.0, math.nan], "fcc", "levels hold a value that is no finite number"),
    ([5.0, math.nan], [-1.0, -1.0], "ecc", "frequencies hold a value that is no finite number"),
    ([5.0, "6.O"], [-1.0, -1.0], "ecc", "frequencies are not numbers"),
    ([[5.0, 6.0]], [[-1.0, -1.0]], "ecc", "frequencies are not a flat list"),
    ([0.5, 25.0], [-1.0, -1.0], "ecc", "no line from 0.96 to 20 GHz"),
], ids=["name", "missing", "empty", "mismatched", "nan level", "nan frequency", "garbled", "table",
        "outside"])
def test_bad_lines_fail(frequency, level, mask, message):
    with pytest.raises(analysis.AnalysisError, match=message):
        analysis.margin_db(frequency, level, mask)


@pytest.mark.parametrize("frequency, mask, message", [
    (5.0, "FCC", "no mask 'FCC'"),
    (0.5, "fcc", "the fcc mask sets no limit at 0.5 GHz"),
    (math.nan, "ecc", "no finite number"),
    ("five", "ecc", "not numbers"),
])
def test_bad_mask_frequency_fails(frequency, mask, message):
    with pytest.raises(analysis.AnalysisError, match=message):
        analysis.mask_db(frequency, mask)


# the worst pulse first and last

@pytest.mark.parametrize("odd", [0, COUNT - 1])
def test_smallest_swing(tmp_path, time, odd):
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau) * (0.8 if k == odd else 1)))
    assert found["vpp_min_mv"] == pytest.approx(0.8 * 1.8 * SCALE * 1e3, rel=0.005)


@pytest.mark.parametrize("wide, narrow", [(0, COUNT - 1), (COUNT - 1, 0)])
def test_widest_and_narrowest_envelope(tmp_path, time, wide, narrow):
    fwhm = 1e-9

    def shape(tau, k):
        return burst(tau, fwhm * (1.3 if k == wide else 0.7 if k == narrow else 1), 7e9)

    found = run(tmp_path, time, train(time, shape))
    assert found["fwhm_max_ps"] == pytest.approx(1.3 * fwhm * 1e12, rel=0.01)
    assert found["fwhm_min_ps"] == pytest.approx(0.7 * fwhm * 1e12, rel=0.01)


@pytest.mark.parametrize("odd", [0, COUNT - 1])
def test_smallest_first_lobe(tmp_path, time, odd):
    smaller = (0.15, *LOBES[1:])
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau, smaller if k == odd else LOBES)))
    assert found["polarity"] == 1
    assert found["first_lobe_min"] == pytest.approx(0.15, abs=0.002)


def bump(time, at, top, base=0.9):
    return base + (top - base) * np.exp(-((time - at) / 50e-12) ** 2)


@pytest.mark.parametrize("order", [("qa", "qb"), ("qb", "qa")])
@pytest.mark.parametrize("at", [5e-9, 165e-9])
def test_largest_vce(tmp_path, time, order, at):
    # the higher collector sits on a raised emitter, so the largest vce is not the highest collector
    high, low = order
    npn = {high: (bump(time, at, 1.6), np.full_like(time, 0.2)),
           low: (bump(time, 100e-9, 1.5), np.zeros_like(time))}
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau)), npn=npn)
    assert found["vce_max_v"] == pytest.approx(1.5, abs=0.002)
    npn[high] = (bump(time, at, 1.8), np.full_like(time, 0.2))
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau)), npn=npn)
    assert found["vce_max_v"] == pytest.approx(1.6, abs=0.002)


# power and energy

def supply_current(time, base, peak, fwhm, settling, period=PERIOD):
    current = train(time, lambda tau, k: base + peak * np.exp(-4 * math.log(2) * ((tau - CENTRE) / fwhm) ** 2),
                    period)
    current[time < SETTLING * period] = settling
    return current


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_power_by_hand(tmp_path, time, vdd):
    # 2 mA and a 20 mA pulse of 100 ps FWHM every 10 ns, whose charge is 20 mA x 100 ps x 1.0645;
    # the settling period draws 9 mA, which must not count
    current = supply_current(time, 2e-3, 20e-3, 100e-12, 9e-3)
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau)), vdd=vdd, supply=current)
    charge = 20e-3 * 100e-12 * math.sqrt(math.pi / (4 * math.log(2)))
    power = vdd * (2e-3 + charge / PERIOD) * 1e3
    assert found["power_mw"] == pytest.approx(power, rel=1e-3)
    assert found["energy_pj"] == pytest.approx(power * 10, rel=1e-3)


def test_period_and_count(tmp_path):
    period, count = 5e-9, 8
    time = times(count + SETTLING, period)
    output = train(time, lambda tau, k: burst(tau + CENTRE - 2.5e-9, 300e-12, 7e9), period)
    current = supply_current(time, 2e-3, 0, 1e-12, 2e-3, period)
    path = write(tmp_path / "fast.dat", time, output, supply=current)
    found = analysis.analyse(path, VDD, period_ns=5, periods=count, devices=["q1"], varactors=VARACTORS)
    assert found["fwhm_max_ps"] == pytest.approx(300, rel=0.01)
    assert found["peak_ghz"] == pytest.approx(7.0, abs=1e-9)
    assert found["power_mw"] == pytest.approx(2.4, rel=1e-6)
    assert found["energy_pj"] == pytest.approx(12.0, rel=1e-6)
    with pytest.raises(analysis.AnalysisError, match="shorter than 16 periods of 10 ns"):
        analysis.analyse(path, VDD, devices=["q1"], varactors=VARACTORS)


# a file that ngspice writes

NGSPICE_DECK = """* gaussian burst train written by wrdata
.param period=10n fwhm=300p centre=5n carrier=7g
bp outp 0 v = 0.6 + 0.1 * exp(-2.7725887 * ((time - centre - period * floor(time / period)) / fwhm)^2)
+ * cos(6.2831853 * carrier * (time - centre - period * floor(time / period)))
bn outn 0 v = 1.2 - v(outp)
vsup vdd 0 1.2
rsup vdd 0 600
rc c 0 1k
ic 0 c dc 1.3m
vta ta 0 sin(1.2 0.55 7g)
vtb tb 0 sin(1.2 0.4 7g)
vvtf vtf 0 pwl(0 -1 0.5n -1 0.6n 0.05)
.control
tran 1p 170n 0 2p
let isup = -i(vsup)
let c_q1 = v(c)
let e_q1 = 0 * time
let v_ta = v(ta)
let v_tb = v(tb)
let v_vtf = v(vtf)
set wr_vecnames
wrdata pulse.dat v(outp) v(outn) isup c_q1 e_q1 v_ta v_tb v_vtf
.endc
.end
"""


def test_file_written_by_ngspice(tmp_path):
    (tmp_path / "deck.sp").write_text(NGSPICE_DECK)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = analysis.analyse(tmp_path / "pulse.dat", VDD, devices=["q1"], varactors=VARACTORS)
    half = half_width_ghz(300e-12, 10)
    assert found["fwhm_max_ps"] == pytest.approx(300, rel=0.01)
    assert found["band_low_ghz"] == pytest.approx(7 - half, abs=0.01)
    assert found["band_high_ghz"] == pytest.approx(7 + half, abs=0.01)
    assert found["peak_ghz"] == pytest.approx(7, abs=1e-9)
    assert found["power_mw"] == pytest.approx(2.4, rel=1e-6)
    assert found["vce_max_v"] == pytest.approx(1.3, rel=1e-6)

    # ta peaks at 1.2 + 0.55 V over a gate at 0.05 V; the gate's -1 V in the first half nanosecond
    # (2.75 V across mva) falls before the figure starts
    assert found["varactor_vgs_max_v"] == pytest.approx(1.70, abs=1e-3)


# the command line

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "howspark.analysis", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_line_prints_the_figures(tmp_path, time):
    path = write(tmp_path / "pulse.dat", time, train(time, lambda tau, k: lobes(tau)))
    result = command(path, "--vdd", VDD, "--netlist", ONE_NPN)
    assert result.returncode == 0, result.stderr
    printed = sim.figures(result.stdout)
    assert list(printed) == list(analysis.FIGURES)
    expected = analysis.analyse(path, VDD, devices=["q1"], varactors=VARACTORS)
    for name, value in printed.items():
        assert value == pytest.approx(expected[name], rel=1e-5)


# bad files

def garbled(text):
    lines = text.splitlines()
    lines[500] = lines[500].replace("e-", "e-x", 1)
    return "\n".join(lines)


def ragged(text):
    lines = text.splitlines()
    lines[500] = lines[500].rsplit(None, 1)[0]
    return "\n".join(lines)


def not_a_number(text):
    lines = text.splitlines()
    words = lines[500].split()
    words[3] = "nan"
    lines[500] = " ".join(words)
    return "\n".join(lines)


def headless(text):
    return text.split("\n", 1)[1]


def single_scale(text):
    lines = text.splitlines()
    rows = [line.split() for line in lines]
    return "\n".join(" ".join(row[:1] + row[1::2]) for row in rows)


def backwards(text):
    lines = text.splitlines()
    words = lines[500].split()
    words[::2] = ["0.00000000e+00"] * len(words[::2])
    lines[500] = " ".join(words)
    return "\n".join(lines)


def narrow(text):
    lines = text.splitlines()
    return "\n".join(lines[:1] + [line.rsplit(None, 1)[0] for line in lines[1:]])


def renamed(old, new):
    return lambda text: text.replace(old, new, 1)


def in_last_column(value):
    def change(text):
        lines = text.splitlines()
        lines[500] = lines[500].rsplit(None, 1)[0] + " " + value
        return "\n".join(lines)
    return change


def shifted(text):
    lines = text.splitlines()
    words = lines[500].split()
    words[2] = "1.00000000e-09"
    lines[500] = " ".join(words)
    return "\n".join(lines)


BAD_FILES = [
    (lambda text: None, "no such file"),
    (lambda text: "", "empty file"),
    (lambda text: "\n\n  \n", "empty file"),
    (lambda text: text.split("\n", 2)[0] + "\n", "fewer than 2 rows"),
    (garbled, "cannot read the data"),
    (ragged, "cannot read the data"),
    (not_a_number, "no finite number"),
    (headless, "no header"),
    (single_scale, "not pairs of time"),
    (renamed("isup", "i(vsup)"), "the vectors are"),
    (renamed("v(outn)", "v(outm)"), "the vectors are"),
    (renamed("e_q1", "e_q2"), "the vectors are"),
    (shifted, "time columns disagree"),
    (lambda text: text.replace("e_q1", "c_q1 ", 1), "written twice"),
    (backwards, "time runs backwards after data row 499"),
    (narrow, "the header names 16 columns, the rows hold 15"),
    (in_last_column("1.0O000000e-01"), "cannot read the data"),
    (in_last_column("nan"), "no finite number"),
    (renamed("v_ta", "vta"), "the vectors are"),
]
BAD_NAMES = ["missing", "empty", "blank", "header only", "garbled", "ragged", "nan", "no header", "single scale",
             "supply name", "output name", "unpaired emitter", "time columns",
             "twice", "backwards", "narrow", "garbled varactor net", "nan varactor net",
             "net name"]


def bad_file(tmp_path, time, change):
    good = write(tmp_path / "good.dat", time[:2000], np.zeros(2000)).read_text()
    path = tmp_path / "bad.dat"
    text = change(good)
    if text is not None:
        path.write_text(text)
    return path


@pytest.mark.parametrize("change, message", BAD_FILES, ids=BAD_NAMES)
def test_bad_file_fails(tmp_path, time, capsys, change, message):
    path = bad_file(tmp_path, time, change)
    assert analysis.main([str(path), "--vdd", str(VDD), "--netlist", str(ONE_NPN)]) != 0
    out, error = capsys.readouterr()
    assert out == ""
    assert len(error.strip().splitlines()) == 1
    assert f"{path}: " in error
    assert message in error


# a new process for a few, since the module's start-up and exit status are part of the command line
@pytest.mark.parametrize("change, message", [BAD_FILES[0], BAD_FILES[1], BAD_FILES[4]],
                         ids=["missing", "empty", "garbled"])
def test_bad_file_fails_from_the_command_line(tmp_path, time, change, message):
    path = bad_file(tmp_path, time, change)
    result = command(path, "--vdd", VDD, "--netlist", ONE_NPN)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert f"{path}: {message}" in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.parametrize("case, message", [
    ("short", "shorter than 16 periods"),
    ("flat", "pulse 1 is flat"),
    ("cut", "pulse 1 is not over within its period"),
    ("drawn", "mean supply current is -3 mA"),
])
def test_unusable_waveform_fails(tmp_path, time, capsys, case, message):
    output = train(time, lambda tau, k: lobes(tau))
    supply = None
    if case == "short":
        keep = time < 150e-9
        time, output = time[keep], output[keep]
    elif case == "flat":
        output = np.zeros_like(time)
    elif case == "cut":
        output = train(time, lambda tau, k: burst(tau + CENTRE, 300e-12, 7e9))
    elif case == "drawn":
        supply = np.full_like(time, -3e-3)
    path = write(tmp_path / "pulse.dat", time, output, supply=supply)
    assert analysis.main([str(path), "--vdd", str(VDD), "--netlist", str(ONE_NPN)]) != 0
    out, error = capsys.readouterr()
    assert out == ""
    assert f"{path}: " in error
    assert message in error


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_bad_supply_voltage_fails(tmp_path, time, vdd):
    path = write(tmp_path / "pulse.dat", time, train(time, lambda tau, k: lobes(tau)))
    with pytest.raises(analysis.AnalysisError, match="vdd"):
        analysis.analyse(path, vdd, devices=["q1"], varactors=VARACTORS)


# the npn13G2 columns against the netlist

TWO_NPN = ROOT / "tests" / "cases" / "analysis_two_npn.spice"


def two_npn(time, higher):
    """Collectors of q1 and q2, the one named higher reaching 1.268 V and the other 1.028 V."""
    other = "q2" if higher == "q1" else "q1"
    return {higher: (bump(time, 100e-9, 1.268), np.zeros_like(time)),
            other: (bump(time, 100e-9, 1.028), np.zeros_like(time))}


def test_netlist_devices_are_read():
    assert analysis.netlist_devices(ONE_NPN) == ["q1"]
    assert analysis.netlist_devices(TWO_NPN) == ["q1", "q2"]


@pytest.mark.parametrize("higher", ["q1", "q2"])
def test_both_devices_give_the_larger_vce(tmp_path, time, higher):
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau)), npn=two_npn(time, higher))
    assert found["vce_max_v"] == pytest.approx(1.268, abs=0.002)


@pytest.mark.parametrize("higher", ["q1", "q2"])
def test_file_without_a_device_of_the_netlist_fails(tmp_path, time, capsys, higher):
    # the file keeps only the lower device, which alone would read 1.028 V
    npn = two_npn(time, higher)
    del npn[higher]
    path = write(tmp_path / "pulse.dat", time, train(time, lambda tau, k: lobes(tau)), npn=npn)
    assert analysis.main([str(path), "--vdd", str(VDD), "--netlist", str(TWO_NPN)]) == 2
    out, error = capsys.readouterr()
    assert out == ""
    assert f"no c_/e_ columns of {higher}, which the netlist holds" in error


def test_file_with_a_device_the_netlist_lacks_fails(tmp_path, time):
    path = write(tmp_path / "pulse.dat", time, train(time, lambda tau, k: lobes(tau)), npn=two_npn(time, "q1"))
    with pytest.raises(analysis.AnalysisError, match="columns of q2, which is no npn13G2 of the netlist"):
        analysis.analyse(path, VDD, devices=["q1"], varactors=VARACTORS)
    with pytest.raises(analysis.AnalysisError, match="no npn13G2 named"):
        analysis.analyse(path, VDD, devices=[], varactors=VARACTORS)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read (No such file or directory)"),
    ("* nothing\n", "no .subckt uwb_pulser"),
    (".subckt uwb_pulser a b\nXQ1 a b 0 0 npn13G2\n", "has no .ends"),
    (".subckt uwb_pulser a b\nR1 a b 1k\n.ends\n", "holds no npn13G2"),
    (".subckt uwb_pulser a b\nXQ1 npn13G2\n.ends\n", "names no nets"),
    (".subckt uwb_pulser a b\nXQ1 a b 0 0 npn13G2\n.ends\n", "0 inductor3 instances"),
    (".subckt uwb_pulser a b\nXQ1 a b 0 0 npn13G2\nXL1 ta vdd tb vss inductor3\n"
     "XMVA ta vtf vdd ta sg13_lv_pmos\n.ends\n", "XMVA on the tank has D G S B on ta vtf vdd ta"),
], ids=["missing", "no cell", "cut", "no npn", "garbled", "no tank", "no varactor"])
def test_bad_netlist_fails(tmp_path, time, capsys, text, message):
    path = write(tmp_path / "pulse.dat", time, train(time, lambda tau, k: lobes(tau)))
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    assert analysis.main([str(path), "--vdd", str(VDD), "--netlist", str(netlist)]) == 2
    out, error = capsys.readouterr()
    assert out == ""
    assert message in error


def test_npn_inside_a_subcircuit_fails():
    with pytest.raises(analysis.AnalysisError, match="XP of uwb_pulser holds npn13G2 devices inside .subckt pair"):
        analysis.netlist_devices(ROOT / "tests" / "cases" / "analysis_nested_npn.spice")


def test_stdout_that_cannot_be_written_fails(tmp_path, time):
    path = write(tmp_path / "pulse.dat", time, train(time, lambda tau, k: lobes(tau)))
    with open("/dev/full", "w") as full:
        result = subprocess.run([sys.executable, "-m", "howspark.analysis", str(path), "--vdd", str(VDD),
                                 "--netlist", str(ONE_NPN)], cwd=ROOT, stdout=full, stderr=subprocess.PIPE,
                                text=True, timeout=120)
    assert result.returncode == 2
    assert result.stderr.strip() == "analysis: error: cannot write to standard output (No space left on device)"


# the varactors' |VGS|

def plateau(time, start, top, base=1.2, length=0.5e-9):
    return np.where((time >= start) & (time <= start + length), top, base)


def tank_nets(time, higher, top=1.8, other=1.6, gate=0.05):
    """ta and tb, the wells of mva and mvb, the one named higher reaching top and the other other, over vtf."""
    lower = "tb" if higher == "ta" else "ta"
    return {higher: plateau(time, 100e-9, top), lower: plateau(time, 60e-9, other), "vtf": np.full_like(time, gate)}


@pytest.mark.parametrize("higher", ["ta", "tb"])
def test_larger_vgs_of_either_varactor(tmp_path, time, higher):
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau)), nets=tank_nets(time, higher))
    assert found["varactor_vgs_max_v"] == pytest.approx(1.75, abs=1e-9)


def test_gate_above_the_well_counts_by_its_size(tmp_path, time):
    # vtf at 1.2 V over ta pulled to -0.45 V: VGS = +1.65 V, above the 0.6 V the other way on tb
    nets = {"ta": plateau(time, 80e-9, -0.45), "tb": plateau(time, 120e-9, 1.8), "vtf": np.full_like(time, 1.2)}
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau)), nets=nets)
    assert found["varactor_vgs_max_v"] == pytest.approx(1.65, abs=1e-9)


@pytest.mark.parametrize("start, expected", [(0.4e-9, 1.15), (1.0e-9, 2.45)])
def test_first_nanosecond_is_left_out(tmp_path, time, start, expected):
    nets = tank_nets(time, "ta", top=1.2, other=1.2)
    nets["ta"] = plateau(time, start, 2.5)
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau)), nets=nets)
    assert found["varactor_vgs_max_v"] == pytest.approx(expected, abs=1e-9)


OWN_ROWS = ("short_varactor_vgs", "low_varactor_vgs", "high_varactor_vgs")


@pytest.mark.parametrize("top, missed", [(1.649, []), (1.651, list(OWN_ROWS))])
def test_own_rows_either_side_of_their_limit(tmp_path, time, top, missed):
    rows = bench.limits(OWN_ROWS, ROOT / "signoff" / "pulser.toml")
    assert set(rows.values()) == {("varactor_vgs_max_v", None, 1.65)}
    nets = tank_nets(time, "tb", top=top + 0.05, other=1.3)
    found = run(tmp_path, time, train(time, lambda tau, k: lobes(tau)), nets=nets)
    assert bench.meets(found, rows) == missed


@pytest.mark.parametrize("net, role", [("vtf", "the gate of mva"), ("tb", "the well of mvb")])
def test_file_without_a_varactor_terminal_fails(tmp_path, time, capsys, net, role):
    # without tb the figure would read 1.55 V from mva alone
    nets = tank_nets(time, "tb")
    del nets[net]
    path = write(tmp_path / "pulse.dat", time, train(time, lambda tau, k: lobes(tau)), nets=nets)
    assert analysis.main([str(path), "--vdd", str(VDD), "--netlist", str(ONE_NPN)]) == 2
    out, error = capsys.readouterr()
    assert out == ""
    assert f"no v_ column of {net} ({role}), which the netlist holds" in error


def test_file_with_a_net_that_is_no_varactor_terminal_fails(tmp_path, time):
    nets = {**tank_nets(time, "ta"), "tail": np.zeros_like(time)}
    path = write(tmp_path / "pulse.dat", time, train(time, lambda tau, k: lobes(tau)), nets=nets)
    with pytest.raises(analysis.AnalysisError, match="v_ columns of tail, which is no varactor terminal"):
        analysis.analyse(path, VDD, devices=["q1"], varactors=VARACTORS)
    with pytest.raises(analysis.AnalysisError, match="no varactor named"):
        analysis.analyse(path, VDD, devices=["q1"], varactors=[])


def test_netlist_varactors_are_read():
    assert analysis.netlist_varactors(ONE_NPN) == VARACTORS
