import math
import re
from pathlib import Path

import klayout.db as db
import pytest
from scipy.constants import mu_0
from scipy.integrate import dblquad

from conftest import python_into_full_stdout
from howspark import greenhouse, spiral
from howspark import layout as gen
from howspark.kit import kit
from howspark.layout.base import layer

ROOT = Path(__file__).resolve().parents[1]
PULSER = (8e-6, 3e-6, 120e-6, 2)
WIDTH, THICKNESS = 8e-6, 3e-6


def neumann(first, second):
    """Mutual inductance of two straight filaments by numerical quadrature of the Neumann integral."""
    (x1, y1), (x2, y2) = first
    (x3, y3), (x4, y4) = second
    one, two = math.dist(*first), math.dist(*second)
    e = ((x2 - x1) / one, (y2 - y1) / one)
    f = ((x4 - x3) / two, (y4 - y3) / two)

    def inverse(t, s):
        return 1 / math.hypot(x1 + s * e[0] - x3 - t * f[0], y1 + s * e[1] - y3 - t * f[1])

    value, _ = dblquad(inverse, 0, one, 0, two, epsabs=0, epsrel=1e-11)
    return mu_0 / (4 * math.pi) * (e[0] * f[0] + e[1] * f[1]) * value


# partial inductances

@pytest.mark.parametrize("side", [200e-6, 1000e-6])
def test_square_loop_against_grover(side):
    # Grover's square of rectangular wire, 0.008 a (ln(a / (b + c)) + 0.2235 (b + c) / a + 0.726) uH with a in cm
    girth = WIDTH + THICKNESS
    expected = 0.008e-6 * side * 100 * (math.log(side / girth) + 0.2235 * girth / side + 0.726)
    corners = [(0, 0), (side, 0), (side, side), (0, side), (0, 0)]
    assert greenhouse.partial_sum(corners, WIDTH, THICKNESS) == pytest.approx(expected, rel=0.005, abs=0)


def test_square_loop_needs_its_mutual_terms():
    # opposite sides take about 11 percent off a 200 um square, twenty times the tolerance above
    side = 200e-6
    corners = [(0, 0), (side, 0), (side, side), (0, side), (0, 0)]
    selves = 4 * greenhouse.bar(side, WIDTH, THICKNESS)
    opposite = greenhouse.mutual(((0, 0), (side, 0)), ((side, side), (0, side)), WIDTH)
    assert opposite < 0
    assert greenhouse.partial_sum(corners, WIDTH, THICKNESS) == pytest.approx(selves + 4 * opposite, rel=1e-12, abs=0)
    assert -4 * opposite / (selves + 4 * opposite) > 0.1


@pytest.mark.parametrize("first, second", [
    (((0, 0), (1, 0)), ((2, 1), (3, 2))),
    (((0, 0), (1, 0)), ((1, 0), (1.7, 0.7))),
    (((0, 0), (1, 0)), ((1.7, 0.7), (1, 0))),
    (((-1, 0), (0, 0)), ((0, 0), (-0.7, 0.7))),
    (((0, 0), (2, 0)), ((0.5, 0.3), (1.5, 1.3))),
    (((0, 0), (2, 0)), ((3, -0.5), (2.5, 0.0))),
    (((0, 0), (0, 1)), ((0.4, 0.2), (1.1, 0.9))),
], ids=["45 apart", "45 at a corner", "135 at a corner", "sharp corner", "45 over", "135 beyond", "vertical"])
def test_inclined_mutual_against_quadrature(first, second):
    scaled = [tuple((x * 1e-4, y * 1e-4) for x, y in segment) for segment in (first, second)]
    assert greenhouse.inclined(*scaled) == pytest.approx(neumann(*scaled), rel=1e-8, abs=0)


