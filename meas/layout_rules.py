"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on an SG13G2 GDS."""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_DISTANCE_UM = 20.0

# layer, name, and rules as (wider than, run above, least space) in um
WIDE_METAL = [
    ((8, 0), "Metal1", [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ((10, 0), "Metal2", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ((30, 0), "Metal3", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ((50, 0), "Metal4", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ((67, 0), "Metal5", [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ((134, 0), "TopMetal2", [(5.0, 50.0, 5.0)]),
]


class LayoutError(Exception):
    pass


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.b

def inscribed_disk(radius):
    """A 64-gon whose corners lie just inside the circle, so growing by it never overreaches."""
    reach = radius - 1
    return db.Polygon([
        db.Point(math.floor(reach * math.cos(2 * math.pi * k / 64)),
                 math.floor(reach * math.sin(2 * math.pi * k / 64)))
        for k in range(64)
    ])


def uncovered(nplus, ties, radius):
    if ties.is_empty():
        return nplus
    return nplus - ties.minkowski_sum(inscribed_disk(radius))


def tie_distance(layout, top):
    """N+ outside any well, pieces farther than the limit from a tie, and the farthest distance."""
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    outside_well = activ - flat(layout, top, NWELL) - flat(layout, top, PWELL_BLOCK)
    nplus = outside_well - psd - flat(layout, top, NSD_BLOCK)
    ties = (outside_well & psd).interacting(flat(layout, top, CONT))

    dbu = layout.dbu
    limit = round(TIE_DISTANCE_UM / dbu)
    far = uncovered(nplus, ties, limit)
    if nplus.is_empty():
        return far, 0.0
    if ties.is_empty():
        return far, math.inf

    # farthest point by bisection on the growth, to 10 nm
    low, high = 0, limit
    while not uncovered(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > round(0.01 / dbu):
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return far, high * dbu


# Wide-metal spacing

def projection(edge, onto):
    """Length of edge projected onto the segment onto."""
    dx, dy = onto.p2.x - onto.p1.x, onto.p2.y - onto.p1.y
    length = math.hypot(dx, dy)
    if length == 0:
        return 0.0
    ux, uy = dx / length, dy / length
    a = (edge.p1.x - onto.p1.x) * ux + (edge.p1.y - onto.p1.y) * uy
    b = (edge.p2.x - onto.p1.x) * ux + (edge.p2.y - onto.p1.y) * uy
    return max(0.0, min(max(a, b), length) - max(min(a, b), 0.0))


def wide_spacing(layout, top, layer, wider, run, space):
    """Edge pairs closer than space where a line wider than wider runs beside another for more than run."""
    dbu = layout.dbu
    metal = flat(layout, top, layer)
    half = round(wider / dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    close = metal.space_check(round(space / dbu), False, db.Metrics.Projection, None,
                              round(run / dbu) + 1, None)
    found = []
    for pair in close.each():
        for side, other in ((pair.first, pair.second), (pair.second, pair.first)):
            on_wide = db.Edges([side]) & wide_edges
            if any(projection(part, other) > run / dbu for part in on_wide.each()):
                found.append(pair)
                break
    return found


def describe_box(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def check(path, out=sys.stdout):
    layout, top = read_top(path)
    dbu = layout.dbu
    violations = 0

    far, farthest = tie_distance(layout, top)
    pieces = list(far.each())
    violations += len(pieces)
    shown = "none" if farthest == 0 else ("no tie" if math.isinf(farthest) else f"{farthest:.2f} um")
    print(f"LU.b farthest N+ from a substrate tie: {shown} (at most {TIE_DISTANCE_UM:g} um), "
          f"{len(pieces)} violations", file=out)
    for piece in pieces:
        print(f"  N+ beyond {TIE_DISTANCE_UM:g} um of a tie: {describe_box(piece.bbox(), dbu)}", file=out)

    for layer, name, rules in WIDE_METAL:
        for wider, run, space in rules:
            found = wide_spacing(layout, top, layer, wider, run, space)
            violations += len(found)
            print(f"{name} space {space:g} um beside lines wider than {wider:g} um over runs above "
                  f"{run:g} um: {len(found)} violations", file=out)
            for pair in found:
                print(f"  {pair.distance() * dbu:.3f} um at {describe_box(pair.bbox(), dbu)}", file=out)

    print(f"{path}: {'fail' if violations else 'pass'}, {violations} violations", file=out)
    return violations


def main(arguments):
    if len(arguments) != 1:
        print("usage: layout_rules.py GDS", file=sys.stderr)
        return 2
    try:
        return 1 if check(arguments[0]) else 0
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
