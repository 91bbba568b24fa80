"""Inductance of the drawn spiral as a sum of the partial inductances of its straight segments."""

import argparse
import math
import sys

from scipy.constants import mu_0

from howspark import sim, spiral
from howspark.layout import spiral as generator
from howspark.layout.base import new_layout
from howspark.models import ModelError

SCALE = mu_0 / (4 * math.pi)
BAR = 0.50049
COMPARED = ((8, 3, 120, 2), (8, 3, 160, 2), (8, 3, 160, 4), (5, 2, 100, 4))


# partial inductances

def bar(length, width, thickness):
    """Self-inductance in H of a straight bar of rectangular section with uniform current."""
    girth = width + thickness
    return 2 * SCALE * length * (math.log(2 * length / girth) + BAR + girth / (3 * length))


def xlogx(value):
    return value * value * math.log(abs(value)) if value else 0.0


def strip_distance(distance, width):
    """Geometric mean distance in m of two parallel strips of one width side by side in a plane.

    distance is between their centre lines, and 0 gives the strip's own mean distance, 0.2231 w.
    """
    numerator = xlogx(distance + width) + xlogx(distance - width) - 2 * xlogx(distance)
    return math.exp(numerator / (2 * width * width) - 1.5)


def parallel(first, second, spacing):
    """Mutual inductance in H of two parallel filaments spacing apart, of any length and offset."""
    (x1, y1), (x2, y2) = first
    length = math.hypot(x2 - x1, y2 - y1)
    along = ((x2 - x1) / length, (y2 - y1) / length)
    a1, a2 = x1 * along[0] + y1 * along[1], x2 * along[0] + y2 * along[1]
    b1, b2 = (point[0] * along[0] + point[1] * along[1] for point in second)

    def primitive(z):
        return z * math.asinh(z / spacing) - math.hypot(z, spacing)

    return SCALE * (primitive(a2 - b1) - primitive(a2 - b2) - primitive(a1 - b1) + primitive(a1 - b2))


def inclined(first, second):
    """Mutual inductance in H of two coplanar straight filaments that are not parallel.

    Measured from the crossing point of their lines, with u along the first and v along the
    second, the Neumann integral of 1 / r has the primitive u ln(v - u c + r) + v ln(u - v c + r),
    where c is the cosine of the angle between them.
    """
    (px, py), (qx, qy) = first[0], second[0]
    first_length = math.hypot(first[1][0] - px, first[1][1] - py)
    second_length = math.hypot(second[1][0] - qx, second[1][1] - qy)
    ex, ey = (first[1][0] - px) / first_length, (first[1][1] - py) / first_length
    fx, fy = (second[1][0] - qx) / second_length, (second[1][1] - qy) / second_length
    cosine, sine = ex * fx + ey * fy, ex * fy - ey * fx
    dx, dy = qx - px, qy - py
    u1 = -(dx * fy - dy * fx) / sine
    v1 = -(dx * ey - dy * ex) / sine
    u2, v2 = u1 + first_length, v1 + second_length

    def term(p, q):
        # q - p c + r cancels when q - p c is large and negative, so we take its conjugate form there
        if p == 0:
            return 0.0
        lead = q - p * cosine
        root = math.hypot(lead, p * sine)
        reach = lead + root if lead >= 0 else (p * sine) ** 2 / (root - lead)
        return p * math.log(reach)

    def primitive(u, v):
        return term(u, v) + term(v, u)

    integral = primitive(u2, v2) - primitive(u1, v2) - primitive(u2, v1) + primitive(u1, v1)
    return SCALE * cosine * integral


def mutual(first, second, width):
    """Mutual inductance in H of two coplanar segments of tracks width wide."""
    (x1, y1), (x2, y2) = first
    (x3, y3), (x4, y4) = second
    cross = (x2 - x1) * (y4 - y3) - (y2 - y1) * (x4 - x3)
    dot = (x2 - x1) * (x4 - x3) + (y2 - y1) * (y4 - y3)
    scale = math.hypot(x2 - x1, y2 - y1) * math.hypot(x4 - x3, y4 - y3)
    if abs(dot) < 1e-9 * scale:
        return 0.0
    if abs(cross) > 1e-9 * scale:
        return inclined(first, second)
    length = math.hypot(x2 - x1, y2 - y1)
    spacing = abs((x3 - x1) * (y2 - y1) - (y3 - y1) * (x2 - x1)) / length
    return parallel(first, second, strip_distance(spacing, width))