@pytest.mark.parametrize("first, second", [
    (((0, 0), (1, 0)), ((0.3, 0.5), (2.1, 0.5))),
    (((0, 0), (1, 0)), ((2.1, -0.5), (0.3, -0.5))),
    (((0, 0), (1, 1)), ((1.5, 0.5), (2.5, 1.5))),
], ids=["offset", "opposite", "45 degree pair"])
def test_parallel_mutual_against_quadrature(first, second):
    scaled = [tuple((x * 1e-4, y * 1e-4) for x, y in segment) for segment in (first, second)]
    (x1, y1), (x2, y2) = scaled[0]
    (x3, y3), _ = scaled[1]
    spacing = abs((x3 - x1) * (y2 - y1) - (y3 - y1) * (x2 - x1)) / math.dist(*scaled[0])
    assert greenhouse.parallel(*scaled, spacing) == pytest.approx(neumann(*scaled), rel=1e-8, abs=0)


def test_perpendicular_segments_have_no_mutual():
    assert greenhouse.mutual(((0, 0), (1e-4, 0)), ((2e-4, 1e-5), (2e-4, 1e-4)), WIDTH) == 0


def test_strip_distance_by_hand():
    # Greenhouse's series ln d - sum 1 / (2n (2n + 1) (n + 1) (d / w)^2n) at d = 2 w
    series = sum(1 / (2 * n * (2 * n + 1) * (n + 1) * 4**n) for n in range(1, 30))
    assert greenhouse.strip_distance(2 * WIDTH, WIDTH) == pytest.approx(2 * WIDTH * math.exp(-series), rel=1e-12)
    assert greenhouse.strip_distance(0, WIDTH) == pytest.approx(WIDTH * math.exp(-1.5), rel=1e-12)
    assert greenhouse.strip_distance(WIDTH, WIDTH) < WIDTH


# the drawn path

def test_centre_line_of_the_pulser_spiral_by_hand():
    points = [(round(x * 1e6, 4), round(y * 1e6, 4)) for x, y in greenhouse.centre_line(*PULSER)]
    # LA's via sits gap + w / 2 = 7 + 4 um left of centre on the inner turn's centre line, 64 um down
    assert points[0] == (-11, -64)
    # the 45 degree edges at 84.855 and 96.17 um put the centre line's corner 26.5125 um off the axis
    assert points[1] == (-26.5125, -64)
    assert points[-1] == (11, -64)
    assert len(points) == 22


@pytest.mark.parametrize("geometry", [PULSER, (8e-6, 3e-6, 160e-6, 4), (6e-6, 2e-6, 110e-6, 6)])
def test_centre_line_is_symmetric_and_as_long_as_the_winding(geometry):
    points = greenhouse.centre_line(*geometry)
    mirrored = [(-x, y) for x, y in reversed(points)]
    assert max(math.dist(a, b) for a, b in zip(points, mirrored)) < 1e-12
    length = sum(math.dist(a, b) for a, b in zip(points, points[1:]))
    winding, _, _ = spiral.lengths(*spiral.check(*geometry))
    assert length == pytest.approx(winding, rel=0.03)


@pytest.mark.parametrize("geometry", [PULSER, (8e-6, 3e-6, 160e-6, 4)])
def test_centre_line_runs_on_the_drawn_metal(geometry):
    width, space, diameter, turns = geometry
    layout = gen.new_layout()
    cell = layout.create_cell("spiral_ct")
    gen.spiral_ct(cell, width * 1e6, space * 1e6, diameter * 1e6, turns)
    metal = (db.Region(cell.shapes(layer(layout, "TopMetal2"))) + db.Region(cell.shapes(layer(layout, "TopMetal1"))))
    metal.merge()
    points = greenhouse.centre_line(*geometry, leads=True)
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        for share in (0, 0.25, 0.5, 0.75):
            spot = db.Point(round((x1 + share * (x2 - x1)) * 1e9), round((y1 + share * (y2 - y1)) * 1e9))
            probe = db.Region(db.Box(spot, spot).enlarged(5))
            assert (probe - metal).is_empty(), f"({spot.x / 1e3}, {spot.y / 1e3}) um is off the metal"


