import dataclasses
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import mu_0
from scipy.integrate import simpson
from scipy.linalg import solve_banded

from howspark import kit as kitmod
from howspark import models, sim, spiral
from howspark.models import ModelError

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "models" / "inductor3.lib"
DECK = ROOT / "tests" / "cases" / "inductor3_ac.sp"
PULSER = (8e-6, 3e-6, 120e-6, 2)
# outside the EM table's family, so the model answers them only untrusted
OTHERS = [(5e-6, 2e-6, 100e-6, 3), (12e-6, 4e-6, 200e-6, 4)]


def instances():
    """Instance parameters of every inductor3 in the AC deck, by instance name without the x."""
    found = {}
    for line in DECK.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "inductor3":
            pairs = (word.split("=") for word in words[6:])
            found[words[0][1:]] = {key: float(value) for key, value in pairs}
    return found


def sizes(name):
    parameters = instances()[name]
    return tuple(parameters[key] for key in spiral.SIZES)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inductor3")
    return {corner: sim.run(DECK, [MODEL], folder / corner, corner) for corner in ("tt", "slow")}


# inductance

@pytest.mark.parametrize("geometry", [PULSER] + OTHERS)
def test_fitted_current_sheet_agrees_with_wheeler(geometry):
    model = spiral.inductance(*geometry, trusted=geometry == PULSER)
    assert model == pytest.approx(spiral.wheeler(*geometry), rel=0.10, abs=0)


def test_current_sheet_by_hand():
    # d_out = 120 + 2 * 2 * 8 + 2 * 3 = 158 um, so d_avg = 139 um and rho = 38 / 278
    rho = 38 / 278
    expected = mu_0 * 4 * 139e-6 * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho**2)
    assert spiral.inductance(*PULSER, spiral.MOHAN) == pytest.approx(expected, rel=1e-9, abs=0)
    assert 1.0e-9 < expected < 1.1e-9
    assert spiral.inductance(*PULSER) == pytest.approx(expected * spiral.C1_FIT / 1.07, rel=1e-9, abs=0)


@pytest.mark.parametrize("geometry", [PULSER] + OTHERS)
def test_halves_add_up_to_the_total(geometry):
    trusted = geometry == PULSER
    half, coupling = spiral.halves(*geometry, trusted=trusted)
    assert 0 < coupling < 1
    assert 2 * half * (1 + coupling) == pytest.approx(spiral.inductance(*geometry, trusted=trusted), rel=1e-12,
                                                      abs=0)


# resistance

def slab(ratio, points=4001):
    """R_ac / R_dc of a slab with equal fields on both faces, solved by finite differences.

    The diffusion equation J'' = 2 j J / delta^2 runs across the thickness with J = 1 on both
    faces, and the ratio is t integral |J|^2 / |integral J|^2.
    """
    thickness, depth = 1.0, 1.0 / ratio
    z = np.linspace(-thickness / 2, thickness / 2, points)
    step = z[1] - z[0]
    inner = points - 2
    bands = np.zeros((3, inner), complex)
    bands[0, 1:] = bands[2, :-1] = 1 / step**2
    bands[1, :] = -2 / step**2 - 2j / depth**2
    load = np.zeros(inner, complex)
    load[0] = load[-1] = -1 / step**2
    density = np.concatenate(([1], solve_banded((1, 1), bands, load), [1]))
    current = simpson(density, x=z)
    return thickness * simpson(np.abs(density) ** 2, x=z) / abs(current) ** 2


@pytest.mark.parametrize("ratio", [0.5, 1.0, 3.0])
def test_skin_factor_against_the_slab_solution(ratio):
    metals = spiral.kit_metals()
    thickness, sheet = metals.thickness_top2, metals.sheet_top2
    freq = sheet * thickness / (math.pi * mu_0 * (thickness / ratio) ** 2)
    assert spiral.skin(thickness, sheet, freq) == pytest.approx(slab(ratio), rel=1e-6)