def partial_sum(points, width, thickness):
    """Inductance in H of a path of straight tracks through points (m), all in one plane."""
    segments = list(zip(points, points[1:]))
    total = sum(bar(math.dist(*segment), width, thickness) for segment in segments)
    for index, first in enumerate(segments):
        for second in segments[index + 1:]:
            total += 2 * mutual(first, second, width)
    return total


def offset(points, distance):
    """The path moved sideways by distance in m, to the left of its direction, with mitred corners."""
    normals = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        length = math.hypot(x2 - x1, y2 - y1)
        normals.append((-(y2 - y1) / length, (x2 - x1) / length))
    moved = [(points[0][0] + distance * normals[0][0], points[0][1] + distance * normals[0][1])]
    for (x, y), before, after in zip(points[1:-1], normals, normals[1:]):
        reach = distance / (1 + before[0] * after[0] + before[1] * after[1])
        moved.append((x + reach * (before[0] + after[0]), y + reach * (before[1] + after[1])))
    moved.append((points[-1][0] + distance * normals[-1][0], points[-1][1] + distance * normals[-1][1]))
    return moved


def thin_strips(points, width, count):
    """Inductance in H of the path as count thin strips side by side, each carrying 1 / count.

    This takes the corners and the 45 degree pairs at their real width rather than as centre
    filaments. The strips have no thickness, because the mean distance of strips side by side
    leaves thickness out, so compare it with partial_sum at zero thickness.
    """
    narrow = width / count
    paths = [offset(points, (index + 0.5) * narrow - width / 2) for index in range(count)]
    segments = [segment for path in paths for segment in zip(path, path[1:])]
    total = sum(bar(math.dist(*segment), narrow, 0.0) for segment in segments)
    for index, first in enumerate(segments):
        for second in segments[index + 1:]:
            total += 2 * mutual(first, second, narrow)
    return total / (count * count)


# the drawn path

def centre_line(w, s, d, nr_r, leads=False):
    """Points in m of the winding's centre line from LA to LB, as the generator draws it.

    The path starts at the TopVia2 of LA on the inner turn, runs out along one half of the winding
    to the outer turn and back along the other half to LB. With leads, it starts and ends where
    LA and LB cross the IND marker.
    """
    w, s, d, nr_r = spiral.check(w, s, d, nr_r)
    width, space, diameter = (round(size * 1e6, 6) for size in (w, s, d))
    generator.check(width, space, diameter, nr_r)
    layout = new_layout()
    draw = generator.Drawing(layout.create_cell("spiral_ct"))
    geometry = generator.winding(draw, width, space, diameter, nr_r)

    # centre lines in dbu
    flat = [(low + high) / 2 for low, high in zip(geometry.low, geometry.high)]
    diagonal = [(inner + outer) / 2 for inner, outer in zip(geometry.inner_diagonal, geometry.outer_diagonal)]
    band = []
    for k in range(nr_r - 1):
        inner, outer = (geometry.low[k], geometry.high[k]), (geometry.low[k + 1], geometry.high[k + 1])
        band.append(sum(generator.band_edges(draw, inner, outer, width)) / 2)
    lead = geometry.gap + draw.n(width) / 2

    def half_turn(k, side, start):
        m, corner = flat[k], diagonal[k] - flat[k]
        return [(side * corner, start * m), (side * m, start * corner),
                (side * m, -start * corner), (side * corner, -start * m)]

    def crossing(k, side, outward):
        # Crossovers sit on the top for even k and on the bottom for odd k.
        level = 1 if k % 2 == 0 else -1
        ends = [(side * (band[k] - flat[k]), level * flat[k]), (side * (band[k] - flat[k + 1]), level * flat[k + 1])]
        return ends if outward else ends[::-1]

    # out along one half
    path = [(-lead, -flat[0])]
    for k in range(nr_r - 1):
        side = -1 if k % 2 == 0 else 1
        path += half_turn(k, side, side) + crossing(k, side, outward=True)

    # round the outer turn past LC, and back along the other half
    path += half_turn(nr_r - 1, 1, 1) + half_turn(nr_r - 1, -1, -1)
    for k in reversed(range(nr_r - 1)):
        side = 1 if k % 2 == 0 else -1
        path += crossing(k, side, outward=False) + half_turn(k, side, side)
    path.append((lead, -flat[0]))

    if leads:
        marker = geometry.high[-1] + draw.n(generator.CLEARANCE)
        path = [(-lead, -marker)] + path + [(lead, -marker)]
    return [(draw.um(x) * 1e-6, draw.um(y) * 1e-6) for x, y in path]