def test_centre_line_leaves_through_the_marker():
    points = greenhouse.centre_line(*PULSER, leads=True)
    # the marker runs 20 um beyond the outer turn's edge at 79 um
    assert [(round(x * 1e6, 4), round(y * 1e6, 4)) for x, y in (points[0], points[-1])] == [(-11, -99), (11, -99)]


# the spiral

def test_pulser_spiral_below_the_published_current_sheet():
    winding = greenhouse.inductance(*PULSER)
    leads = greenhouse.inductance(*PULSER, leads=True)
    assert 0.9e-9 < winding < leads < spiral.inductance(*PULSER, spiral.MOHAN)
    assert spiral.inductance(*PULSER, spiral.MOHAN) / leads - 1 == pytest.approx(0.065, abs=0.01)


def test_fitted_model_within_three_percent_of_the_partial_sum():
    assert spiral.inductance(*PULSER) == pytest.approx(greenhouse.inductance(*PULSER, leads=True), rel=0.03, abs=0)


@pytest.mark.parametrize("geometry", [PULSER, (8e-6, 3e-6, 160e-6, 4)])
def test_centre_filaments_within_a_percent_of_thin_strips(geometry):
    points = greenhouse.centre_line(*geometry)
    filaments = greenhouse.partial_sum(points, geometry[0], 0.0)
    assert filaments == pytest.approx(greenhouse.thin_strips(points, geometry[0], 8), rel=0.01, abs=0)


def test_offset_of_a_square_by_hand():
    corners = [(0, 0), (4, 0), (4, 4), (0, 4), (0, 1)]
    moved = [coordinate for point in greenhouse.offset(corners, 1) for coordinate in point]
    assert moved == pytest.approx([0, 1, 3, 1, 3, 3, 1, 3, 1, 1], abs=1e-12)


# sizes

@pytest.mark.parametrize("sizes, message", [
    ((8e-6, 3e-6, 120e-6, 3), "even whole number"),
    ((None, 3e-6, 120e-6, 2), "w is missing"),
    (("8u", 3e-6, 120e-6, 2), "'8u' is not a number"),
    ((8e-6, 3.002e-6, 120e-6, 2), "off the"),
    ((8e-6, 3e-6, 120e-6, 1), "at least 2"),
])
def test_bad_sizes_fail(sizes, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        greenhouse.inductance(*sizes)


def test_smallest_hole_passes_and_one_step_less_fails():
    with pytest.raises(ValueError, match="too small") as error:
        greenhouse.inductance(8e-6, 3e-6, 120e-6, 4)
    least = float(re.search(r"need at least (\S+) um", str(error.value)).group(1))
    assert greenhouse.inductance(8e-6, 3e-6, least * 1e-6, 4) > 0
    with pytest.raises(ValueError, match="too small"):
        greenhouse.inductance(8e-6, 3e-6, (least - 2 * kit().rule("grid")) * 1e-6, 4)


# command

def test_command_prints_the_table_of_the_model_page(capsys):
    assert greenhouse.main([]) == 0
    printed = capsys.readouterr().out.strip()
    assert printed in (ROOT / "doc" / "spiral_model.md").read_text()


@pytest.mark.parametrize("arguments, message", [
    (["8,3,120"], "is not w,s,d,nr_r in um"),
    (["8,3,x,2"], "is not w,s,d,nr_r in um"),
    (["--strips", "0"], "not a count of at least 1"),
])
def test_command_refuses_garbled_arguments(capsys, arguments, message):
    with pytest.raises(SystemExit) as stop:
        greenhouse.main(arguments)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


def test_command_reports_a_spiral_it_cannot_draw(capsys):
    assert greenhouse.main(["8,3,120,3"]) == 1
    assert "even whole number" in capsys.readouterr().err


def test_stdout_that_cannot_be_written_fails():
    result = python_into_full_stdout("-m", "howspark.greenhouse")
    assert result.returncode == 2
    assert result.stderr.strip() == ("howspark.greenhouse: error: cannot write to standard output "
                                     "(No space left on device)")