def test_skin_factor_by_hand():
    # a slab one skin depth thick loses about half a percent more, and at 3 skin depths 38 percent
    assert slab(1.0) == pytest.approx(1.0055, abs=1e-4)
    assert slab(3.0) == pytest.approx(1.378, abs=1e-3)
    metals = spiral.kit_metals()
    assert spiral.skin(metals.thickness_top2, metals.sheet_top2, 1.0) == pytest.approx(1, abs=1e-12)
    assert spiral.skin(metals.thickness_top2, metals.sheet_top2, 1e-9) == pytest.approx(1, abs=1e-12)


def test_crowding_by_hand():
    w, s, sheet = 8e-6, 3e-6, spiral.kit_metals().sheet_top2
    critical = 3.1 * (w + s) * sheet / (2 * math.pi * mu_0 * w**2)
    assert spiral.crowding(w, s, sheet, critical) == pytest.approx(0.1 / math.sqrt(2), rel=1e-9)
    assert spiral.crowding(w, s, sheet, critical / 100) == pytest.approx(1e-5, rel=1e-5)
    assert spiral.crowding(w, s, sheet, critical * 1e4) == pytest.approx(10, rel=1e-3)


def test_dc_resistance_by_hand():
    metals = spiral.kit_metals()
    w, s, d, turns = PULSER
    winding = 8 * math.tan(math.pi / 8) * turns * 139e-6
    underpass = 2 * 19e-6 + math.sqrt(2) * 11e-6 + 8e-6
    # 8 um landings hold 4 x 4 cuts of TopVia2, and two leads and one bridge make 4 arrays
    vias = 4 * metals.cut / 16
    expected = metals.sheet_top2 * winding / w + metals.sheet_top1 * underpass / w + vias
    assert spiral.resistance(*PULSER, freq=0) == pytest.approx(expected, rel=1e-9)


def test_ac_over_dc_at_8ghz():
    ratio = spiral.resistance(*PULSER, freq=8e9) / spiral.resistance(*PULSER, freq=0)
    assert 1.3 < ratio < 2.5


def test_resistance_rises_with_frequency_and_temperature():
    values = [spiral.resistance(*PULSER, freq=freq) for freq in (0, 1e9, 7e9, 8e9, 9e9)]
    assert values == sorted(values) and len(set(values)) == len(values)
    tc1 = spiral.kit_metals().tc1
    hot = spiral.resistance(*PULSER, temperature=125) / spiral.resistance(*PULSER)
    assert hot == pytest.approx(1 + tc1 * 98, rel=1e-9)
    # aluminium is near 0.004 per kelvin, so a unit slip (ppm) would land far outside
    assert 1.25 < hot < 1.45


def test_narrowest_track_with_one_cut():
    metals = spiral.kit_metals()
    width = metals.cut_size + 2 * metals.cut_enclosure
    assert spiral.cuts(width, metals) == 1
    with pytest.raises(ValueError, match="too narrow for a TopVia2 cut"):
        spiral.resistance(width - 1e-9, 3e-6, 120e-6, 2, trusted=False)


# shunt capacitance

def test_shunt_capacitance_by_hand():
    metals = spiral.kit_metals()
    winding = 8 * math.tan(math.pi / 8) * 2 * 139e-6
    total = metals.area_cap * winding * 8e-6 + metals.perimeter_cap * 2 * winding
    end, tap, other = spiral.shunt_capacitance(*PULSER)
    assert (end, tap, other) == pytest.approx((total / 4, total / 2, total / 4), rel=1e-9, abs=0)


# ngspice against the closed forms

def test_deck_holds_the_pulser_spiral():
    assert sizes("pulser") == PULSER
    assert sizes("three") == OTHERS[0]


