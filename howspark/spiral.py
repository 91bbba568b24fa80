"""Closed forms of the centre-tapped octagonal TopMetal2 spiral, and the inductor3 model from them."""

import argparse
import math
import sys
from dataclasses import dataclass
from functools import cache
from numbers import Real
from pathlib import Path

from scipy.constants import mu_0

from howspark import models
from howspark.kit import KitError, kit
from howspark.models import ModelError

# octagon coefficients of "Simple Accurate Expressions for Planar Spiral Inductances"
# (Mohan, del Mar Hershenson, Boyd, Lee; IEEE JSSC 1999), section II
MOHAN = (1.07, 2.29, 0.0, 0.19)
WHEELER = (2.25, 3.55)
# The model's current sheet takes c1 fitted to the EM solve of our drawn spirals (fit_c1 on the
# committed table of make em), which reads 7 to 9 percent under Mohan's 1.07. The fit holds only
# for the family of geometries that table solved, and solved refuses any other.
C1_FIT = 0.981
SHEET = (C1_FIT, *MOHAN[1:])

OCTAGON = 8 * math.tan(math.pi / 8)
TNOM = 27.0
FREQUENCY = 8e9
LARGEST = 1e-3
SIZES = ("w", "s", "d", "nr_r")
ROOT = Path(__file__).resolve().parent.parent
EM_TABLE = ROOT / "tests" / "cases" / "spiral_em.csv"
# Sizes match the table's in whole nanometres, the layout's database unit. That is well under
# the 5 nm drawing grid, so no two drawable spirals fall together, and far over the float noise
# of sizes written in metres (8e-6 m is 7.999999999999999 um).
NANOMETRE = 1e-9


class SpiralError(ValueError):
    pass


@dataclass(frozen=True)
class Metals:
    """The kit's numbers behind the model, in ohm, m, F and 1/K."""

    sheet_top2: float
    sheet_top1: float
    thickness_top2: float
    thickness_top1: float
    cut: float
    cut_size: float
    cut_space: float
    cut_enclosure: float
    area_cap: float
    perimeter_cap: float
    tc1: float


def read_metals(magic=None, stack=None, folder=None):
    """The kit's numbers from its Magic tech file, its ITF layer stack and its resistor models."""
    top2 = models.magic_metal("TopMetal2", magic)
    top1 = models.magic_metal("TopMetal1", magic)
    try:
        rules = kit()
        size, space = rules.rule("TV2_a"), rules.rule("TV2_b")
        enclosure = max(rules.rule("TV2_c"), rules.rule("TV2_d"))
    except KitError as error:
        raise ModelError(str(error)) from None
    return Metals(
        sheet_top2=top2.sheet, sheet_top1=top1.sheet,
        thickness_top2=models.conductor_thickness("TopMetal2", stack),
        thickness_top1=models.conductor_thickness("TopMetal1", stack),
        cut=models.magic_cut("TopVia2", magic),
        cut_size=size / 1e6, cut_space=space / 1e6, cut_enclosure=enclosure / 1e6,
        area_cap=top2.area, perimeter_cap=top2.perimeter,
        tc1=models.metal_temperature_coefficient(folder),
    )


@cache
def kit_metals():
    return read_metals()


# geometry

def check(w, s, d, nr_r):
    """The four sizes as numbers (m, m, m, turns), or ValueError for a missing or impossible one."""
    sizes = {}
    for name, value in zip(SIZES, (w, s, d, nr_r)):
        if value is None:
            raise ValueError(f"spiral: {name} is missing")
        if isinstance(value, str):
            try:
                value = float(value)
            except ValueError:
                raise ValueError(f"spiral: {name} = {value!r} is not a number") from None
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"spiral: {name} = {value!r} is not a finite number")
        if value <= 0:
            raise ValueError(f"spiral: {name} = {value!r} is not above zero")
        sizes[name] = float(value)
    for name in SIZES[:3]:
        if sizes[name] > LARGEST:
            raise ValueError(f"spiral: {name} = {sizes[name]!r} m is over 1 mm (sizes are in metres)")
    turns = sizes["nr_r"]
    if turns != int(turns) or turns < 2:
        raise ValueError(f"spiral: nr_r = {nr_r!r} must be a whole number of at least 2, "
                         "so that each half of the winding has a turn")
    return sizes["w"], sizes["s"], sizes["d"], int(turns)


# solved family

