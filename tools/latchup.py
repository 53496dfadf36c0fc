import math
import sys
from pathlib import Path

import klayout.db as db

# KIT LAYERS
# Numbers as in the layer definitions of the kit's KLayout DRC deck.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

# LIMITS
TIE_REACH_UM = 20.0  # LU.b of the kit's rules, held for every part of each N+ area
DIGISUB_EDGE_UM = 0.001
CIRCLE_POINTS = 256
DISTANCE_STEP_UM = 0.01
LISTED_BOXES = 10


class LayoutError(Exception):
    pass


# DERIVATIONS
# As the kit's deck derives them for LU.b:
#   pwell    = extent - pwell_block - nwell - (digisub - digisub sized -1 nm)
#   nactiv   = activ - (psd + nsd_block)
#   ptap     = (activ & psd) & pwell
#   nact_fet = nactiv & pwell

def derive(layout, cell):
    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(cell.shapes(index)).merged()

    activ, psd, nsd_block = region(ACTIV), region(PSD), region(NSD_BLOCK)
    nwell, pwell_block, digisub = region(NWELL), region(PWELL_BLOCK), region(DIGISUB)

    extent = db.Region(cell.bbox())
    digisub_edge = digisub - digisub.sized(-round(DIGISUB_EDGE_UM / layout.dbu))
    pwell = extent - pwell_block - nwell - digisub_edge
    nactiv = activ - (psd + nsd_block)
    ptap = (activ & psd) & pwell
    nact_fet = nactiv & pwell
    return nact_fet.merged(), ptap.merged()


# REACH OF THE TIES
# The ties are grown by a Minkowski sum with a polygon inscribed in the circle
# of the reach, its vertices rounded towards the centre. It never reaches
# farther than the true distance and falls short of it by at most 3 nm, so the
# check is conservative. Square or octagonal sizing would reach up to 41% or 8%
# farther than the limit.

def disc(radius_dbu):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * k / CIRCLE_POINTS
        x, y = radius_dbu * math.cos(angle), radius_dbu * math.sin(angle)
        points.append(db.Point(math.trunc(x), math.trunc(y)))
    return db.Polygon(points)


def beyond(nact, ptap, reach_um, dbu):
    radius_dbu = round(reach_um / dbu)
    return nact - ptap.minkowski_sum(disc(radius_dbu))


def largest_distance(nact, ptap, low_um, high_um, dbu):
    # the reach that covers every N+ area, found by bisection to DISTANCE_STEP_UM
    while high_um - low_um > DISTANCE_STEP_UM:
        middle_um = (low_um + high_um) / 2
        if beyond(nact, ptap, middle_um, dbu).is_empty():
            high_um = middle_um
        else:
            low_um = middle_um
    return high_um


# ONE FILE

def read(path):
    if not Path(path).is_file():
        raise LayoutError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"KLayout cannot read it ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        raise LayoutError("several top cells (" + ", ".join(cell.name for cell in tops) + ")")
    top = tops[0]
    top.flatten(True)
    return layout, top


def box_um(box, dbu):
    return f"({box.left * dbu:.3f},{box.bottom * dbu:.3f};{box.right * dbu:.3f},{box.top * dbu:.3f})"


def check(path):
    layout, top = read(path)
    dbu = layout.dbu
    nact, ptap = derive(layout, top)
    areas = nact.count()
    if areas == 0:
        raise LayoutError(f"cell {top.name}: no N+ area outside an NWell")
    head = f"{path}: cell {top.name}: {areas} N+ area{'' if areas == 1 else 's'}"

    if ptap.is_empty():
        return False, f"{head}, no substrate tie: every N+ area is a violation"

    far = beyond(nact, ptap, TIE_REACH_UM, dbu)
    if far.is_empty():
        distance_um = largest_distance(nact, ptap, 0.0, TIE_REACH_UM, dbu)
        return True, f"{head}, largest distance to a substrate tie {distance_um:.2f} um"

    union = nact.bbox() + ptap.bbox()
    span_um = math.hypot(union.width(), union.height()) * dbu + DISTANCE_STEP_UM
    distance_um = largest_distance(nact, ptap, TIE_REACH_UM, span_um, dbu)
    boxes = [box_um(polygon.bbox(), dbu) for polygon in far.each()]
    listed = " ".join(boxes[:LISTED_BOXES])
    if len(boxes) > LISTED_BOXES:
        listed += f" and {len(boxes) - LISTED_BOXES} more"
    parts = f"{len(boxes)} part{'' if len(boxes) == 1 else 's'}"
    return False, (f"{head}, {parts} farther than {TIE_REACH_UM:.0f} um from a substrate tie, "
                   f"up to {distance_um:.2f} um, in boxes (um) {listed}")


def main(argv):
    if len(argv) < 2:
        print("usage: python3 tools/latchup.py GDS [GDS ...]", file=sys.stderr)
        return 2

    status = 0
    for path in argv[1:]:
        try:
            clean, line = check(path)
        except LayoutError as error:
            print(f"latchup: {path}: {error}", file=sys.stderr)
            status = max(status, 2)
            continue
        print(line if clean else f"VIOLATION {line}")
        if not clean:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