@pytest.mark.parametrize("name", ["pulser", "three"])
def test_ngspice_differential_at_7ghz(figures, name):
    # ngspice does not know the solved family, so the three-turn spiral checks its closed forms untrusted
    geometry = sizes(name)
    trusted = name == "pulser"
    freq = instances()[name]["freq"]
    assert freq == 7e9
    assert figures["tt"][f"{name}_l_nh"] == pytest.approx(spiral.inductance(*geometry, trusted=trusted) * 1e9,
                                                          rel=1e-3)
    assert figures["tt"][f"{name}_q"] == pytest.approx(spiral.quality(*geometry, freq, trusted=trusted), rel=1e-3)
    assert figures["tt"][f"{name}_r_ohm"] == pytest.approx(spiral.resistance(*geometry, freq, trusted=trusted),
                                                            rel=1e-3)


def test_ngspice_common_mode_at_7ghz(figures):
    half, coupling = spiral.halves(*sizes("common"))
    assert figures["tt"]["common_l_nh"] == pytest.approx(half * (1 - coupling) / 2 * 1e9, rel=1e-3)


def test_ngspice_shunt_capacitance_and_its_switch(figures):
    total = sum(spiral.shunt_capacitance(*sizes("shunt")))
    assert figures["tt"]["shunt_ff"] == pytest.approx(total * 1e15, rel=1e-3)
    assert figures["tt"]["off_ff"] == pytest.approx(0, abs=1e-6)


def test_ngspice_resistance_at_125c(figures):
    cold, hot = sim.corner("tt")["temp"], sim.corner("slow")["temp"]
    assert (cold, hot) == (27, 125)
    tc1 = models.metal_temperature_coefficient()
    ratio = figures["slow"]["pulser_r_ohm"] / figures["tt"]["pulser_r_ohm"]
    assert ratio == pytest.approx(1 + tc1 * (hot - cold), rel=0.01)
    assert figures["slow"]["pulser_l_nh"] == pytest.approx(figures["tt"]["pulser_l_nh"], rel=1e-6)


def run_instance(tmp_path, instance):
    deck = tmp_path / "one.sp"
    deck.write_text(f"* one inductor3 at 7 GHz\nx1 a c b 0 inductor3 {instance}\n"
                    "v1 c 0 0\ni1 b a ac 1\n.control\nac lin 1 7e9 7e9\n"
                    "let z = real(v(a) - v(b))\necho \"r_ohm = $&z\"\n.endc\n.end\n")
    return sim.run(deck, [MODEL], tmp_path / "run")


def test_ngspice_runs_a_whole_instance(tmp_path):
    figures = run_instance(tmp_path, "w=8e-6 s=3e-6 d=120e-6 nr_r=2 shunt=0 freq=7e9")
    assert figures["r_ohm"] == pytest.approx(spiral.resistance(*PULSER, 7e9), rel=1e-3)


@pytest.mark.parametrize("freq", [1e3, 1e9, 3e9])
def test_ngspice_skin_factor_at_low_frequency(tmp_path, freq):
    figures = run_instance(tmp_path, f"w=8e-6 s=3e-6 d=120e-6 nr_r=2 shunt=0 freq={freq:g}")
    assert figures["r_ohm"] == pytest.approx(spiral.resistance(*PULSER, freq), rel=1e-4)


@pytest.mark.parametrize("instance", [
    "w=8e-6 s=3e-6 nr_r=2 shunt=0",
    "s=3e-6 d=120e-6 nr_r=2 shunt=0",
    "w=8e-6 d=120e-6 nr_r=2 shunt=0",
    "w=8e-6 s=3e-6 d=120e-6 shunt=0",
    "w=8e-6 s=3e-6 d=120e-6 nr_r=2.5 shunt=0",
    "w=8e-6 s=3e-6 d=120e-6 nr_r=1 shunt=0",
], ids=["no d", "no w", "no s", "no nr_r", "half a turn", "one turn"])
def test_ngspice_stops_on_a_missing_or_impossible_size(tmp_path, instance):
    with pytest.raises(sim.SimError):
        run_instance(tmp_path, instance)