@dataclass(frozen=True)
class Family:
    """Spirals of one track width, spacing and turn count, in nm, across the inner diameters solved."""

    width: int
    space: int
    turns: int
    smallest: int
    largest: int

    def holds(self, width, space, diameter, turns):
        return ((width, space, turns) == (self.width, self.space, self.turns)
                and self.smallest <= diameter <= self.largest)

    def describe(self):
        return (f"w = {self.width / 1000:g} um, s = {self.space / 1000:g} um, {self.turns} turns, "
                f"d from {self.smallest / 1000:g} to {self.largest / 1000:g} um")


def nanometres(metres):
    return round(metres / NANOMETRE)


@cache
def read_family(path):
    from howspark import em

    try:
        geometries = em.read_geometries(path)
    except em.EmError as error:
        raise SpiralError(f"spiral: the model's solved family comes from the EM table, and {error}; "
                          "`make em` writes that table") from None
    diameters = {}
    for geometry in geometries:
        key = (nanometres(geometry.width * 1e-6), nanometres(geometry.space * 1e-6), geometry.turns)
        diameters.setdefault(key, []).append(nanometres(geometry.diameter * 1e-6))
    return tuple(Family(*key, min(found), max(found)) for key, found in diameters.items())


def family(path=None):
    """The families of the EM table (the committed one unless path is given): each track width,
    spacing and turn count it solved, with the range of inner diameters solved at those."""
    return read_family(Path(path or EM_TABLE).resolve())


def solved(w, s, d, nr_r):
    """The four sizes as check gives them, or SpiralError if the EM table's family does not hold them."""
    w, s, d, nr_r = check(w, s, d, nr_r)
    families = family()
    if not any(member.holds(nanometres(w), nanometres(s), nanometres(d), nr_r) for member in families):
        raise SpiralError(
            f"spiral: w = {nanometres(w) / 1000:g} um, s = {nanometres(s) / 1000:g} um, "
            f"d = {nanometres(d) / 1000:g} um, {nr_r} turns lies outside what the EM table {EM_TABLE} solved "
            f"({'; '.join(member.describe() for member in families)}), and the model's c1 and resistance "
            "are not trusted there; solve that spiral with `make em` and commit its table first")
    return w, s, d, nr_r


def diameters(w, s, d, nr_r):
    """Mean diameter d_avg and fill ratio rho, with d_in = d (Mohan et al., section II)."""
    outer = d + 2 * nr_r * w + 2 * (nr_r - 1) * s
    return (outer + d) / 2, (outer - d) / (outer + d)


def current_sheet(turns, average, fill, coefficients=SHEET):
    c1, c2, c3, c4 = coefficients
    shape = math.log(c2 / fill) + c3 * fill + c4 * fill * fill
    return mu_0 * turns * turns * average * c1 / 2 * shape


# inductance

def inductance(w, s, d, nr_r, coefficients=SHEET, *, trusted=True):
    """Inductance in H from LA to LB, the current-sheet expression of Mohan et al., section II, with
    the model's fitted c1, refused outside the solved family unless trusted is False. Any other
    coefficients, such as Mohan's own (MOHAN), are a published expression and answer anywhere."""
    if trusted and tuple(coefficients) == SHEET:
        w, s, d, nr_r = solved(w, s, d, nr_r)
    else:
        w, s, d, nr_r = check(w, s, d, nr_r)
    return current_sheet(nr_r, *diameters(w, s, d, nr_r), coefficients)


def fit_c1(points, rounds=8):
    """c1 that centres the model on EM inductances, [((w, s, d, nr_r) in m, Hz, L in H)]: the model's
    Im(Z) / omega with its shunt branch is set so that its worst errors either way are equal."""
    coefficients = MOHAN
    for _ in range(rounds):
        ratios = []
        for sizes, freq, henry in points:
            model = impedance(*sizes, freq, coefficients).imag / (2 * math.pi * freq)
            ratios.append(henry / model)
        if not ratios or not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
            raise ValueError(f"spiral: cannot fit c1 to {points!r}")
        coefficients = (coefficients[0] * math.sqrt(min(ratios) * max(ratios)), *coefficients[1:])
    return coefficients[0]


def wheeler(w, s, d, nr_r):
    """Inductance in H from LA to LB, the modified Wheeler expression of Mohan et al., section II."""
    w, s, d, nr_r = check(w, s, d, nr_r)
    k1, k2 = WHEELER
    average, fill = diameters(w, s, d, nr_r)
    return k1 * mu_0 * nr_r * nr_r * average / (1 + k2 * fill)


