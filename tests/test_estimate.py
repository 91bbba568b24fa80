"""Tests of the estimate check on written values.csv files and a cut-down pulser netlist."""

import csv
import math
import re
from pathlib import Path

import pytest

from howspark import netlist as reader
from howspark import spiral
from howspark.checks import estimate

NETLIST = Path(__file__).parent / "cases" / "estimate_pulser.spice"
THREE_CORNERS = Path(__file__).parent / "cases" / "estimate_corners.toml"
INDUCTANCE = spiral.inductance(8e-6, 3e-6, 161e-6, 2)
RATIO = 1.05
CORNERS = ("tt", "slow", "fast")
# the corners differ enough that a swap of two of them moves every estimate well past its window
CAPS = {"tt": 300.0, "slow": 400.0, "fast": 220.0}
FWHMS = {"tt": 1200.0, "slow": 1500.0, "fast": 900.0}
VDD = {"tt": 1.2, "slow": 1.08, "fast": 1.32}
BENCHES = {"short": CORNERS, "long_low": CORNERS, "long_high": CORNERS, "short_high": ("tt",)}
BANDS = {"long_low": "low", "long_high": "high"}
UNITS = {"peak": "GHz", "tank_cap": "fF", "vtune": "V", "band_low": "GHz", "band_high": "GHz", "fwhm_max": "ps"}
LINE = re.compile(r"(\S+) +(\S+) +(peak|bandwidth) +vtune +(-?[\d.]+) V +measured +([\d.]+) GHz +"
                  r"estimate +([\d.]+) GHz +ratio ([\d.]+) +window ([\d.]+) to ([\d.]+) +(pass|FAIL)")


@pytest.fixture(autouse=True)
def locked_corners_only(monkeypatch, tmp_path_factory):
    """The figures below are written at the locked corners with nothing listed open; the corners
    that signoff/pulser.toml adds and the open list have tests of their own."""
    monkeypatch.setattr(estimate, "CONFIG", THREE_CORNERS)
    empty = tmp_path_factory.mktemp("pending") / "pending"
    empty.write_text("# nothing open\n")
    monkeypatch.setattr(estimate, "PENDING", empty)


def peak(cap):
    return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * cap * 1e-15)) / 1e9


def gaussian(fwhm):
    return 1.137 / (fwhm / 1e3)


def design():
    """{(row, corner): value} of a clean design whose estimates are all 1.05 times the measured figure."""
    values = {}
    for bench, corners in BENCHES.items():
        high = bench.endswith("high")
        for corner in corners:
            cap = CAPS[corner] * (0.72 if high else 1.0)
            centre = peak(cap) / RATIO
            values[f"{bench}_peak", corner] = centre
            values[f"{bench}_tank_cap", corner] = cap
            values[f"{bench}_vtune", corner] = 31 / 32 * VDD[corner] if high else 0.0
            if bench in BANDS:
                fwhm = FWHMS[corner] * (0.8 if high else 1.0)
                set_band(values, bench, corner, gaussian(fwhm) / RATIO, fwhm)
    return values


def set_band(values, bench, corner, width, fwhm=None):
    prefix = BANDS.get(bench, bench)
    centre = values[f"{bench}_peak", corner]
    values[f"{prefix}_band_low", corner] = centre - width / 2
    values[f"{prefix}_band_high", corner] = centre + width / 2
    if fwhm is not None:
        values[f"{prefix}_fwhm_max", corner] = fwhm


def unit(row):
    return next(unit for suffix, unit in UNITS.items() if row.endswith(suffix))


