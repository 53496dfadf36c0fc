import os
import sys

PDK_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PDK_PYTHON, os.path.join(PDK_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "jda_ota.gds")

# DEVICES
DEVICES = {
    "xt1": dict(cell="pmosHV", w="88u", l="2u", ng=4),
    "xt2": dict(cell="pmosHV", w="88u", l="2u", ng=4),
    "xpa1": dict(cell="pmosHV", w="250u", l="1u", ng=20),
    "xpa2": dict(cell="pmosHV", w="250u", l="1u", ng=20),
    "xpa3": dict(cell="pmosHV", w="250u", l="1u", ng=20),
    "xpa4": dict(cell="pmosHV", w="250u", l="1u", ng=20),
    "xpb1": dict(cell="pmosHV", w="250u", l="1u", ng=20),
    "xpb2": dict(cell="pmosHV", w="250u", l="1u", ng=20),
    "xpb3": dict(cell="pmosHV", w="250u", l="1u", ng=20),
    "xpb4": dict(cell="pmosHV", w="250u", l="1u", ng=20),
    "xfa1": dict(cell="nmosHV", w="70.4u", l="8u", ng=4),
    "xfa2": dict(cell="nmosHV", w="70.4u", l="8u", ng=4),
    "xfa3": dict(cell="nmosHV", w="70.4u", l="8u", ng=4),
    "xfa4": dict(cell="nmosHV", w="70.4u", l="8u", ng=4),
    "xfb1": dict(cell="nmosHV", w="70.4u", l="8u", ng=4),
    "xfb2": dict(cell="nmosHV", w="70.4u", l="8u", ng=4),
    "xfb3": dict(cell="nmosHV", w="70.4u", l="8u", ng=4),
    "xfb4": dict(cell="nmosHV", w="70.4u", l="8u", ng=4),
    "xsa": dict(cell="nmosHV", w="32u", l="8u", ng=4),
    "xsb": dict(cell="nmosHV", w="32u", l="8u", ng=4),
    "xca": dict(cell="nmosHV", w="24u", l="3u", ng=2),
    "xcb": dict(cell="nmosHV", w="24u", l="3u", ng=2),
    "xna": dict(cell="nmosHV", w="60u", l="0.6u", ng=6),
    "xnb": dict(cell="nmosHV", w="60u", l="0.6u", ng=6),
    "xla": dict(cell="pmosHV", w="88u", l="2u", ng=4),
    "xlb": dict(cell="pmosHV", w="88u", l="2u", ng=4),
    "xqa": dict(cell="pmosHV", w="40u", l="0.5u", ng=4),
    "xqb": dict(cell="pmosHV", w="40u", l="0.5u", ng=4),
    "xnp": dict(cell="nmosHV", w="90u", l="1u", ng=6),
    "xnn": dict(cell="nmosHV", w="90u", l="1u", ng=6),
    "xholdp": dict(cell="nmosHV", w="1u", l="0.6u", ng=1),
    "xholdn": dict(cell="nmosHV", w="1u", l="0.6u", ng=1),
    "xlp": dict(cell="pmosHV", w="400u", l="2u", ng=16),
    "xln": dict(cell="pmosHV", w="400u", l="2u", ng=16),
    "xrzp": dict(cell="rppd", w="2u", l="3.7u"),
    "xrzn": dict(cell="rppd", w="2u", l="3.7u"),
    "xccp": dict(cell="cmim", w="60.5u", l="60.5u"),
    "xccn": dict(cell="cmim", w="60.5u", l="60.5u"),
}

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "MIM": (36, 0),
    "PolyRes": (128, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}
LABEL = 25                  # datatype of port text on a metal layer

# RULES
GRID = 0.005
CONT = 0.16
CONT_PITCH = 0.36
CONT_ENCLOSURE = 0.07       # GatPoly and Metal1 past a contact
VIA = 0.19
VIA_PITCH = 0.41
VIA_MARGIN = 0.06           # cut to metal edge, past the 0.05 end enclosure
STRAP_MARGIN = 0.035        # Via1 in a 0.26 um gate strap
TERMINAL_MARGIN = 0.05      # Via1 in the rppd's 0.3 um terminal
M5_WIDE_SPACE = 0.6         # M5.f, beside the capacitor's bottom plate
WELL_SPACE = 2.5            # NW.b1 asks 1.8 between wells on different nets