def halves(w, s, d, nr_r, *, trusted=True):
    """Inductance in H of each half of the winding, and their coupling k.

    Along any radius each half takes every other track, so we treat it as a spiral of nr_r / 2
    turns at the same mean diameter whose own turns lie w + 2 s apart, and take its inductance
    from the current-sheet expression. k is then whatever keeps 2 L_half (1 + k) equal to the
    total, so the differential inductance is exactly the current-sheet value.
    """
    w, s, d, nr_r = solved(w, s, d, nr_r) if trusted else check(w, s, d, nr_r)
    average, fill = diameters(w, s, d, nr_r)
    turns = nr_r / 2
    half = current_sheet(turns, average, (turns * w + (turns - 1) * (w + 2 * s)) / average)
    coupling = current_sheet(nr_r, average, fill) / (2 * half) - 1
    if not 0 < coupling < 1:
        raise ValueError(f"spiral: the halves of w={w:g} s={s:g} d={d:g} nr_r={nr_r} "
                         f"would couple with k = {coupling:.3f}, outside 0 to 1")
    return half, coupling


# resistance

def skin(thickness, sheet, freq):
    """R_ac / R_dc of a track from the skin effect alone, that of a slab fed from both faces.

    A nearby ground plane would pull the current to one face. Here the return path is the other
    half of the winding, not the substrate far below, so both broad faces see the same field and
    the current is symmetric about the mid-plane. With x = t / delta the slab gives
    (x / 2) (sinh x + sin x) / (cosh x - cos x), which tends to 1 + x^4 / 180 at low frequency.
    """
    x = thickness / math.sqrt(sheet * thickness / (math.pi * freq * mu_0))
    # cosh x - cos x in its half-angle form, which keeps its digits at low frequency
    return x * (math.sinh(x) + math.sin(x)) / (4 * (math.sinh(x / 2) ** 2 + math.sin(x / 2) ** 2))


def crowding(w, s, sheet, freq):
    """Increase of R_ac / R_dc from the field of the neighbouring turns (current crowding).

    The critical frequency and the low-frequency rise (f / f_crit)^2 / 10 are those of "Analysis
    of current crowding effects in multiturn spiral inductors" (Kuhn, Ibrahim; IEEE T-MTT 2001),
    in its first-order model. That rise holds only up to about f_crit, which is below 1 GHz for TopMetal2. Above
    it the track is many skin depths wide, the eddy currents screen the field, and the loss grows
    with sqrt(f). We join the two laws with the denominator sqrt(1 + x^3), which is our own choice.
    """
    critical = 3.1 * (w + s) * sheet / (2 * math.pi * mu_0 * w * w)
    ratio = freq / critical
    return ratio * ratio / 10 / math.sqrt(1 + ratio * ratio * ratio)


def lengths(w, s, d, nr_r):
    """Length in m of the TopMetal2 winding and of the TopMetal1 underpasses, and the via arrays.

    We follow the kit's inductor3 arrangement: LA and LB leave the inner turn on TopMetal1 under
    the winding, and each of the nr_r - 1 crossings has one TopMetal1 bridge. Every TopMetal1
    piece meets the winding through one array of TopVia2 cuts on a w by w landing.
    """
    average, _ = diameters(w, s, d, nr_r)
    winding = OCTAGON * nr_r * average
    underpass = 2 * (nr_r * w + (nr_r - 1) * s) + (nr_r - 1) * (math.sqrt(2) * (w + s) + w)
    return winding, underpass, 2 * nr_r


def cuts(w, metals):
    """TopVia2 cuts in one w by w landing."""
    side = math.floor((w - 2 * metals.cut_enclosure + metals.cut_space)
                      / (metals.cut_size + metals.cut_space) + 1e-6)
    if side < 1:
        raise ValueError(f"spiral: w = {w:g} m is too narrow for a TopVia2 cut")
    return side * side


def resistance(w, s, d, nr_r, freq=FREQUENCY, temperature=TNOM, metals=None, *, trusted=True):
    """Series resistance in ohm from LA to LB at freq (Hz) and temperature (C); freq=0 gives DC."""
    w, s, d, nr_r = solved(w, s, d, nr_r) if trusted else check(w, s, d, nr_r)
    metals = metals or kit_metals()
    if not (isinstance(freq, Real) and math.isfinite(freq) and freq >= 0):
        raise ValueError(f"spiral: freq = {freq!r} is not a frequency")
    winding, underpass, arrays = lengths(w, s, d, nr_r)
    top2 = metals.sheet_top2 * winding / w
    top1 = metals.sheet_top1 * underpass / w
    if freq > 0:
        top2 *= (skin(metals.thickness_top2, metals.sheet_top2, freq)
                 + crowding(w, s, metals.sheet_top2, freq))
        top1 *= skin(metals.thickness_top1, metals.sheet_top1, freq)
    vias = arrays * metals.cut / cuts(w, metals)
    return (top2 + top1 + vias) * (1 + metals.tc1 * (temperature - TNOM))