def inductance(w, s, d, nr_r, metals=None, leads=False):
    """Inductance in H from LA to LB, the partial-inductance sum over the drawn TopMetal2 path."""
    metals = metals or spiral.kit_metals()
    points = centre_line(w, s, d, nr_r, leads)
    return partial_sum(points, spiral.check(w, s, d, nr_r)[0], metals.thickness_top2)


# comparison with the current-sheet expression

def geometry(text):
    try:
        values = [float(value) for value in text.split(",")]
    except ValueError:
        values = []
    if len(values) != 4:
        raise argparse.ArgumentTypeError(f"{text!r} is not w,s,d,nr_r in um, such as 8,3,120,2")
    return values


def table(geometries):
    lines = [f"| w (um) | s (um) | d (um) | nr_r | current sheet, c1 = {spiral.MOHAN[0]:g} (nH) "
             f"| model, c1 = {spiral.C1_FIT:g} (nH) | partial sum (nH) | with leads (nH) | model over leads (%) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for width, space, diameter, turns in geometries:
        sizes = (width * 1e-6, space * 1e-6, diameter * 1e-6, turns)
        # The comparison spans turn counts the EM table never solved, so the model answers untrusted here.
        published, model = spiral.inductance(*sizes, spiral.MOHAN), spiral.inductance(*sizes, trusted=False)
        winding, led = inductance(*sizes), inductance(*sizes, leads=True)
        lines.append(f"| {width:g} | {space:g} | {diameter:g} | {turns:g} | {published * 1e9:.3f} | {model * 1e9:.3f} "
                     f"| {winding * 1e9:.3f} | {led * 1e9:.3f} | {(model / led - 1) * 100:+.1f} |")
    return "\n".join(lines)


def strip_table(geometries, count):
    lines = [f"| w (um) | s (um) | d (um) | nr_r | centre filaments (nH) | {count} strips (nH) | difference (%) |",
             "|---|---|---|---|---|---|---|"]
    for width, space, diameter, turns in geometries:
        points = centre_line(width * 1e-6, space * 1e-6, diameter * 1e-6, turns)
        filaments = partial_sum(points, width * 1e-6, 0.0)
        strips = thin_strips(points, width * 1e-6, count)
        lines.append(f"| {width:g} | {space:g} | {diameter:g} | {turns:g} | {filaments * 1e9:.3f} "
                     f"| {strips * 1e9:.3f} | {(filaments / strips - 1) * 100:+.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.greenhouse",
                                     description="Compare the partial-inductance sum of the drawn spiral "
                                                 "with the current-sheet expression.")
    parser.add_argument("geometries", nargs="*", type=geometry, metavar="w,s,d,nr_r",
                        help="sizes in um and the turn count (default: the geometries of the model page)")
    parser.add_argument("--strips", type=int, metavar="N",
                        help="instead, compare the sum at zero thickness with N thin strips a track")
    arguments = parser.parse_args(argv)
    if arguments.strips is not None and arguments.strips < 1:
        parser.error(f"--strips {arguments.strips} is not a count of at least 1")
    geometries = arguments.geometries or COMPARED
    try:
        text = strip_table(geometries, arguments.strips) if arguments.strips else table(geometries)
    except (ModelError, ValueError) as error:
        print(f"howspark.greenhouse: {error}", file=sys.stderr)
        return 1
    return sim.emit("howspark.greenhouse", [text])


if __name__ == "__main__":
    sys.exit(main())