# GEOMETRY (um)
GATE_BAR = (0.10, 0.63)     # from the Activ edge
GATE_CONT = (0.40, 0.56)
GATE_STRAP = (0.35, 0.61)
STRIP = 0.28                # source or drain strip widened under Via1
STUB = 0.28
LINE = 1.0                  # Metal2 line across a row of devices
LINE_INSET = 0.6
PAIR_LINE_INSET = 1.0
TRACK = 0.5
INNER_TRACK = (1.0, 1.5)    # pair gate tracks, from the Activ edge
OUTER_TRACK = (2.5, 3.0)    # 1 um clear of the inner one keeps ip to in near 15 fF
RISER = 0.6                 # Metal3
RISER_INSET = 0.8
TIE = 1.0
TIE_GAP = 1.5               # device Activ to tie Activ
TIE_INSET = 2.0
NTAP_WELL = 0.24            # ntap1 draws its NWell this far past its Activ
STRAP_TIE_GAP = 1.3
TRACK_TIE_GAP = 0.5
TRACK_PITCH = 0.8
BAR_MARGIN = 0.4            # well and ThickGateOx past the PCell's, over the gate bars
ROW_GAP = 2.0
UNIT_GAP = 1.0
CASCODE_GAP = 3.0           # pair well to the NMOS cascodes
CAP_GAP = 2.0
CAP_DROP = 3.0              # output row top to the MIM
HOLD_GAP = 3.0              # driver to hold, past the vss riser
PD_LINE_GAP = 1.0           # driver tie rail to the pd_h_n line
STACK_MARGIN = 0.2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("jda_ota")
cells = {}


# DRAWING HELPERS

def snap(value):
    return round(value / GRID) * GRID