def quality(w, s, d, nr_r, freq, temperature=TNOM, metals=None, *, trusted=True):
    """Q = omega L / R_ac of the winding alone, LA to LB."""
    if not (isinstance(freq, Real) and freq > 0):
        raise ValueError(f"spiral: freq = {freq!r} is not above zero")
    reactance = 2 * math.pi * freq * inductance(w, s, d, nr_r, trusted=trusted)
    return reactance / resistance(w, s, d, nr_r, freq, temperature, metals, trusted=trusted)


def impedance(w, s, d, nr_r, freq, coefficients=SHEET, temperature=TNOM, metals=None, *, trusted=True):
    """Z in ohm from LA to LB of the model with its shunt branch on and LC open, as a one-port
    between LA and LB sees it: the two halves, their coupling and the capacitors to SUB. It takes
    the model's resistance whatever the coefficients, so it is refused outside the solved family
    unless trusted is False."""
    import numpy as np

    if not (isinstance(freq, Real) and freq > 0):
        raise ValueError(f"spiral: freq = {freq!r} is not above zero")
    w, s, d, nr_r = solved(w, s, d, nr_r) if trusted else check(w, s, d, nr_r)
    omega = 2 * math.pi * freq
    total = inductance(w, s, d, nr_r, coefficients, trusted=False)
    half, coupling = halves(w, s, d, nr_r, trusted=False)
    half *= total / (2 * half * (1 + coupling))
    end = resistance(w, s, d, nr_r, freq, temperature, metals, trusted=False) / 2
    side_a, centre, side_b = shunt_capacitance(w, s, d, nr_r, metals, trusted=False)

    # nodes LA, the first half's start, LC, the second half's end, LB; SUB is ground
    admittance = np.zeros((5, 5), dtype=complex)

    def stamp(a, b, value):
        admittance[a, a] += value
        admittance[b, b] += value
        admittance[a, b] -= value
        admittance[b, a] -= value

    stamp(0, 1, 1 / end)
    stamp(3, 4, 1 / end)
    branches = ((1, 2), (2, 3))
    mutual = np.linalg.inv(1j * omega * half * np.array([[1, coupling], [coupling, 1]]))
    for i, (a, b) in enumerate(branches):
        for j, (c, e) in enumerate(branches):
            admittance[a, c] += mutual[i, j]
            admittance[a, e] -= mutual[i, j]
            admittance[b, c] -= mutual[i, j]
            admittance[b, e] += mutual[i, j]
    for node, capacitance in ((0, side_a), (2, centre), (4, side_b)):
        admittance[node, node] += 1j * omega * capacitance
    voltage = np.linalg.solve(admittance, np.array([1, 0, 0, 0, -1], dtype=complex))
    return complex(voltage[0] - voltage[4])


# shunt capacitance

def shunt_capacitance(w, s, d, nr_r, metals=None, *, trusted=True):
    """Capacitance in F of the TopMetal2 winding to substrate, split as (LA, LC, LB).

    Each half puts half of its capacitance at either end, so LC, where the halves meet, takes
    half of the whole and LA and LB a quarter each.
    """
    w, s, d, nr_r = solved(w, s, d, nr_r) if trusted else check(w, s, d, nr_r)
    metals = metals or kit_metals()
    winding, _, _ = lengths(w, s, d, nr_r)
    total = metals.area_cap * winding * w + metals.perimeter_cap * 2 * winding
    return total / 4, total / 2, total / 4


# SPICE model

HEADER = """\
* Generated by `python3 -m howspark.spiral` from the closed forms in howspark/spiral.py. Do not edit.
* Kit numbers: the nominal Magic extraction table (sheet resistance, TopVia2 cut, TopMetal2
* capacitance to substrate), the ITF layer stack (thickness), the DRC rules (TopVia2 cuts) and
* the tc1 of the kit's parasitic metal resistor Rparasitic.
"""