def write(folder, values, netlist="schematic", extra=(), name="values.csv"):
    path = folder / name
    with path.open("w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerow(["low_vpp", "tt", 412.0, "mV", netlist])
        for (row, corner), value in values.items():
            table.writerow([row, corner, value, unit(row), netlist])
        # mismatch samples, far off, which the check ignores
        table.writerow(["long_low_peak", "tt sample 3", 99.0, "GHz", netlist])
        table.writerow(["long_low_tank_cap", "tt sample 3", "", "fF", netlist])
        table.writerows(extra)
    return path


def record(values, netlist):
    """The digest of netlist recorded for every bench and corner beside values, as the pulse benches write it."""
    for bench, corners in BENCHES.items():
        for corner in corners:
            folder = Path(values).parent / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            reader.record_digest(folder, netlist)


def run(capsys, values, *options, netlist=NETLIST, recorded=True):
    if recorded and Path(netlist).is_file():
        record(values, netlist)
    code = estimate.main([str(values), "--netlist", str(netlist), *options])
    out, err = capsys.readouterr()
    return code, out, err


def comparisons(out):
    found = {}
    for line in out.splitlines():
        match = LINE.fullmatch(line)
        if match:
            bench, corner, what = match.group(1, 2, 3)
            found[bench, corner, what] = match
    return found


def failed(out):
    return sorted(key for key, match in comparisons(out).items() if match.group(10) == "FAIL")


# clean design

def test_clean_design_passes(tmp_path, capsys):
    code, out, err = run(capsys, write(tmp_path, design()))
    assert code == 0, out + err
    lines = out.splitlines()
    assert lines[0].startswith("estimate: L1 + L2 = 1.367 nH from XL1 (w=8u s=3u d=161u nr_r=2)")
    assert lines[-1] == "estimate: PASS"
    assert len(lines) == 1 + 16 + 1
    assert all(LINE.fullmatch(line) for line in lines[1:-1])
    found = comparisons(out)
    assert len(found) == 16
    assert not [key for key in found if key[0].startswith("short") and key[2] == "bandwidth"]
    assert [key for key in found if key[0] == "short_high"] == [("short_high", "tt", "peak")]
    for match in found.values():
        assert float(match.group(7)) == pytest.approx(RATIO, abs=0.002)
        assert match.group(10) == "pass"


def test_comparison_line(tmp_path, capsys):
    code, out, _ = run(capsys, write(tmp_path, design()))
    assert code == 0
    line = next(line for line in out.splitlines() if line.startswith("long_high  slow  bandwidth"))
    bench, corner, what, vtune, measured, estimated, ratio, low, high, verdict = LINE.fullmatch(line).groups()
    assert (bench, corner, what, verdict) == ("long_high", "slow", "bandwidth", "pass")
    assert float(vtune) == pytest.approx(1.046, abs=1e-3)
    assert float(estimated) == pytest.approx(1.137 / 1.2, abs=1e-3)
    assert float(measured) == pytest.approx(1.137 / 1.2 / RATIO, abs=1e-3)
    assert float(ratio) == pytest.approx(RATIO, abs=1e-3)
    assert (low, high) == (f"{1 / estimate.BAND_WINDOW:.3f}", f"{estimate.BAND_WINDOW:.3f}")


def test_peak_estimate_by_hand(tmp_path, capsys):
    # L1 + L2 of w = 8 um, s = 3 um, d = 161 um, 2 turns (Mohan et al., octagon, with the
    # model's c1 of 0.981 fitted to the EM solve):
    #   d_out = 161 + 2 * 2 * 8 + 2 * 1 * 3 = 199 um, d_avg = 180 um, rho = 38 / 360 = 0.105556
    #   L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)
    #     = 4 pi 1e-7 * 4 * 180e-6 * 0.981 / 2 * (ln(21.6947) + 0 + 0.19 * 0.011142)
    #     = 4.43794e-10 * 3.079187 = 1.36652 nH
    # f = 1 / (2 pi sqrt(1.36652e-9 * 300e-15)) = 1 / (2 pi * 2.02474e-11) = 7.8605 GHz
    values = design()
    values["long_low_peak", "tt"] = 7.5
    code, out, _ = run(capsys, write(tmp_path, values))
    assert code == 0
    match = comparisons(out)["long_low", "tt", "peak"]
    assert float(match.group(5)) == 7.5
    assert float(match.group(6)) == pytest.approx(7.8605, abs=1e-3)
    assert float(match.group(7)) == pytest.approx(7.8605 / 7.5, abs=1e-3)


# a factor 2 in one input

def scale_band(values, bench, corner, factor):
    prefix = BANDS[bench]
    width = values[f"{prefix}_band_high", corner] - values[f"{prefix}_band_low", corner]
    set_band(values, bench, corner, width * factor)


@pytest.mark.parametrize("factor", [2.0, 0.5])
@pytest.mark.parametrize("bench, corner, what, plant", [
    ("short", "slow", "peak", "tank_cap"),
    ("short_high", "tt", "peak", "tank_cap"),
    ("long_high", "fast", "peak", "tank_cap"),
    ("short", "tt", "peak", "peak"),
    ("long_low", "fast", "peak", "peak"),
    ("long_low", "tt", "bandwidth", "band"),
    ("long_high", "slow", "bandwidth", "band"),
    ("long_low", "slow", "bandwidth", "fwhm_max"),
    ("long_high", "tt", "bandwidth", "fwhm_max"),
])
def test_factor_two_in_one_input_fails(bench, corner, what, plant, factor, tmp_path, capsys):
    values = design()
    if plant == "band":
        scale_band(values, bench, corner, factor)
    elif plant == "fwhm_max":
        values[f"{BANDS[bench]}_fwhm_max", corner] *= factor
    else:
        values[f"{bench}_{plant}", corner] *= factor
    code, out, _ = run(capsys, write(tmp_path, values))
    assert code == 1, out
    assert failed(out) == [(bench, corner, what)]
    assert out.splitlines()[-1] == "estimate: FAIL (1 of 16 comparisons outside their window)"


# pulse shapes

def test_short_pulse_band_is_not_compared_on_a_short_bench(tmp_path, capsys):
    # a real short pulse's band is 1.48 times the Gaussian estimate
    values = design()
    for corner in CORNERS:
        values["short_fwhm_max", corner] = 300.0
        set_band(values, "short", corner, 1.48 * gaussian(300.0))
    code, out, _ = run(capsys, write(tmp_path, values))
    assert code == 0, out
    assert ("short", "tt", "bandwidth") not in comparisons(out)


@pytest.mark.parametrize("bench", ["long_low", "long_high"])
@pytest.mark.parametrize("shape", [1.48, 0.58])
def test_pulse_shape_on_a_long_bench_fails(bench, shape, tmp_path, capsys):
    # 1.48: a short pulse's band over the Gaussian estimate; 0.58: a one-sided exponential burst's
    values = design()
    fwhm = values[f"{BANDS[bench]}_fwhm_max", "tt"]
    set_band(values, bench, "tt", shape * gaussian(fwhm))
    code, out, _ = run(capsys, write(tmp_path, values))
    assert code == 1, out
    assert failed(out) == [(bench, "tt", "bandwidth")]
    assert float(comparisons(out)[bench, "tt", "bandwidth"].group(7)) == pytest.approx(1 / shape, abs=1e-3)


# corners paired by name

@pytest.mark.parametrize("row", ["long_high_tank_cap", "long_high_peak", "high_fwhm_max"])
def test_swapped_corners_fail(row, tmp_path, capsys):
    values = design()
    values[row, "slow"], values[row, "fast"] = values[row, "fast"], values[row, "slow"]
    code, out, _ = run(capsys, write(tmp_path, values))
    assert code == 1, out
    what = "bandwidth" if "fwhm" in row else "peak"
    assert failed(out) == [("long_high", "fast", what), ("long_high", "slow", what)]


def test_line_order_does_not_matter(tmp_path, capsys):
    values = design()
    values["long_low_tank_cap", "fast"] *= 2
    forward = run(capsys, write(tmp_path, values, name="forward.csv"))
    backward = run(capsys, write(tmp_path, dict(reversed(list(values.items()))), name="backward.csv"))
    assert forward[0] == backward[0] == 1
    assert forward[1].splitlines()[1:] == backward[1].splitlines()[1:]


# window edges

@pytest.mark.parametrize("what, window", [("peak", estimate.PEAK_WINDOW), ("bandwidth", estimate.BAND_WINDOW)])
@pytest.mark.parametrize("ratio, code", [(0.99, 0), (1.01, 1)])
@pytest.mark.parametrize("side", ["above", "below"])
def test_window_edge(what, window, ratio, code, side, tmp_path, capsys):
    target = window * ratio if side == "above" else 1 / (window * ratio)
    values = design()
    if what == "peak":
        values["long_low_peak", "slow"] = peak(values["long_low_tank_cap", "slow"]) / target
    else:
        set_band(values, "long_low", "slow", gaussian(values["low_fwhm_max", "slow"]) / target)
    result, out, _ = run(capsys, write(tmp_path, values))
    assert result == code, out
    assert float(comparisons(out)["long_low", "slow", what].group(7)) == pytest.approx(target, abs=2e-3)
    assert failed(out) == ([("long_low", "slow", what)] if code else [])


@pytest.mark.parametrize("ratio, window, inputs, factor", [
    (estimate.PEAK_RATIO_TT, estimate.PEAK_WINDOW, "peak", 2.0),
    (estimate.PEAK_RATIO_TT, estimate.PEAK_WINDOW, "tank cap or L1 + L2", math.sqrt(2)),
    (estimate.BAND_RATIO_TT, estimate.BAND_WINDOW, "band or FWHM", 2.0),
])
def test_window_holds_the_tt_ratio_and_rejects_an_error(ratio, window, inputs, factor):
    assert 1 / window <= ratio <= window
    assert not 1 / window <= ratio * factor <= window, inputs
    assert not 1 / window <= ratio / factor <= window, inputs


@pytest.mark.parametrize("shape", [1.48, 0.58])
def test_band_window_rejects_the_other_pulse_shapes(shape):
    # a long bench whose band is the short pulse's 1.48 or an exponential burst's 0.58 times the estimate
    assert not 1 / estimate.BAND_WINDOW <= 1 / shape <= estimate.BAND_WINDOW


# figures of the chosen netlist

def test_extracted_figures_are_read_with_kind(tmp_path, capsys):
    path = write(tmp_path, design(), netlist="layout")
    code, out, err = run(capsys, path)
    assert code == 2
    assert "no schematic figure of row short_peak (it has extracted ones; see --kind)" in err
    code, out, _ = run(capsys, path, "--kind", "extracted")
    assert code == 0, out
    assert "extracted figures of" in out.splitlines()[0]


def test_other_netlist_figures_are_ignored(tmp_path, capsys):
    wrong = [["long_low_peak", "tt", 3.0, "GHz", "layout"], ["low_fwhm_max", "slow", 20.0, "ps", "layout"]]
    code, out, _ = run(capsys, write(tmp_path, design(), extra=wrong))
    assert code == 0, out


VARACTORS = ("XMVA ta vtf ta ta sg13_lv_pmos w=2u l=0.2u ng=1 m=58 rfmode=1\n"
             "XMVB tb vtf tb tb sg13_lv_pmos w=2u l=0.2u ng=1 m=58 rfmode=1\n")


def test_netlist_sizes_in_exponents(tmp_path, capsys):
    netlist = tmp_path / "uwb_pulser.spice"
    netlist.write_text(".subckt uwb_pulser vdd vss\n"
                       "XL1 ta vdd tb vss inductor3 w=8e-6 s=3e-6 d=161e-6 nr_r=2\n" + VARACTORS + ".ends\n")
    code, out, _ = run(capsys, write(tmp_path, design()), netlist=netlist)
    assert code == 0, out
    assert "L1 + L2 = 1.367 nH from XL1 (w=8e-6 s=3e-6 d=161e-6 nr_r=2)" in out


def solve_larger(tmp_path, monkeypatch):
    """The committed EM table with the pulser's rows repeated at twice its diameter, as if `make em` had
    solved that spiral, so that the model answers there."""
    from howspark import em

    lines = spiral.EM_TABLE.read_text().splitlines()
    lines = [line + "; larger: w = 8 um, s = 3 um, d = 322 um, 2 turns" if em.SIZES.match(line[2:]) else line
             for line in lines]
    lines += [line.replace("pulser,", "larger,", 1) for line in lines if line.startswith("pulser,")]
    path = tmp_path / "spiral_em.csv"
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(spiral, "EM_TABLE", path)


def test_larger_spiral_in_the_netlist_fails(tmp_path, capsys, monkeypatch):
    solve_larger(tmp_path, monkeypatch)
    netlist = tmp_path / "uwb_pulser.spice"
    netlist.write_text(NETLIST.read_text().replace("d=161u", "d=322u"))
    code, out, _ = run(capsys, write(tmp_path, design()), netlist=netlist)
    assert code == 1
    assert len(failed(out)) == 10


def test_unsolved_spiral_in_the_netlist_cannot_be_estimated(tmp_path, capsys):
    netlist = netlist_from(tmp_path, NETLIST.read_text().replace("d=161u", "d=322u"))
    expect_error(capsys, write(tmp_path, design()), "d = 322 um, 2 turns lies outside what the EM table",
                 netlist=netlist)
    expect_error(capsys, write(tmp_path, design()), "`make em`", netlist=netlist)


# input the check cannot read

def without(values, row, corners=CORNERS):
    return {key: value for key, value in values.items() if not (key[0] == row and key[1] in corners)}


def expect_error(capsys, path, text, *options, netlist=NETLIST):
    code, out, err = run(capsys, path, *options, netlist=netlist)
    assert code == 2, out + err
    assert text in err, err
    assert err.splitlines()[-1].startswith("estimate: cannot run (")
    assert "Traceback" not in err
    assert "PASS" not in out and "FAIL" not in out


@pytest.mark.parametrize("row", ["long_high_vtune", "short_high_tank_cap", "high_fwhm_max", "low_band_low",
                                 "short_peak"])
def test_missing_row(row, tmp_path, capsys):
    path = write(tmp_path, without(design(), row))
    expect_error(capsys, path, f"{path}: no schematic figure of row {row}")


def test_missing_corner(tmp_path, capsys):
    path = write(tmp_path, without(design(), "short_tank_cap", ["slow"]))
    expect_error(capsys, path, f"{path}: row short_tank_cap has no schematic figure at slow")


def test_corner_where_a_bench_ran_is_required(tmp_path, capsys):
    # short_high runs at tt only, but a figure at slow makes slow one of its corners
    values = design()
    values["short_high_tank_cap", "slow"] = 300.0
    path = write(tmp_path, values)
    expect_error(capsys, path, "row short_high_peak has no schematic figure at slow")
    expect_error(capsys, path, "row short_high_vtune has no schematic figure at slow")


def test_whole_corner_missing(tmp_path, capsys):
    values = {key: value for key, value in design().items() if key[1] != "fast"}
    path = write(tmp_path, values)
    expect_error(capsys, path, "row long_low_peak has no schematic figure at fast")


@pytest.mark.parametrize("text", ["seven", "7.3 GHz", "nan", "inf", ""])
def test_garbled_value(text, tmp_path, capsys):
    path = write(tmp_path, design(), extra=[["long_low_peak", "fast", text, "GHz", "schematic"]])
    expect_error(capsys, path, f"long_low_peak at fast has the value {text!r}, which is not a finite number")


@pytest.mark.parametrize("row, value", [("long_low_tank_cap", 0.0), ("high_fwhm_max", -900.0),
                                        ("short_peak", -7.0)])
def test_value_not_above_zero(row, value, tmp_path, capsys):
    values = design()
    values[row, "tt"] = value
    expect_error(capsys, write(tmp_path, values), f"{row} at tt is {value:g} {unit(row)}, not above zero")


def test_vtune_of_code_0_may_be_zero_or_just_below(tmp_path, capsys):
    values = design()
    values["short_vtune", "slow"] = -1e-6
    code, out, _ = run(capsys, write(tmp_path, values))
    assert code == 0, out


def test_band_edges_out_of_order(tmp_path, capsys):
    values = design()
    low, high = values["low_band_low", "tt"], values["low_band_high", "tt"]
    values["low_band_low", "tt"], values["low_band_high", "tt"] = high, low
    expect_error(capsys, write(tmp_path, values), "low_band_high (")


def test_wrong_unit(tmp_path, capsys):
    path = write(tmp_path, design(), extra=[["long_low_tank_cap", "fast", 0.22, "pF", "schematic"]])
    expect_error(capsys, path, "long_low_tank_cap is in 'pF', where the check reads fF")


def test_two_values_at_one_corner(tmp_path, capsys):
    values = design()
    again = ["short_peak", "tt", values["short_peak", "tt"] * 1.01, "GHz", "schematic"]
    path = write(tmp_path, values, extra=[again])
    expect_error(capsys, path, "short_peak at tt is both")


def test_repeated_equal_value_is_read_once(tmp_path, capsys):
    values = design()
    again = ["short_peak", "tt", values["short_peak", "tt"], "GHz", "schematic"]
    code, out, _ = run(capsys, write(tmp_path, values, extra=[again]))
    assert code == 0, out


@pytest.mark.parametrize("where", ["tt vdd=1.1", "typical, mean of 30 samples"])
def test_unknown_place(where, tmp_path, capsys):
    path = write(tmp_path, design(), extra=[["short_peak", where, 7.0, "GHz", "schematic"]])
    expect_error(capsys, path, f"short_peak is at {where!r}, which is neither a corner nor a mismatch sample")


def test_unknown_netlist(tmp_path, capsys):
    path = write(tmp_path, design(), extra=[["short_peak", "tt", 7.0, "GHz", "configured"]])
    expect_error(capsys, path, "short_peak is from netlist 'configured', neither schematic nor layout")


def test_missing_column(tmp_path, capsys):
    path = write(tmp_path, design())
    path.write_text("\n".join(line.rsplit(",", 1)[0] for line in path.read_text().splitlines()) + "\n")
    expect_error(capsys, path, "the header row,where,value,unit has no column netlist")


def test_short_line(tmp_path, capsys):
    path = write(tmp_path, design())
    path.write_text(path.read_text() + "short_peak,tt,7.0\n")
    expect_error(capsys, path, "fields where the header has 5")


def test_header_only(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    expect_error(capsys, path, "no schematic figure of row short_peak")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_file(text, tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(text)
    expect_error(capsys, path, f"{path}: empty file")


def test_missing_file(tmp_path, capsys):
    path = tmp_path / "values.csv"
    expect_error(capsys, path, f"{path}: no such file")
    expect_error(capsys, tmp_path, f"{tmp_path}: not a file")


def test_binary_file(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_bytes(b"row,where\xff\xfe\x00")
    expect_error(capsys, path, "not a text file")


# netlists without one readable inductor3

def netlist_from(tmp_path, text):
    path = tmp_path / "uwb_pulser.spice"
    path.write_text(text)
    return path


def test_netlist_without_inductor3(tmp_path, capsys):
    netlist = netlist_from(tmp_path, "\n".join(line for line in NETLIST.read_text().splitlines()
                                               if not line.startswith(("XL1 ta", "+ w="))))
    expect_error(capsys, write(tmp_path, design()),
                 f"{netlist}: 0 inductor3 instances in .subckt uwb_pulser (none)", netlist=netlist)


def test_inductor3_of_another_cell_is_not_read(tmp_path, capsys):
    netlist = netlist_from(tmp_path, ".subckt spiral_ct LA LC LB sub\n"
                                     "XL1 LA LC LB sub inductor3 w=8u s=3u d=161u nr_r=2\n.ends\n"
                                     ".subckt uwb_pulser vdd vss\nXR2 ta tb vss rppd w=2e-6 l=1e-6\n.ends\n")
    expect_error(capsys, write(tmp_path, design()), "0 inductor3 instances in .subckt uwb_pulser", netlist=netlist)


def test_netlist_with_two_inductor3(tmp_path, capsys):
    text = NETLIST.read_text().replace("XR2 ", "XL2 ta vdd tb vss inductor3 w=8u s=3u d=161u nr_r=2\nXR2 ")
    netlist = netlist_from(tmp_path, text)
    expect_error(capsys, write(tmp_path, design()), "2 inductor3 instances in .subckt uwb_pulser (XL1, XL2)",
                 netlist=netlist)


def test_netlist_without_the_pulser(tmp_path, capsys):
    netlist = netlist_from(tmp_path, "XL1 ta vdd tb vss inductor3 w=8u s=3u d=161u nr_r=2\n")
    expect_error(capsys, write(tmp_path, design()), f"{netlist}: no .subckt uwb_pulser", netlist=netlist)


@pytest.mark.parametrize("sizes, text", [
    ("w=8u s=3u d=161u", "XL1 has no nr_r"),
    ("w=8u s=3u d={dia} nr_r=2", "d of XL1: '{dia}' is not a number"),
    ("w=8x s=3u d=161u nr_r=2", "w of XL1: '8x' has an unknown unit"),
    ("w=8u s=3u d=161u nr_r=2.5", "nr_r = 2.5 must be a whole number"),
    ("w=8u s=0 d=161u nr_r=2", "s = 0.0 is not above zero"),
])
def test_netlist_with_unreadable_sizes(sizes, text, tmp_path, capsys):
    netlist = netlist_from(tmp_path, f".subckt uwb_pulser vdd vss\nXL1 ta vdd tb vss inductor3 {sizes}\n.ends\n")
    expect_error(capsys, write(tmp_path, design()), text, netlist=netlist)


def test_missing_netlist_and_row_are_both_reported(tmp_path, capsys):
    path = write(tmp_path, without(design(), "short_peak"))
    expect_error(capsys, path, f"{tmp_path / 'none.spice'}: no such file", netlist=tmp_path / "none.spice")
    expect_error(capsys, path, "no schematic figure of row short_peak", netlist=tmp_path / "none.spice")


def test_bad_arguments(capsys):
    with pytest.raises(SystemExit) as stop:
        estimate.main(["values.csv", "--kind", "layout"])
    assert stop.value.code == 2
    assert "--kind" in capsys.readouterr().err


# the varactors of the simulated netlist against the sizing's

@pytest.mark.parametrize("change, seen", [
    (("rfmode=1", "rfmode=0"), "LA: 58 fingers of sg13_lv_pmos 2000 nm by 200 nm, rfmode=0"),
    ((" rfmode=1", ""), "rfmode=0"),
    (("m=58", "m=57"), "LA: 57 fingers"),
    (("l=0.2u", "l=0.13u"), "by 130 nm"),
    (("sg13_lv_pmos", "sg13_hv_pmos"), "of sg13_hv_pmos"),
    (("XMVA ta vtf ta ta", "XMVA tb vtf tb tb"), "LB: 116 fingers"),
], ids=["rfmode 0", "rfmode dropped", "a finger less", "shorter gates", "thick oxide", "both on one side"])
def test_varactors_unlike_the_sizing_fail(change, seen, tmp_path, capsys):
    old, new = change
    netlist = netlist_from(tmp_path, NETLIST.read_text().replace(old, new, 1))
    code, out, err = run(capsys, write(tmp_path, design()), netlist=netlist)
    assert code == 2, out + err
    assert f"{netlist}: the varactors differ from the sizing's" in err
    assert seen in err
    assert "PASS" not in out


def test_varactors_split_into_instances_pass(tmp_path, capsys):
    # 58 fingers a side as ng = 2 times 29, and as two instances of 29
    text = NETLIST.read_text().replace("w=2u l=0.2u ng=1 m=58 rfmode=1\nXMVB",
                                       "w=4u l=0.2u ng=2 m=29 rfmode=1\nXMVB")
    text = text.replace("XMVB tb vtf tb tb sg13_lv_pmos w=2u l=0.2u ng=1 m=58 rfmode=1",
                        "XMVB tb vtf tb tb sg13_lv_pmos w=2u l=0.2u ng=1 m=29 rfmode=1\n"
                        "XMVC tb vtf tb tb sg13_lv_pmos w=2u l=0.2u ng=1 m=29 rfmode=1")
    netlist = netlist_from(tmp_path, text)
    code, out, err = run(capsys, write(tmp_path, design()), netlist=netlist)
    assert code == 0, out + err


def test_netlist_without_varactors_fails(tmp_path, capsys):
    text = "\n".join(line for line in NETLIST.read_text().splitlines() if not line.startswith("XMV"))
    netlist = netlist_from(tmp_path, text)
    expect_error(capsys, write(tmp_path, design()), f"{netlist}: no MOS varactor on ta or tb", netlist=netlist)


def test_netlist_other_than_the_recorded_one_fails(tmp_path, capsys):
    values = write(tmp_path, design())
    record(values, NETLIST)
    netlist = netlist_from(tmp_path, NETLIST.read_text().replace("d=161u", "d=150u"))
    code, out, err = run(capsys, values, netlist=netlist, recorded=False)
    assert code == 2, out + err
    assert f"{netlist} is not the netlist that long_high ran on at fast (its SHA-256 differs from" in err
    assert err.count("is not the netlist") == 10


@pytest.mark.parametrize("text, message", [(None, "no record of the netlist"), ("", "not a SHA-256 record"),
                                           ("12ab  cells.spice\n", "not a SHA-256 record")],
                         ids=["missing", "empty", "short"])
def test_missing_or_garbled_record_fails(tmp_path, capsys, text, message):
    values = write(tmp_path, design())
    record(values, NETLIST)
    target = tmp_path / "short" / "tt" / reader.DIGEST_FILE
    if text is None:
        target.unlink()
    else:
        target.write_text(text)
    code, out, err = run(capsys, values, recorded=False)
    assert code == 2, out + err
    assert f"{target}: {message}" in err
    assert err.count(message) == 1


# the netlists that signoff wrote beside values.csv

def signoff_folder(tmp_path, text=None, skip=()):
    """values.csv with a cells.spice and its recorded digest for every bench and corner, as signoff
    and the pulse benches leave them."""
    folder = tmp_path / "spec"
    folder.mkdir(parents=True)
    for bench, corners in BENCHES.items():
        for corner in corners:
            if (bench, corner) in skip:
                continue
            (folder / bench / corner).mkdir(parents=True)
            (folder / bench / corner / "cells.spice").write_text(text or NETLIST.read_text())
            reader.record_digest(folder / bench / corner, folder / bench / corner / "cells.spice")
    return write(folder, design())


def test_run_whose_netlists_changed_after_it_fails(tmp_path, capsys):
    import os

    # every cells.spice edited after the run, with its time set back an hour before values.csv's
    for old, new in (("d=161u", "d=170u"), ("d=161u", "d=150u")):
        values = signoff_folder(tmp_path / new)
        stamp = values.stat().st_mtime - 3600
        for path in values.parent.glob("*/*/cells.spice"):
            path.write_text(path.read_text().replace(old, new))
            os.utime(path, (stamp, stamp))
        code, out, err = run_default(capsys, values)
        assert code == 2, out + err
        assert err.count("is not the netlist that") == 10
        assert "PASS" not in out


def test_netlists_of_the_signoff_run_are_read(tmp_path, capsys):
    values = signoff_folder(tmp_path)
    assert estimate.main([str(values)]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0].startswith("estimate: L1 + L2 = 1.367 nH from XL1 (w=8u s=3u d=161u nr_r=2) in "
                                          "10 netlists of signoff's run")
    assert out.splitlines()[-1] == "estimate: PASS"


def test_netlist_missing_from_the_signoff_run_fails(tmp_path, capsys):
    values = signoff_folder(tmp_path, skip={("long_high", "slow")})
    assert estimate.main([str(values)]) == 2
    err = capsys.readouterr().err
    assert f"{values.parent / 'long_high' / 'slow' / 'cells.spice'}: no such file" in err


def test_one_netlist_of_the_run_with_rfmode_0_fails(tmp_path, capsys):
    values = signoff_folder(tmp_path)
    bad = values.parent / "long_low" / "fast" / "cells.spice"
    bad.write_text(NETLIST.read_text().replace("rfmode=1", "rfmode=0"))
    import os
    os.utime(values)
    assert estimate.main([str(values)]) == 2
    err = capsys.readouterr().err
    assert f"{bad}: the varactors differ from the sizing's" in err
    assert err.count("the varactors differ") == 1


def test_each_point_uses_its_own_netlist(tmp_path, capsys, monkeypatch):
    # a larger spiral in one corner's netlist moves only that corner's peak estimate
    solve_larger(tmp_path, monkeypatch)
    values = signoff_folder(tmp_path)
    (values.parent / "short" / "slow" / "cells.spice").write_text(NETLIST.read_text().replace("d=161u", "d=322u"))
    reader.record_digest(values.parent / "short" / "slow", values.parent / "short" / "slow" / "cells.spice")
    code, out, _ = run_default(capsys, values)
    assert code == 1
    assert failed(out) == [("short", "slow", "peak")]


def run_default(capsys, values):
    code = estimate.main([str(values)])
    out, err = capsys.readouterr()
    return code, out, err


def test_stdout_that_cannot_be_written_fails(tmp_path):
    import subprocess
    import sys

    values = write(tmp_path, design())
    record(values, NETLIST)
    with open("/dev/full", "w") as full:
        result = subprocess.run([sys.executable, "-m", "howspark.checks.estimate", str(values), "--netlist",
                                 str(NETLIST), "--config", str(THREE_CORNERS)], cwd=Path(__file__).parents[1], stdout=full, stderr=subprocess.PIPE,
                                text=True, timeout=120)
    assert result.returncode == 2
    assert result.stderr.strip() == "estimate: error: cannot write to standard output (No space left on device)"


# the corners come from the configuration

def test_corners_of_the_configuration():
    assert estimate.configured_corners(THREE_CORNERS) == ("tt", "slow", "fast")
    found = estimate.configured_corners(estimate.ROOT / "signoff" / "pulser.toml")
    assert found[:3] == ("tt", "slow", "fast")


def added_corner(tmp_path, name="ff_hbcs_rbcs_cbcs_125c_1v32"):
    config = tmp_path / "pulser.toml"
    config.write_text(f'include = "{estimate.ROOT / "signoff" / "pulser.limits.toml"}"\n'
                      f'[[corner]]\nname = "{name}"\nprocess = "ff"\nvdd = 1.32\ntemp = 125\n')
    return config


def test_an_added_corner_is_checked(tmp_path, capsys):
    config = added_corner(tmp_path)
    values = write(tmp_path, design())
    code, out, err = run(capsys, values, "--config", str(config))
    assert code == 2
    for bench in ("short", "long_low", "long_high"):
        assert f"row {bench}_peak has no schematic figure at ff_hbcs_rbcs_cbcs_125c_1v32" in err
    assert "short_high_peak has no schematic figure at ff" not in err

    # with its figures (the fast corner's, moved past the window at one bench) it is compared
    found = design()
    for (row, corner), value in list(found.items()):
        if corner == "fast":
            found[row, "ff_hbcs_rbcs_cbcs_125c_1v32"] = value
    found["long_low_peak", "ff_hbcs_rbcs_cbcs_125c_1v32"] *= 1.5
    values = write(tmp_path, {key: value for key, value in found.items() if not key[0].startswith("short_high")
                              or key[1] == "tt"})
    for bench in ("short", "long_low", "long_high"):
        folder = tmp_path / bench / "ff_hbcs_rbcs_cbcs_125c_1v32"
        folder.mkdir(parents=True, exist_ok=True)
        reader.record_digest(folder, NETLIST)
    code, out, err = run(capsys, values, "--config", str(config))
    assert code == 1, out + err
    assert failed(out) == [("long_low", "ff_hbcs_rbcs_cbcs_125c_1v32", "peak")]
    assert len(comparisons(out)) == 16 + 5


@pytest.mark.parametrize("text, message", [
    ("", "no corner in it"), ("[[corner]\n", "not TOML"), ('[[corner]]\nname = "a b"\n', "a corner named 'a b'"),
    ('[[corner]]\nname = "tt"\n', "the corner tt is named twice"), ("include = 'nokit.toml'\n", "nokit.toml"),
])
def test_garbled_configuration_fails(tmp_path, text, message):
    config = tmp_path / "pulser.toml"
    if "tt" in text:
        text = f'include = "{THREE_CORNERS}"\n' + text
    config.write_text(text)
    with pytest.raises(estimate.EstimateError, match=message):
        estimate.configured_corners(config)


def test_garbled_configuration_fails_the_command(tmp_path, capsys):
    config = tmp_path / "pulser.toml"
    config.write_text("[[corner]\n")
    code, out, err = run(capsys, write(tmp_path, design()), "--config", str(config))
    assert code == 2 and "not TOML" in err and "PASS" not in out


# comparisons listed as open in signoff/pending

def one_miss(tmp_path):
    found = design()
    found["long_low_peak", "slow"] *= 1.5
    return write(tmp_path, found)


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\nhowspark:sizing   not ours\n" + "".join(f"{row}\n" for row in rows))
    return str(path)


def test_a_listed_miss_is_open(tmp_path, capsys):
    values = one_miss(tmp_path)
    code, out, err = run(capsys, values, "--pending", pending(tmp_path))
    assert code == 1 and out.splitlines()[-1] == "estimate: FAIL (1 of 16 comparisons outside their window)"
    code, out, err = run(capsys, values, "--pending",
                         pending(tmp_path, "howspark:estimate:long_low/slow/peak   the tank is re-centred in Sizing IV"))
    assert code == 0, out + err
    assert out.splitlines()[-1].startswith("estimate: OPEN (1 of 16 comparisons outside their window, each listed")
    assert failed(out) == [("long_low", "slow", "peak")]


def test_a_listed_row_with_nothing_failing_fails(tmp_path, capsys):
    values = write(tmp_path, design())
    code, out, err = run(capsys, values, "--pending", pending(tmp_path, "howspark:estimate:long_low/slow/peak   old"))
    assert code == 1
    assert "howspark:estimate:long_low/slow/peak is listed" in out and "but that comparison passes" in out
    code, out, err = run(capsys, values, "--pending", pending(tmp_path, "howspark:estimate:long_low/warm/peak   old"))
    assert code == 1 and "was not made" in out


@pytest.mark.parametrize("row, message", [
    ("howspark:estimate:long_low/slow   why", "is not howspark:estimate:BENCH/CORNER/peak or bandwidth"),
    ("howspark:estimate:nokit/slow/peak   why", "is not howspark:estimate:BENCH/CORNER"),
    ("howspark:estimate:long_low/slow/width   why", "is not howspark:estimate:BENCH/CORNER"),
    ("howspark:estimate:long_low/slow/peak", "gives no reason"),
])
def test_garbled_pending_row_fails(tmp_path, capsys, row, message):
    code, out, err = run(capsys, one_miss(tmp_path), "--pending", pending(tmp_path, row))
    assert code == 2 and message in err and "OPEN" not in out


def test_missing_pending_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, write(tmp_path, design()), "--pending", str(tmp_path / "nothing"))
    assert code == 2 and "nothing" in err