# generator

def test_generated_model_equals_the_committed_one(tmp_path):
    fresh = tmp_path / "inductor3.lib"
    assert spiral.main([str(fresh)]) == 0
    assert fresh.read_text() == MODEL.read_text()
    assert MODEL.read_text().splitlines()[0].startswith("* Generated by `python3 -m howspark.spiral`")


def test_generator_refuses_a_bad_kit_number():
    metals = dataclasses.replace(spiral.kit_metals(), sheet_top2=0.0)
    with pytest.raises(ValueError, match="sheet_top2 = 0.0 is not above zero"):
        spiral.subcircuit(metals)
    metals = dataclasses.replace(spiral.kit_metals(), tc1=float("nan"))
    with pytest.raises(ValueError, match="tc1"):
        spiral.subcircuit(metals)


def test_generator_reports_a_kit_error_and_writes_nothing(tmp_path, monkeypatch, capsys):
    def broken():
        raise ModelError("ihp-sg13g2.tech: no such model file")

    monkeypatch.setattr(spiral, "kit_metals", broken)
    output = tmp_path / "inductor3.lib"
    assert spiral.main([str(output)]) == 1
    assert "no such model file" in capsys.readouterr().err
    assert not output.exists()


def test_generator_without_an_output_fails():
    result = subprocess.run([sys.executable, "-m", "howspark.spiral"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "usage" in result.stderr


# sizes given to the closed forms

FUNCTIONS = [spiral.inductance, spiral.wheeler, spiral.halves, spiral.resistance,
             spiral.shunt_capacitance]


@pytest.mark.parametrize("function", FUNCTIONS)
@pytest.mark.parametrize("geometry, message", [
    ((None, 3e-6, 120e-6, 2), "w is missing"),
    ((8e-6, 3e-6, 120e-6, None), "nr_r is missing"),
    ((0.0, 3e-6, 120e-6, 2), "w = 0.0 is not above zero"),
    ((8e-6, -1e-9, 120e-6, 2), "s = -1e-09 is not above zero"),
    ((8e-6, 3e-6, 0, 2), "d = 0 is not above zero"),
    ((8e-6, 3e-6, 120e-6, 1), "at least 2"),
    ((8e-6, 3e-6, 120e-6, 2.5), "whole number"),
    (("8u", 3e-6, 120e-6, 2), "'8u' is not a number"),
    ((float("nan"), 3e-6, 120e-6, 2), "not a finite number"),
    ((8e-6, 3e-6, 1.000001e-3, 2), "over 1 mm"),
])
def test_bad_sizes_fail(function, geometry, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        function(*geometry)


def test_sizes_at_the_limits_pass():
    assert spiral.check("8e-6", 3e-6, 1e-3, 2.0) == (8e-6, 3e-6, 1e-3, 2)
    assert spiral.check(8e-6, 3e-6, 120e-6, "2") == PULSER


def test_bad_frequency_fails():
    with pytest.raises(ValueError, match="not a frequency"):
        spiral.resistance(*PULSER, freq=-1.0)
    with pytest.raises(ValueError, match="not above zero"):
        spiral.quality(*PULSER, 0)


# kit file readers

TECH = """tech
 format 35
 test
end

types
  metal6 metal6,m6
  metal7 metal7,m7
 -metal7 obsm7
  metal6 via6,v6
end

lef
 routing m6 TopMetal1
 routing m7 TopMetal2
 cut via6 TopVia2
end

include test-extract
"""
EXTRACT = """extract
 style ngspice variants {variants}
 units microns

variants ()
 resist (allm6)/metal6 18
 resist (allm7)/metal7 11
 contact via6 1100

variants (hot)
 resist (allm6)/metal6 21
 resist (allm7)/metal7 15
 contact via6 2200

variants *
 defaultareacap allm7 metal7 3.2
 defaultperimeter allm7 metal7 31
 defaultoverlap allm7 metal7 pwell well 3.2
 defaultareacap allm6 metal6 5.6
 defaultperimeter allm6 metal6 37
end
"""


def magic_folder(tmp_path, variants="(),(hot)", extract=EXTRACT):
    (tmp_path / "test.tech").write_text(TECH)
    (tmp_path / "test-extract.tech").write_text(extract.replace("{variants}", variants))
    return tmp_path / "test.tech"


HOT_FIRST = EXTRACT.replace(
    "variants ()\n resist (allm6)/metal6 18\n resist (allm7)/metal7 11\n contact via6 1100\n\n"
    "variants (hot)\n resist (allm6)/metal6 21\n resist (allm7)/metal7 15\n contact via6 2200\n",
    "variants (hot)\n resist (allm6)/metal6 21\n resist (allm7)/metal7 15\n contact via6 2200\n\n"
    "variants ()\n resist (allm6)/metal6 18\n resist (allm7)/metal7 11\n contact via6 1100\n")


@pytest.mark.parametrize("extract", [EXTRACT, HOT_FIRST], ids=["nominal first", "hot first"])
def test_magic_reader_takes_the_nominal_variant(tmp_path, extract):
    assert HOT_FIRST.index("variants (hot)") < HOT_FIRST.index("variants ()")
    path = magic_folder(tmp_path, extract=extract)
    top2 = models.magic_metal("TopMetal2", path)
    assert (top2.sheet, top2.area, top2.perimeter) == pytest.approx((0.011, 3.2e-6, 31e-12), rel=1e-12, abs=0)
    assert models.magic_metal("TopMetal1", path).sheet == pytest.approx(0.018, rel=1e-12)
    assert models.magic_cut("TopVia2", path) == pytest.approx(1.1, rel=1e-12)


def test_magic_reader_takes_the_first_variant_of_the_style(tmp_path):
    path = magic_folder(tmp_path, variants="(hot),()")
    assert models.magic_metal("TopMetal2", path).sheet == pytest.approx(0.015, rel=1e-12)
    assert models.magic_cut("TopVia2", path) == pytest.approx(2.2, rel=1e-12)


def test_magic_reader_agrees_with_the_itf_stack():
    # two files of the kit, so a wrong variant (14.5 mohm in the high corner) would differ
    text = kitmod.kit().path("stack").read_text()
    for name in ("TopMetal1", "TopMetal2"):
        sheet = float(re.search(rf"CONDUCTOR {name}\s*{{[^}}]*RPSQ=(\S+)", text).group(1))
        assert models.magic_metal(name).sheet == pytest.approx(sheet, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("resist (allm7)/metal7 11", "resist (allm7)/metal7 1l", "is no number"),
    ("resist (allm7)/metal7 11", "resist (allm7)/metal7 -11", "not a positive number"),
    (" resist (allm7)/metal7 11\n", "", "no nominal resist entries for TopMetal2"),
    (" resist (allm7)/metal7 11\n", " resist (allm7)/metal7 11\n resist (allm7)/metal7 12\n",
     "2 nominal resist entries"),
    (" defaultperimeter allm7 metal7 31\n", "", "no nominal defaultperimeter entries"),
    (" units microns\n", "", "does not give its sizes in microns"),
    ("end\n", "", "section extract has no end"),
])
def test_garbled_magic_file_fails(tmp_path, old, new, message):
    path = magic_folder(tmp_path, extract=EXTRACT.replace(old, new, 1))
    with pytest.raises(ModelError, match=re.escape(message)):
        models.magic_metal("TopMetal2", path)


def test_magic_layer_and_file_must_exist(tmp_path):
    path = magic_folder(tmp_path)
    with pytest.raises(ModelError, match="no layer TopMetal3 in the lef section"):
        models.magic_metal("TopMetal3", path)
    (tmp_path / "test-extract.tech").unlink()
    with pytest.raises(ModelError, match="test-extract.tech: no such model file"):
        models.magic_metal("TopMetal2", path)
    with pytest.raises(ModelError, match="no such model file"):
        models.magic_metal("TopMetal2", tmp_path / "none.tech")


STACK = """$ layer stack
CONDUCTOR TopMetal2 {THICKNESS=3.0 WMIN=2.0 RPSQ=0.011 }
$CONDUCTOR TopMetal1 {THICKNESS=9.0 RPSQ=0.018 }
CONDUCTOR TopMetal1 {THICKNESS=2.0 RPSQ=0.018 }
"""


@pytest.mark.parametrize("old, new, message", [
    ("THICKNESS=3.0 ", "", "CONDUCTOR TopMetal2 has no THICKNESS"),
    ("THICKNESS=3.0", "THICKNESS=3,0", "is no number"),
    ("THICKNESS=3.0", "THICKNESS=0", "not a positive number"),
    ("CONDUCTOR TopMetal2", "CONDUCTOR TopMetal3", "no CONDUCTOR entries for TopMetal2"),
])
def test_garbled_itf_fails(tmp_path, old, new, message):
    path = tmp_path / "stack.itf"
    path.write_text(STACK.replace(old, new))
    with pytest.raises(ModelError, match=re.escape(message)):
        models.conductor_thickness("TopMetal2", path)


def test_itf_reader_skips_comments(tmp_path):
    path = tmp_path / "stack.itf"
    path.write_text(STACK)
    assert models.conductor_thickness("TopMetal1", path) == pytest.approx(2e-6, abs=0)
    assert models.conductor_thickness("TopMetal2", path) == pytest.approx(3e-6, abs=0)
    path.unlink()
    with pytest.raises(ModelError, match="no such model file"):
        models.conductor_thickness("TopMetal2", path)


RESISTORS = """* metal
.subckt Rparasitic 1 2
.param R=0 w=0 l=0 TC1={tc1} TC2={tc2}
R1 1 2 R=r TC1=TC1 TC2=TC2
.ends Rparasitic
"""


@pytest.mark.parametrize("tc1, tc2, message", [
    ("0.0035", "1e-6", "has a tc2"),
    ("-0.0035", "0", "not above zero"),
    ("x", "0", "no value for x"),
])
def test_garbled_temperature_coefficient_fails(tmp_path, tc1, tc2, message):
    (tmp_path / models.RESISTORS).write_text(RESISTORS.format(tc1=tc1, tc2=tc2))
    with pytest.raises(ModelError, match=message):
        models.metal_temperature_coefficient(tmp_path)


def test_temperature_coefficient_of_a_small_file(tmp_path):
    (tmp_path / models.RESISTORS).write_text(RESISTORS.format(tc1="0.0035", tc2="0"))
    assert models.metal_temperature_coefficient(tmp_path) == pytest.approx(0.0035)
    (tmp_path / models.RESISTORS).write_text(RESISTORS.replace(" TC1={tc1}", "").format(tc2="0"))
    with pytest.raises(ModelError, match="no value for tc1"):
        models.metal_temperature_coefficient(tmp_path)


def test_read_metals_with_a_missing_kit_file_fails(tmp_path):
    shutil.copy(kitmod.kit().path("stack"), tmp_path / "stack.itf")
    with pytest.raises(ModelError, match="no such model file"):
        spiral.read_metals(magic=tmp_path / "none.tech", stack=tmp_path / "stack.itf")
    with pytest.raises(ModelError, match="no such model file"):
        spiral.read_metals(stack=tmp_path / "none.itf")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setattr(kitmod, "_cache", {})
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ModelError, match="PDK_ROOT"):
        spiral.read_metals()


# the model against the EM solve of the drawn spirals (make em), committed in tests/cases

EM_TABLE = ROOT / "tests" / "cases" / "spiral_em.csv"
EM_MESH = 3.0


def em_geometries():
    from howspark import em

    return {geometry.name: tuple(value * 1e-6 for value in geometry.sizes[:3]) + (geometry.sizes[3],)
            for geometry in em.read_geometries(EM_TABLE)}


def misses(table, coefficients=spiral.SHEET):
    """Every point where the model leaves the EM table: L within 3 percent of both metal models
    at 1, 3 and 8 GHz, R at 8 GHz between them, and R within 10 percent of the nearer at 1 and 3 GHz."""
    found = []
    for name, sizes in em_geometries().items():
        for frequency in (1.0, 3.0, 8.0):
            model = spiral.impedance(*sizes, frequency * 1e9, coefficients)
            henry = model.imag / (2 * math.pi * frequency * 1e9)
            surface, volume = (table[name, metal, EM_MESH, frequency] for metal in ("surface", "volume"))
            for metal, (resistance, inductance, _) in (("surface", surface), ("volume", volume)):
                if abs(henry * 1e9 / inductance - 1) > 0.03:
                    found.append(f"{name} L at {frequency:g} GHz: {henry * 1e9:.4f} against {metal} {inductance}")
            low, high = sorted((surface[0], volume[0]))
            if frequency == 8.0 and not low <= model.real <= high:
                found.append(f"{name} R at 8 GHz: {model.real:.3f} outside {low} to {high}")
            nearer = min((low, high), key=lambda value: abs(value - model.real))
            if frequency < 8.0 and abs(model.real / nearer - 1) > 0.10:
                found.append(f"{name} R at {frequency:g} GHz: {model.real:.3f} against {nearer}")
    return found


@pytest.fixture(scope="module")
def em_table():
    from howspark import em

    return em.read_table(EM_TABLE)


def test_model_holds_the_em_table(em_table):
    assert misses(em_table) == []


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_a_five_percent_change_in_the_em_inductance_fails(em_table, scale):
    changed = {key: (resistance, inductance * scale, quality)
               for key, (resistance, inductance, quality) in em_table.items()}
    assert any(" L at " in miss for miss in misses(changed))


def test_published_c1_misses_the_em_table(em_table):
    assert any(" L at " in miss for miss in misses(em_table, spiral.MOHAN))


def test_fitted_c1_is_the_fit_of_the_committed_table(em_table):
    points = [(sizes, frequency * 1e9, inductance * 1e-9)
              for name, sizes in em_geometries().items()
              for (geometry, metal, mesh, frequency), (_, inductance, _) in em_table.items()
              if geometry == name and mesh == EM_MESH]
    assert len(points) == 12
    assert spiral.C1_FIT == pytest.approx(spiral.fit_c1(points), abs=5e-4)


@pytest.mark.parametrize("freq", [1e9, 3e9, 8e9])
def test_ngspice_model_is_the_impedance_that_the_fit_uses(tmp_path, freq):
    # a 1 A current between LA and LB with LC open, the shunt branch on and freq at the point
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""* inductor3 one-port with LC open
x1 la lc lb 0 inductor3 w=8e-6 s=3e-6 d=161e-6 nr_r=2 freq={freq:g}
i1 lb la dc 0 ac 1
.control
ac lin 1 {freq:g} {freq:g}
let z = v(la) - v(lb)
let r_ohm = real(z)
let l_nh = imag(z) / (2 * pi * {freq:g}) * 1e9
echo "r_ohm = $&r_ohm"
echo "l_nh = $&l_nh"
.endc
.end
""")
    found = sim.run(deck, [MODEL], tmp_path / "run")
    expected = spiral.impedance(8e-6, 3e-6, 161e-6, 2, freq)
    assert found["r_ohm"] == pytest.approx(expected.real, rel=1e-4)
    assert found["l_nh"] == pytest.approx(expected.imag / (2 * math.pi * freq) * 1e9, rel=1e-4)