BODY = """\
.subckt inductor3 LA LC LB SUB w=0 s=0 d=0 nr_r=0 shunt=1 freq={freq}
.param sheet_top2={sheet_top2} sheet_top1={sheet_top1}
+ thickness_top2={thickness_top2} thickness_top1={thickness_top1}
+ cut={cut} cut_size={cut_size} cut_space={cut_space} cut_enclosure={cut_enclosure}
+ area_cap={area_cap} perimeter_cap={perimeter_cap} tc_metal={tc1}
+ mu0={mu0} two_pi={two_pi} octagon={octagon} c1={c1} c2={c2} c3={c3} c4={c4}

* An instance without w, s, d or nr_r gets 0, and guard then makes the resistance infinite so
* that ngspice stops instead of simulating a spiral nobody drew.
.param guard={{1/((w>0)*(s>0)*(d>0)*(nr_r>=2)*(nr_r==floor(nr_r)))}}

* inductance
.param outer={{d+2*nr_r*w+2*(nr_r-1)*s}}
.param average={{(outer+d)/2}}
.param fill={{(outer-d)/(outer+d)}}
.param l_total={{mu0*nr_r*nr_r*average*c1/2*(ln(c2/fill)+c3*fill+c4*fill*fill)}}
.param half_turns={{nr_r/2}}
.param half_fill={{(half_turns*w+(half_turns-1)*(w+2*s))/average}}
.param l_half={{mu0*half_turns*half_turns*average*c1/2*(ln(c2/half_fill)+c3*half_fill+c4*half_fill*half_fill)}}
.param coupling={{l_total/(2*l_half)-1}}

* resistance at freq
.param winding={{octagon*nr_r*average}}
.param underpass={{2*(nr_r*w+(nr_r-1)*s)+(nr_r-1)*(sqrt(2)*(w+s)+w)}}
.param side={{floor((w-2*cut_enclosure+cut_space)/(cut_size+cut_space)+1e-6)}}
.param vias={{2*nr_r*cut/(side*side)}}
.param x_top2={{thickness_top2/sqrt(sheet_top2*thickness_top2/(two_pi/2*freq*mu0))}}
.param skin_top2={{x_top2*(sinh(x_top2)+sin(x_top2))/(4*(sinh(x_top2/2)*sinh(x_top2/2)+sin(x_top2/2)*sin(x_top2/2)))}}
.param x_top1={{thickness_top1/sqrt(sheet_top1*thickness_top1/(two_pi/2*freq*mu0))}}
.param skin_top1={{x_top1*(sinh(x_top1)+sin(x_top1))/(4*(sinh(x_top1/2)*sinh(x_top1/2)+sin(x_top1/2)*sin(x_top1/2)))}}
.param ratio={{freq/(3.1*(w+s)*sheet_top2/(two_pi*mu0*w*w))}}
.param crowding={{ratio*ratio/10/sqrt(1+ratio*ratio*ratio)}}
.param r_half={{guard*(sheet_top2*winding/w*(skin_top2+crowding)+sheet_top1*underpass/w*skin_top1+vias)/2}}

* shunt capacitance
.param c_total={{area_cap*winding*w+perimeter_cap*2*winding}}

r1 LA 1 r={{r_half}} tc1={{tc_metal}}
l1 1 LC {{l_half}}
l2 LC 2 {{l_half}}
r2 2 LB r={{r_half}} tc1={{tc_metal}}
k1 l1 l2 {{coupling}}
csub_a LA SUB {{shunt*c_total/4}}
csub_c LC SUB {{shunt*c_total/2}}
csub_b LB SUB {{shunt*c_total/4}}
.ends inductor3
"""


def subcircuit(metals=None):
    """Text of models/inductor3.lib."""
    metals = metals or kit_metals()
    for name, value in vars(metals).items():
        if not (isinstance(value, Real) and math.isfinite(value) and value > 0):
            raise ValueError(f"spiral: the kit number {name} = {value!r} is not above zero")
    c1, c2, c3, c4 = SHEET
    values = dict(vars(metals), freq=FREQUENCY, mu0=mu_0, two_pi=2 * math.pi, octagon=OCTAGON,
                  c1=c1, c2=c2, c3=c3, c4=c4)
    return HEADER + BODY.format(**{name: f"{float(value):.12g}" for name, value in values.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.spiral",
                                     description="Write the inductor3 model from the kit's numbers.")
    parser.add_argument("output", type=Path, help="model file to write, such as models/inductor3.lib")
    arguments = parser.parse_args(argv)
    try:
        kit()
        text = subcircuit()
        arguments.output.write_text(text)
    except (KitError, ModelError, ValueError, OSError) as error:
        print(f"howspark.spiral: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