def layer(name, datatype=None):
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def rect(name, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    box = db.DBox(x1, y1, x2, y2)
    top.shapes(layer(name)).insert(box)
    return box


def cuts(name, x1, y1, x2, y2, size=VIA, pitch=VIA_PITCH):
    counts = []
    for length in (x2 - x1, y2 - y1):
        if length < size - 1e-6:
            raise ValueError(f"no room for {name} in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
        counts.append(int((length - size) / pitch + 1e-6) + 1)
    columns, rows = counts
    x0 = snap(x1 + (x2 - x1 - (columns - 1) * pitch - size) / 2)
    y0 = snap(y1 + (y2 - y1 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            rect(name, x, y, x + size, y + size)


def label(name, x, y, text):
    top.shapes(layer(name, LABEL)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def line(x1, x2, span):
    return rect("Metal2", x1, span[0], x2, span[1])


def cover(name, boxes, margin_x, margin_y):
    return rect(name, min(box.left for box in boxes) - margin_x, min(box.bottom for box in boxes) - margin_y,
                max(box.right for box in boxes) + margin_x, max(box.top for box in boxes) + margin_y)


def outward(side, inner, width):
    """Left edge of a box whose inner edge lies a distance inner from the axis, on side -1 (A) or +1 (B)."""
    return -(inner + width) if side < 0 else inner


def side_a(name):
    return name.rstrip("0123456789").endswith("a")


# PCELLS

def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(kind, "SG13_dev", params)
        if cells[key] is None:
            raise RuntimeError(f"PCell {kind} {params} was not made")
    return cells[key]


def device_cell(name):
    spec = dict(DEVICES[name])
    return pcell(spec.pop("cell"), **spec)


def dummy_cell(name):
    spec = DEVICES[name]
    finger = float(spec["w"].rstrip("u")) / spec["ng"]
    return pcell(spec["cell"], w=f"{finger:g}u", l=spec["l"], ng=1)


def extent(cell, name="Activ"):
    return db.Region(cell.begin_shapes_rec(layer(name))).bbox().to_dtype(layout.dbu)


class Placed:
    def __init__(self, name, cell, x, y):
        self.name = name
        self.cell = cell
        self.offset = db.DVector(snap(x), snap(y))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(self.offset)))

    def boxes(self, name):
        region = db.Region(self.cell.begin_shapes_rec(layer(name))).merged()
        found = [polygon.bbox().to_dtype(layout.dbu).moved(self.offset) for polygon in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def box(self, name):
        return extent(self.cell, name).moved(self.offset)


class Mos(Placed):
    """The kit's PCell, with its gate stripes joined by a contacted bar on the gate side."""

    def __init__(self, name, cell, x, y, gate, dummy=False):
        super().__init__(name, cell, x, y)
        self.gate = gate
        self.dummy = dummy
        self.activ = self.box("Activ")
        self.center = snap(self.activ.center().x)
        self.strips = [(strip, "S" if index % 2 == 0 else "D") for index, strip in enumerate(self.boxes("Metal1"))]
        stripes = self.boxes("GatPoly")
        if len(self.strips) != len(stripes) + 1:
            raise RuntimeError(f"{name}: {len(self.strips)} strips for {len(stripes)} gate stripes")
        left, right = stripes[0].left, stripes[-1].right
        low, high = self.beside(GATE_BAR)
        rect("GatPoly", left, low, right, high)
        low, high = self.beside(GATE_CONT)
        cuts("Cont", left + CONT_ENCLOSURE, low, right - CONT_ENCLOSURE, high, size=CONT, pitch=CONT_PITCH)
        low, high = self.beside(GATE_STRAP)
        self.strap = rect("Metal1", left, low, right, high)

    def beside(self, offsets):
        if self.gate == "top":
            return self.activ.top + offsets[0], self.activ.top + offsets[1]
        return self.activ.bottom - offsets[1], self.activ.bottom - offsets[0]

    def top_line(self, inset=LINE_INSET):
        return self.activ.top - inset - LINE, self.activ.top - inset

    def bottom_line(self, inset=LINE_INSET):
        return self.activ.bottom + inset, self.activ.bottom + inset + LINE

    def quarters(self):
        return [snap(self.activ.left + self.activ.width() * share) for share in (0.25, 0.75)]


def place_row(left, right, y, gate, gap, align="top", dummies=()):
    """Places devices outward from the axis, each list starting next to it."""
    placed = {}
    for side, names in ((-1, left), (1, right)):
        inner = gap / 2
        for name in names:
            dummy = name in dummies
            cell = dummy_cell(dummies[name]) if dummy else device_cell(name)
            activ = extent(cell)
            x = outward(side, inner, activ.width())
            bottom = {"top": y - activ.height(), "center": y - activ.height() / 2, "bottom": y}[align]
            placed[name] = Mos(name, cell, x - activ.left, bottom - activ.bottom, gate, dummy)
            inner += activ.width() + gap
    return placed


def span_of(devices):
    boxes = [device.activ for device in devices]
    return min(box.left for box in boxes), max(box.right for box in boxes)


def stack_cell(bottom, top_layer, top_rows=1):
    return pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=2, vn_rows=2,
                 vt1_columns=1, vt1_rows=top_rows)


# WIRING HELPERS

def tap(device, role, span):
    """Via1 from each strip of a role (S, D or all) up to the Metal2 line over span."""
    low = max(span[0], device.activ.bottom)
    high = min(span[1], device.activ.top)
    if high - low < VIA + 2 * VIA_MARGIN:
        raise ValueError(f"line {span} misses the strips of {device.name}")
    for strip, strip_role in device.strips:
        if role in ("all", strip_role):
            x = strip.center().x
            rect("Metal1", x - STRIP / 2, low, x + STRIP / 2, high)
            cuts("Via1", x - VIA / 2, span[0] + VIA_MARGIN, x + VIA / 2, span[1] - VIA_MARGIN)


def riser(x, low, high, landings=()):
    rect("Metal3", x - RISER / 2, low, x + RISER / 2, high)
    for span in landings:
        cuts("Via2", x - RISER / 2 + VIA_MARGIN, span[0] + VIA_MARGIN, x + RISER / 2 - VIA_MARGIN, span[1] - VIA_MARGIN)


def stub(x, low, high, track):
    rect("Metal1", x - STUB / 2, low, x + STUB / 2, high)
    cuts("Via1", x - VIA / 2, track[0] + VIA_MARGIN, x + VIA / 2, track[1] - VIA_MARGIN)


def strap_track(device):
    strap = device.strap
    cuts("Via1", strap.left + VIA_MARGIN, strap.bottom + STRAP_MARGIN, strap.right - VIA_MARGIN, strap.top - STRAP_MARGIN)
    middle = strap.center().y
    return middle - TRACK / 2, middle + TRACK / 2


def tie_dummy(device):
    first, last = device.strips[0][0], device.strips[-1][0]
    rect("Metal1", first.left, device.strap.bottom, last.right, device.strap.top)
    for strip, _ in device.strips:
        if device.gate == "top":
            rect("Metal1", strip.left, strip.top, strip.right, device.strap.top)
        else:
            rect("Metal1", strip.left, device.strap.bottom, strip.right, strip.bottom)


def tie_row(kind, x1, x2, bottom):
    tie = Placed(kind, pcell(kind, w=f"{snap(x2 - x1):g}u", l=f"{TIE:g}u"), x1, bottom)
    metal = tie.box("Metal1")
    cuts("Via1", metal.left + VIA_MARGIN, metal.bottom + VIA_MARGIN, metal.right - VIA_MARGIN, metal.top - VIA_MARGIN)
    rail = line(metal.left, metal.right, (metal.bottom, metal.top))
    return tie, (rail.bottom, rail.top)


# PMOS CURRENT SOURCES
# Tail halves outside the loads, output loads at the ends, a dummy finger past each.
sources = place_row(["xla", "xt1", "xlp", "dummy_pl"], ["xlb", "xt2", "xln", "dummy_pr"], 0.0, "top", ROW_GAP,
                    dummies={"dummy_pl": "xlp", "dummy_pr": "xlp"})
source_devices = [sources[name] for name in ("xlp", "xt1", "xla", "xlb", "xt2", "xln")]
row_left, row_right = span_of(sources.values())

vdd_line = sources["xla"].top_line()
line(row_left, row_right, vdd_line)
drain_segments = {}
for device in sources.values():
    if device.dummy:
        tap(device, "all", vdd_line)
        tie_dummy(device)
        continue
    tap(device, "S", vdd_line)
    drain_segments[device.name] = device.bottom_line()
    line(device.activ.left, device.activ.right, drain_segments[device.name])
    tap(device, "D", drain_segments[device.name])

vbp_strap = rect("Metal1", sources["xlp"].strap.left, sources["xlp"].strap.bottom,
                 sources["xln"].strap.right, sources["xln"].strap.top)
label("Metal1", 0.0, vbp_strap.center().y, "vbp")

# PMOS CASCODES
cascodes_p = {}
cascode_top = min(sources["xla"].activ.bottom, sources["xlb"].activ.bottom) - ROW_GAP
la_lines = {}
g2_upper = {}
for name, load in (("xqa", "xla"), ("xqb", "xlb")):
    cell = device_cell(name)
    activ = extent(cell)
    device = Mos(name, cell, sources[load].center - activ.width() / 2 - activ.left,
                 cascode_top - activ.height() - activ.bottom, "bottom")
    cascodes_p[name] = device
    la_lines[name] = device.top_line()
    g2_upper[name] = device.bottom_line()
    for role, span in (("S", la_lines[name]), ("D", g2_upper[name])):
        line(device.activ.left, device.activ.right, span)
        tap(device, role, span)
    riser(sources[load].center, la_lines[name][0], drain_segments[load][1], [drain_segments[load], la_lines[name]])

vbpc_track = strap_track(cascodes_p["xqa"])
strap_track(cascodes_p["xqb"])
line(cascodes_p["xqa"].strap.left, cascodes_p["xqb"].strap.right, vbpc_track)
label("Metal2", 0.0, sum(vbpc_track) / 2, "vbpc")

# vdd well ties above the row and, clear of the cascodes, below it
vdd_ties = []
tie, vdd_rail = tie_row("ntap1", row_left + TIE_INSET, row_right - TIE_INSET, vbp_strap.top + STRAP_TIE_GAP)
vdd_ties.append(tie)
label("Metal2", row_left + TIE_INSET + 1.0, sum(vdd_rail) / 2, "vdd")
lower_tie = min(device.activ.bottom for device in source_devices) - TIE_GAP - TIE
lower_ties = []
for x1, x2 in ((row_left + TIE_INSET, cascodes_p["xqa"].activ.left - TIE_INSET),
               (cascodes_p["xqb"].activ.right + TIE_INSET, row_right - TIE_INSET)):
    tie, rail = tie_row("ntap1", x1, x2, lower_tie)
    vdd_ties.append(tie)
    lower_ties.append((tie.box("Metal1"), rail))
ordered = sorted(sources.values(), key=lambda device: device.activ.left)
for left_device, right_device in zip(ordered, ordered[1:]):
    middle = (left_device.activ.right + right_device.activ.left) / 2
    low = vdd_line[0]
    for metal, rail in lower_ties:
        if metal.left + 0.5 <= middle <= metal.right - 0.5:
            low = rail[0]
    rect("Metal2", middle - 0.5, low, middle + 0.5, vdd_rail[1])

upper_devices = list(sources.values()) + list(cascodes_p.values())
vdd_well = cover("NWell", [device.box("NWell") for device in upper_devices] + [tie.box("NWell") for tie in vdd_ties],
                 0.0, BAR_MARGIN)
cover("ThickGateOx", [device.box("ThickGateOx") for device in upper_devices], 0.0, BAR_MARGIN)

# INPUT PAIR
# A B B A over B A A B in a well of its own on s. A half turn about the array's centre maps
# each A unit onto a B unit, and the lines and gate tracks are drawn to that symmetry.
unit_height = extent(device_cell("xpa1")).height()
pair_top = vdd_well.bottom - WELL_SPACE - BAR_MARGIN - NTAP_WELL - TIE - TRACK_TIE_GAP - OUTER_TRACK[1]
upper = place_row(["xpb1", "xpa1", "dummy_ul"], ["xpb2", "xpa2", "dummy_ur"], pair_top, "top", UNIT_GAP,
                  dummies={"dummy_ul": "xpa1", "dummy_ur": "xpa1"})
lower = place_row(["xpa3", "xpb3", "dummy_ll"], ["xpa4", "xpb4", "dummy_lr"], pair_top - unit_height - ROW_GAP,
                  "bottom", UNIT_GAP, dummies={"dummy_ll": "xpa1", "dummy_lr": "xpa1"})
pair = dict(upper, **lower)
pair_units = [device for device in pair.values() if not device.dummy]
unit_left, unit_right = span_of(pair_units)
array_left, array_right = span_of(pair.values())

fa_lines, s_lines, fb_lines = [], [], []
for row in (upper, lower):
    unit = next(device for device in row.values() if not device.dummy)
    fa = unit.top_line(PAIR_LINE_INSET)
    fb = unit.bottom_line(PAIR_LINE_INSET)
    middle = unit.activ.center().y
    s = (middle - LINE / 2, middle + LINE / 2)
    fa_lines.append(fa)
    fb_lines.append(fb)
    s_lines.append(s)
    line(unit_left, unit_right, fa)
    line(unit_left, unit_right, fb)
    line(array_left, array_right, s)
    for device in row.values():
        if device.dummy:
            tap(device, "all", s)
            tie_dummy(device)
        else:
            tap(device, "S", s)
            tap(device, "D", fa if side_a(device.name) else fb)

# gate tracks: ip outer above and inner below, in the other way round
upper_top = upper["xpa1"].activ.top
lower_bottom = lower["xpa3"].activ.bottom
upper_inner = (upper_top + INNER_TRACK[0], upper_top + INNER_TRACK[1])
upper_outer = (upper_top + OUTER_TRACK[0], upper_top + OUTER_TRACK[1])
lower_inner = (lower_bottom - INNER_TRACK[1], lower_bottom - INNER_TRACK[0])
lower_outer = (lower_bottom - OUTER_TRACK[1], lower_bottom - OUTER_TRACK[0])
track_left = min(device.strap.left for device in pair_units)
track_right = max(device.strap.right for device in pair_units)
for span in (upper_inner, upper_outer, lower_inner, lower_outer):
    line(track_left, track_right, span)
for device in pair_units:
    for x in device.quarters():
        if device.gate == "top":
            track = upper_outer if side_a(device.name) else upper_inner
            stub(x, device.strap.bottom, track[1], track)
        else:
            track = lower_inner if side_a(device.name) else lower_outer
            stub(x, track[0], device.strap.top, track)
input_x = upper["xpa1"].center
riser(input_x, lower_inner[0], upper_outer[1], [upper_outer, lower_inner])
riser(-input_x, lower_outer[0], upper_inner[1], [lower_outer, upper_inner])
label("Metal2", track_left + 0.5, sum(upper_outer) / 2, "ip")
label("Metal2", track_right - 0.5, sum(lower_outer) / 2, "in")

# well ties on s past the tracks, and the tail
pair_ties = []
tie, upper_rail = tie_row("ntap1", array_left + TIE_INSET, array_right - TIE_INSET, upper_outer[1] + TRACK_TIE_GAP)
pair_ties.append(tie)
tie, lower_rail = tie_row("ntap1", array_left + TIE_INSET, array_right - TIE_INSET,
                          lower_outer[0] - TRACK_TIE_GAP - TIE)
pair_ties.append(tie)
for name in ("xt1", "xt2"):
    riser(sources[name].center, lower_rail[0], drain_segments[name][1],
          [drain_segments[name], upper_rail, s_lines[0], s_lines[1], lower_rail])

pair_well = cover("NWell", [device.box("NWell") for device in pair.values()] + [tie.box("NWell") for tie in pair_ties],
                  0.0, BAR_MARGIN)
cover("ThickGateOx", [device.box("ThickGateOx") for device in pair.values()], 0.0, BAR_MARGIN)

# NMOS CASCODES
# Under the PMOS cascodes, each wide enough for the g2 riser and the fold riser.
g2_distance = abs(cascodes_p["xqa"].center)
cell = device_cell("xna")
activ = extent(cell)
cascode_n_top = pair_well.bottom - CASCODE_GAP
cascodes_n = {}
g2_lower = {}
fold_lines = {}
for name, side in (("xna", -1), ("xnb", 1)):
    x = outward(side, g2_distance - RISER_INSET, activ.width())
    device = Mos(name, cell, x - activ.left, cascode_n_top - activ.height() - activ.bottom, "bottom")
    cascodes_n[name] = device
    g2_lower[name] = device.top_line()
    fold_lines[name] = device.bottom_line()
    for role, span in (("D", g2_lower[name]), ("S", fold_lines[name])):
        line(device.activ.left, device.activ.right, span)
        tap(device, role, span)
fold_distance = abs(cascodes_n["xna"].activ.left) - RISER_INSET

vbnc_track = strap_track(cascodes_n["xna"])
strap_track(cascodes_n["xnb"])
line(cascodes_n["xna"].strap.left, cascodes_n["xnb"].strap.right, vbnc_track)
label("Metal2", 0.0, sum(vbnc_track) / 2, "vbnc")
cover("ThickGateOx", [device.box("ThickGateOx") for device in cascodes_n.values()], 0.0, BAR_MARGIN)

# FOLDING SOURCES
# A B B A A B B A with the trim and CM control devices at the centre. fa and fb each run the
# full row, fa along its top and fb along its bottom.
upper_tie = cascodes_n["xna"].strap.bottom - STRAP_TIE_GAP - TIE
fold_middle = upper_tie - TIE_GAP - extent(device_cell("xfa1")).height() / 2
fold = place_row(["xca", "xsa", "xfa2", "xfb2", "xfb1", "xfa1"], ["xcb", "xsb", "xfa3", "xfb3", "xfb4", "xfa4"],
                 fold_middle, "bottom", UNIT_GAP, align="center")
fold_left, fold_right = span_of(fold.values())
reach = min(device.activ.height() for device in fold.values()) / 2
fa_line = (fold_middle + reach - LINE_INSET - LINE, fold_middle + reach - LINE_INSET)
vss_line = (fold_middle - LINE / 2, fold_middle + LINE / 2)
fb_line = (fold_middle - reach + LINE_INSET, fold_middle - reach + LINE_INSET + LINE)
vss_x = fold_left - TIE_GAP
line(fold_left, fold_right, fa_line)
line(fold_left, fold_right, fb_line)
line(vss_x - RISER / 2, -vss_x + RISER / 2, vss_line)
for device in fold.values():
    tap(device, "S", vss_line)
    tap(device, "D", fa_line if side_a(device.name) else fb_line)

# gate tracks under the row, vcmc nearest
first_track = min(device.strap.bottom for device in fold.values()) - TRACK_PITCH + TRACK
vcmc_track, vcms_track, vbf_track = [(first_track - TRACK - index * TRACK_PITCH, first_track - index * TRACK_PITCH)
                                     for index in range(3)]
gate_tracks = {"xc": vcmc_track, "xs": vcms_track, "xf": vbf_track}
for device in fold.values():
    track = gate_tracks[device.name[:2]]
    for x in device.quarters():
        stub(x, track[0], device.strap.top, track)
line(fold_left, fold_right, vbf_track)
line(fold["xsa"].quarters()[0] - 0.5, fold["xsb"].quarters()[1] + 0.5, vcms_track)
line(fold["xca"].quarters()[0] - 0.5, fold["xcb"].quarters()[1] + 0.5, vcmc_track)
label("Metal2", fold_left + 0.5, sum(vbf_track) / 2, "vbf")
label("Metal2", 0.0, sum(vcms_track) / 2, "vcms")
label("Metal2", 0.0, sum(vcmc_track) / 2, "vcmc")
cover("ThickGateOx", [device.box("ThickGateOx") for device in fold.values()], 0.0, BAR_MARGIN)

# substrate ties above and below the row, joined to its sources at both ends
_, upper_vss = tie_row("ptap1", vss_x - TIE_GAP, -vss_x + TIE_GAP, upper_tie)
_, lower_vss = tie_row("ptap1", vss_x - TIE_GAP, -vss_x + TIE_GAP, vbf_track[0] - TRACK_PITCH - TIE)
for x in (vss_x, -vss_x):
    riser(x, lower_vss[0], upper_vss[1], [upper_vss, vss_line, lower_vss])
label("Metal2", vss_x, sum(upper_vss) / 2, "vss")

# fa and fb from the pair through the cascodes to the row. Both risers span the same height,
# so each crosses the other's lines alike.
riser(-fold_distance, fb_line[0], fa_lines[0][1], fa_lines + [fold_lines["xna"], fa_line])
riser(fold_distance, fb_line[0], fa_lines[0][1], fb_lines + [fold_lines["xnb"], fb_line])

# OUTPUT STAGE
# Miller capacitors side by side at the centre, the nulling resistor and the driver outside
# each, and the power-down hold past the driver. Both plates are reached through the kit's
# via stacks beside the bottom plate, held off it by the wide-metal spacing.
g2_track = (lower_vss[0] - 0.7 - 0.6, lower_vss[0] - 0.7)
output_top = g2_track[0]
cap_cell = device_cell("xccp")
cap_plate = extent(cap_cell, "Metal5")
cap_mim = extent(cap_cell, "MIM")
resistor_cell = device_cell("xrzp")
resistor_body = extent(resistor_cell, "PolyRes")
resistor_metal = extent(resistor_cell, "Metal1")
resistor_reach = resistor_cell.dbbox().right - resistor_body.right
driver_cell = device_cell("xnp")
driver_activ = extent(driver_cell)
hold_cell = device_cell("xholdp")
hold_activ = extent(hold_cell)
plate_stack_cell = stack_cell("Metal1", "TopMetal1", top_rows=2)
drain_stack_cell = stack_cell("Metal2", "Metal5")
plate_stack = extent(plate_stack_cell, "Metal5")
drain_stack = extent(drain_stack_cell, "Metal5")
halves = (
    (-1, "xccp", "xrzp", "xnp", "xholdp", "xlp", "drvp"),
    (1, "xccn", "xrzn", "xnn", "xholdn", "xln", "drvn"),
)
for side, cap_name, resistor_name, driver_name, hold_name, load_name, drain_net in halves:
    cap = Placed(cap_name, cap_cell, outward(side, CAP_GAP / 2, cap_plate.width()) - cap_plate.left,
                 output_top - CAP_DROP - cap_mim.top)
    plate = cap.box("Metal5")
    plate_edge = max(-plate.left, plate.right)
    top_plate_edge = max(-cap.box("TopMetal1").left, cap.box("TopMetal1").right)
    stack_distance = plate_edge + M5_WIDE_SPACE + plate_stack.right + STACK_MARGIN
    stack_x = side * stack_distance

    # nulling resistor, g2 at its top end and the top plate at its bottom end
    body_inner = stack_distance + plate_stack.right + 1.0
    resistor = Placed(resistor_name, resistor_cell,
                      outward(side, body_inner, resistor_body.width()) - resistor_body.left,
                      g2_track[0] - 0.6 - resistor_metal.top)
    terminals = sorted(resistor.boxes("Metal1"), key=lambda box: box.bottom)
    low, high = terminals[0], terminals[-1]
    cuts("Via1", high.left + VIA_MARGIN, high.bottom + TERMINAL_MARGIN, high.right - VIA_MARGIN,
         high.top - TERMINAL_MARGIN)
    rect("Metal2", high.left, high.bottom, high.right, g2_track[1])

    zp_stack = Placed("zp_stack", plate_stack_cell, stack_x, low.center().y)
    zp_metal = zp_stack.box("TopMetal1")
    rect("TopMetal1", stack_x, zp_metal.bottom, side * (top_plate_edge - 1.0), zp_metal.top)
    rect("Metal1", low.center().x, low.bottom, stack_x, low.top)

    # bottom plate
    drain_y = snap(zp_stack.box("Metal5").bottom - M5_WIDE_SPACE - STACK_MARGIN - drain_stack.top)
    tab = Placed("drain_stack", drain_stack_cell, stack_x, drain_y).box("Metal5")
    rect("Metal5", stack_x, tab.bottom, side * (plate_edge - 0.5), tab.top)

    # driver
    driver_inner = body_inner + resistor_body.width() + resistor_reach + TIE_GAP
    driver = Mos(driver_name, driver_cell, outward(side, driver_inner, driver_activ.width()) - driver_activ.left,
                 output_top - 1.2 - driver_activ.height() - driver_activ.bottom, "top")
    driver_outer = driver_inner + driver_activ.width()
    drain_line = (drain_y - LINE / 2, drain_y + LINE / 2)
    line(side * driver_outer, stack_x, drain_line)
    tap(driver, "D", drain_line)
    label("Metal2", side * (driver_outer - 0.5), drain_y, drain_net)
    source_line = driver.bottom_line()
    tap(driver, "S", source_line)
    stubs = driver.quarters()
    for x in stubs:
        stub(x, driver.strap.bottom, g2_track[1], g2_track)
    cover("ThickGateOx", [driver.box("ThickGateOx")], 0.0, BAR_MARGIN)

    # power-down hold, drain on the g2 track and source on the tie row above
    hold = Mos(hold_name, hold_cell, outward(side, driver_outer + HOLD_GAP, hold_activ.width()) - hold_activ.left,
               driver.activ.top - hold_activ.height() - hold_activ.bottom, "bottom")
    hold_drain, hold_source = sorted((strip.center().x for strip, _ in hold.strips), key=abs)
    stub(hold_drain, hold.activ.bottom, g2_track[1], g2_track)
    rect("Metal1", hold_source - STUB / 2, hold.activ.bottom, hold_source + STUB / 2, lower_vss[1])
    line(side * (g2_distance - RISER / 2), hold_drain + side * 0.5, g2_track)
    cover("ThickGateOx", [hold.box("ThickGateOx")], 0.0, BAR_MARGIN)

    # substrate ties under the driver, joined to those of the folding row
    tie_x = sorted((side * (driver_outer + 2.5), side * driver_inner))
    _, rail = tie_row("ptap1", tie_x[0], tie_x[1], driver.activ.bottom - TIE_GAP - TIE)
    rect("Metal2", driver.activ.left, rail[0], driver.activ.right, source_line[1])
    riser(side * (driver_outer + 1.2), rail[0], lower_vss[1], [rail, lower_vss])

    # pd_h_n down from the hold's gate and across under the capacitors, clear of the g2 track
    pd_line = (rail[0] - PD_LINE_GAP - LINE, rail[0] - PD_LINE_GAP)
    gate_track = strap_track(hold)
    rect("Metal2", hold.strap.left, pd_line[0], hold.strap.right, gate_track[1])
    line(0.0, side * max(abs(hold.strap.left), abs(hold.strap.right)), pd_line)

    # drain riser from the PMOS load
    load = sources[load_name]
    drain_x = load.activ.left + 3.0 if side < 0 else load.activ.right - 3.0
    riser(drain_x, drain_line[0] + 0.2, drain_segments[load_name][1], [drain_segments[load_name]])
    rect("Metal3", stack_x, drain_y - RISER / 2, drain_x, drain_y + RISER / 2)

label("Metal2", 0.0, sum(pd_line) / 2, "pd_h_n")

# g2 from the cascodes down to the output stage
for side, upper_name, lower_name in ((-1, "xqa", "xna"), (1, "xqb", "xnb")):
    riser(side * g2_distance, g2_track[0], g2_upper[upper_name][1],
          [g2_upper[upper_name], g2_lower[lower_name], g2_track])

# WRITE
box = top.dbbox()
top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
