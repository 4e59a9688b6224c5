# ============================================================================
# kit_rules.py -- LU.b and wide-metal spacing on a layout
# ============================================================================
#
# Usage: $PYTHON_EXE scripts/kit_rules.py LAYOUT.gds TOPCELL

import math
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers and rules of the kit
# ----------------------------------------------------------------------------
ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB     = (60, 0)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

LU_B = 20.0

# Rule, layer, width above, parallel run above, space, layer excluded from
# the wide lines
SPACING = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22, None),
    ("M1.f",   "Metal1",    10.00, 10.0, 0.60, None),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24, None),
    ("M2.f",   "Metal2",    10.00, 10.0, 0.60, None),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24, None),
    ("M3.f",   "Metal3",    10.00, 10.0, 0.60, None),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24, None),
    ("M4.f",   "Metal4",    10.00, 10.0, 0.60, None),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24, None),
    ("M5.f",   "Metal5",    10.00, 10.0, 0.60, None),
    ("TM2.bR", "TopMetal2",  5.00, 50.0, 5.00, IND),
]


class CannotRun(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def read_top(path, name):
    if not Path(path).is_file():
        raise CannotRun(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")
    top = layout.cell(name)
    if top is None:
        raise CannotRun(f"no cell {name} in {path}")
    return layout, top


def shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def box_text(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
# The kit's deck takes PWell as all of the layout outside NWell, PWell:block
# and a 1 nm rim of DigiSub, so N+ and ties in isolated p-wells count as in
# the substrate.  N+ is Activ outside pSD and nSD:block, a tie is Activ in
# pSD.  The kit's deck grows ties by octagons, which reach up to 8 % further
# at their corners, 22.5 degrees off the axes, and passes a whole N+ area
# once any part of it is in reach.  Here ties grow by a disc and every part
# of N+ is measured as the rule reads.

# The disc's vertices are rounded towards its centre, and its chords stay
# within a quarter grid step of the circle, so the disc lies inside the true
# one and a distance reads at most two grid steps long, on the side of a
# violation.
def disc(radius):
    half_step = math.acos(1.0 - 0.25 / radius) if radius > 1 else math.pi / 4
    count = max(64, 8 * math.ceil(math.pi / half_step / 8))
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / count)),
                       int(radius * math.sin(2 * math.pi * k / count)))
              for k in range(count)]
    return db.Polygon(points)


# Ties come in as convex pieces without merged semantics, because a sum
# over a polygon with holes, such as a tie ring, takes seconds.
def grown(ties, radius):
    return ties.minkowski_sum(disc(radius))


def farthest(piece, ties, low, high):
    while high - low > 1:
        middle = (low + high) // 2
        if (piece - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


# Any point of the ties bounds the distance from the corners of the piece's
# box, and only ties within that bound of the box can be the nearest.
def upper_bound(piece, ties):
    anchor = next(next(ties.each()).each_point_hull())
    box = piece.bbox()
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    return math.ceil(max(corner.distance(anchor) for corner in corners)) + 1


def latchup(layout, top):
    dbu = layout.dbu

    # PWell, N+ and ties
    chip = db.Region(top.bbox())
    activ = shapes(layout, top, ACTIV)
    psd = shapes(layout, top, PSD)
    digisub = shapes(layout, top, DIGISUB)
    rim = digisub - digisub.sized(-max(1, round(0.001 / dbu)))
    pwell = chip - shapes(layout, top, NWELL) - shapes(layout, top, PWELL_BLOCK) - rim

    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd & pwell).decompose_convex_to_region()
    ties.merged_semantics = False
    if nplus.is_empty():
        raise CannotRun("no N+ Activ in PWell")

    # N+ beyond the bound
    bound = round(LU_B / dbu)
    far = nplus if ties.is_empty() else nplus - grown(ties, bound)
    lines = []
    for polygon in far.each():
        piece = db.Region(polygon)
        box = box_text(polygon.bbox(), dbu)
        if ties.is_empty():
            lines.append(f"LU.b at {box}: N+ with no tie in the layout, limit {LU_B:.1f} um")
            continue
        high = upper_bound(piece, ties)
        near = ties.interacting(db.Region(polygon.bbox().enlarged(high, high)))
        near.merged_semantics = False
        distance = farthest(piece, near, bound, high) * dbu
        lines.append(f"LU.b at {box}: N+ {distance:.3f} um from a tie, limit {LU_B:.1f} um")
    return lines


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
# Shielding is off, because the wide part of a facing wide line shields its
# own edge and the kit's deck misses two wide lines too close.  Each such
# pair is then found from both sides, so pairs are kept once by extent.
def spacing(layout, top, rule):
    name, layer, width, run, space, excluded = rule
    dbu = layout.dbu
    metal = shapes(layout, top, METALS[layer])
    if metal.is_empty():
        raise CannotRun(f"no shapes on {layer}")

    # Wide lines and their neighbours
    source = metal if excluded is None else metal - shapes(layout, top, excluded)
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Euclidian,
                                   None, round(run / dbu) + 1, None, False)
    found = {}
    for pair in pairs.each():
        found.setdefault(str(pair.bbox()), pair)
    return [f"{name} at {box_text(pair.bbox(), dbu)}: space {pair.distance() * dbu:.3f} um, "
            f"limit {space:.2f} um" for pair in found.values()]


def spacing_text(rule):
    name, layer, width, run, space, excluded = rule
    text = (f"{layer} space at least {space:.2f} um beside width above {width:.2f} um "
            f"over run above {run:.1f} um")
    return text if excluded is None else text + " outside IND"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def main(arguments):
    if len(arguments) != 2:
        print("usage: kit_rules.py LAYOUT.gds TOPCELL", file=sys.stderr)
        return 2
    try:
        layout, top = read_top(*arguments)
    except CannotRun as error:
        print(f"kit_rules: {error}")
        return 2

    checks = [("LU.b", f"N+ Activ in PWell within {LU_B:.1f} um of a pSD-PWell tie",
               lambda: latchup(layout, top))]
    for rule in SPACING:
        checks.append((rule[0], spacing_text(rule), lambda rule=rule: spacing(layout, top, rule)))

    summary = []
    total = 0
    failed = 0
    for name, text, check in checks:
        try:
            lines = check()
        except CannotRun as error:
            summary.append(f"{name}: not run, {error}")
            failed += 1
            continue
        for line in lines:
            print(line)
        summary.append(f"{name}: {len(lines)} violations, {text}")
        total += len(lines)

    print("\n".join(summary))
    if failed:
        print(f"kit_rules: {total} violations, {failed} rules not run")
        return 2
    print(f"kit_rules: {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
