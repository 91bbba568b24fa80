"""The written uwb_pulser, its pulse deck, the report's row margins and the planted spec faults."""

import re

import pytest

from howspark import analysis
from howspark.sizing import faults, pulse, pulser, report, schematics
from howspark.sizing.schematics import ROOT


def test_committed_schematic_is_the_written_one():
    assert (ROOT / "xschem" / "uwb_pulser.sch").read_text() == schematics.render(pulser.schematic())


def test_xschem_netlist_is_the_simulated_one(xschem_netlist):
    netlisted = xschem_netlist(ROOT / "xschem" / "uwb_pulser.sch")
    assert netlisted == sorted(schematics.spice(pulser.schematic()).splitlines())


def test_ports_and_the_unequal_pair():
    written = pulser.schematic()
    assert written.ports == ["vdd", "vss", "trig", "long", "vtune", "outp", "outn"]
    emitters = {device.name: int(device.params["Nx"]) for device in written.devices if device.name in ("Q5", "Q6")}
    assert emitters["Q6"] > emitters["Q5"]


def test_every_npn_is_probed_on_a_named_net():
    names = [name for name, _ in pulse.probes() if not name.startswith("v_")]
    devices = [device.name.lower() for device in pulser.schematic().devices if device.model == "npn13G2"]
    assert sorted(names) == sorted([f"c_{name}" for name in devices] + [f"e_{name}" for name in devices])
    deck = pulse.deck("long_high")
    assert "set wr_vecnames" in deck and "vvt vtune 0 {vdd * 0.96875}" in deck and "vlong long 0 {vdd}" in deck


def test_varactors_are_the_two_on_the_tank():
    # the nmos gate capacitors MF, SMCS and SMCB (drain, source and bulk on vss) are off the tank
    written = ROOT / "build" / "spice" / "uwb_pulser.spice"
    assert pulser.varactor_nets() == [("mva", "vtf", "ta"), ("mvb", "vtf", "tb")]
    assert analysis.netlist_varactors(written) == pulser.varactor_nets()


def test_deck_probes_every_varactor_terminal_on_a_labelled_net():
    deck = pulse.deck("short")
    assert "let v_ta = v(xp.ta)" in deck and "let v_vtf = v(xp.vtf)" in deck
    assert deck.split("wrdata pulse.dat ")[1].split("\n")[0].endswith(" v_ta v_tb v_vtf")
    probed = set(re.findall(r"v\(xp\.(\w+)\)", deck))
    assert probed == set(pulser.probed_nets())
    assert {"ta", "tb", "vtf"} <= probed


def test_unknown_case_fails():
    with pytest.raises(pulse.PulseError, match="no pulse case"):
        pulse.deck("medium")


@pytest.mark.parametrize("value, low, high, expected", [
    (220.0, 200.0, None, 0.1), (180.0, 200.0, None, -0.1), (450.0, None, 500.0, 0.1), (550.0, None, 500.0, -0.1),
])
def test_margin_either_side_of_a_limit(value, low, high, expected):
    assert report.margin(value, low, high) == pytest.approx(expected)


def test_rows_of_a_garbled_limits_file_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(report.ReportError, match="cannot read"):
        report.binding_rows(path)


def test_every_binding_pulse_row_is_reported():
    rows = report.binding_rows()
    assert len(rows) == 23
    assert ("short_vpp", "short", "vpp_min_mv", 200, None) in rows


@pytest.mark.parametrize("name", sorted(faults.PATCHES))
def test_each_fault_plants_in_a_copy(tmp_path, name):
    copy = faults.planted(name, tmp_path)
    text = (copy / "howspark" / "sizing" / "pulser.py").read_text()
    assert text != (ROOT / "howspark" / "sizing" / "pulser.py").read_text()
    assert faults.PATCHES[name].read_text().splitlines()[0].startswith("This is a deliberate test bug")


def test_unknown_fault_fails(tmp_path):
    with pytest.raises(faults.FaultError, match="no fault"):
        faults.planted("nothing", tmp_path)


def figures(peak=7.3, vpp=500.0):
    return {"peak_ghz": peak, "band_low_ghz": 6.9, "band_high_ghz": 7.6, "vpp_min_mv": vpp, "fwhm_max_ps": 2000.0,
            "power_mw": 3.9, "seconds": 40.0}


@pytest.mark.parametrize("fine, verdict", [
    (figures(peak=7.4), "holds"),               # one spectral line apart, in floating point just over 1
    (figures(peak=7.5), "fails"),               # two lines
    (figures(vpp=500 / 1.0199), "holds"),       # just inside 2 percent
    (figures(vpp=500 / 1.0201), "fails"),       # just past it
])
def test_solver_check_at_its_limits(fine, verdict):
    results = {("short", "tt", False): figures(), ("short", "tt", True): fine}
    row = [line for line in report.pulse_solver_section(results).splitlines() if line.startswith("| short | tt |")]
    assert row and f"| {verdict} |" in row[0]


def test_solver_check_of_a_missing_or_failed_run_says_failed():
    text = report.pulse_solver_section({("long_low", "tt", False): figures(),
                                        ("long_low", "tt", True): {"failed": "ngspice exited with 1"}})
    assert "| long_low | tt | failed |" in text and "| short | tt | failed |" in text


def test_short_high_rows_are_the_stretch_rows_at_tt():
    names = [row[0] for row in report.stretch_rows()]
    assert names == ["short_high_band_low", "short_high_band_high", "short_high_fwhm"]
    text = report.high_section({("short_high", "tt", False): {"band_low_ghz": 7.0, "band_high_ghz": 10.9,
                                                               "fwhm_max_ps": 313.0}})
    assert "| short_high_band_high | tt | <= 10.6 | 10.9 | -3 % |" in text


def test_deck_fed_from_the_dac_and_by_a_sine():
    fed = pulse.deck("long_high", feed=(1.1625, 12577.1))
    assert "vvt vdac 0 1.1625" in fed and "rvt vdac vtune 12577.1" in fed and "{vdd * " not in fed
    sine = pulse.deck("short", sine_mv=100.2)
    assert "rtrig source trig 50" in sine and "sin(0 100.2m 100meg 0 0 -90)" in sine and "pulse(" not in sine
    fast = pulse.deck("short", period_ns=1.429)
    assert "pulse(0 {vdd} 1n 50p 50p 0.6645n 1.429n)" in fast and "tran 1p 26.722n" in fast


@pytest.mark.parametrize("changes", [{"feed": (0.5, 0.0)}, {"feed": (float("nan"), 1e3)}, {"sine_mv": -3.0},
                                     {"period_ns": 0.1}, {"period_ns": float("inf")}])
def test_deck_refuses_a_bad_feed_trigger_or_period(changes):
    with pytest.raises(pulse.PulseError):
        pulse.deck("short", **changes)
