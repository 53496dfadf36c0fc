import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

CELL = "jda_cmfb"
OUTPUT = f"build/gds/{CELL}.gds"

# SIZES
# As in cells/jda_cmfb.spice, in um. The pairs and the fast tail are drawn as two
# PCells of half the width and half the fingers, wired in parallel.
SIZES = {
    "xrsp": {"w": 1.0, "l": 194.0},
    "xrsn": {"w": 1.0, "l": 194.0},
    "xcsp": {"w": 22.0, "l": 22.0},
    "xcsn": {"w": 22.0, "l": 22.0},
    "xtf": {"w": 32.0, "l": 2.0, "ng": 2},
    "xpfs": {"w": 24.0, "l": 1.0, "ng": 2},
    "xpfr": {"w": 24.0, "l": 1.0, "ng": 2},
    "xdfs": {"w": 12.0, "l": 3.0, "ng": 1},
    "xdfr": {"w": 12.0, "l": 3.0, "ng": 1},
    "xts": {"w": 16.0, "l": 2.0, "ng": 1},
    "xpss": {"w": 24.0, "l": 1.0, "ng": 2},
    "xpsr": {"w": 24.0, "l": 1.0, "ng": 2},
    "xdss": {"w": 16.0, "l": 8.0, "ng": 1},
    "xdsr": {"w": 16.0, "l": 8.0, "ng": 1},
    "xst": {"w": 12.8, "l": 8.0, "ng": 1},
    "xrslow": {"w": 0.5, "l": 40.0, "b": 9},
}

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
LABEL = {METAL2: (10, 25), METAL3: (30, 25)}

# RULES AND PITCHES
DEVICE_GAP = 1.2  # active to active inside a row
DIODE_GAP = 1.0
WELL_GAP = 3.6  # NW.b1 1.8, NBL.c 3.2 between wells of different nets
NMOS_TO_WELL = 3.0
WELL_MARGIN = 0.62  # NW.c1 and NW.e1 inside ThickGateOx
TGO_TOP = 1.2  # ThickGateOx past the active, enclosing the gate contacts
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
TRACK_CLEAR = 1.5  # first track above the tallest active
PAD = 0.105  # half height of the via_stack pad
RAIL_WIDTH = 2.0
WIDE_SPACE = 0.6  # Mn.f, so a rail may widen past 10 um
HEAD = 0.6  # gate contact centre above the active (Cont 0.52 um clear)
HEAD_POLY = 0.75
STRAP = 0.26  # Metal1 gate line and diode strap
TAP = 1.0  # ntap1 1 um wide for NBL.a
RESISTOR_GAP = 1.0
CAP_GAP = 0.6  # between the bottom plates, which are then joined
PLATE_CLEAR = 1.3  # via stacks off the bottom plate
CELL_MARGIN = 0.6
BLOCK_GAP = 3.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)


def layer(spec):
    return layout.layer(*spec)


def rect(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(spec, text, x, y):
    top.shapes(layer(LABEL[spec])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(name, params, x=0.0, y=0.0, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    return top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, db.DVector(x, y))))


def move(instance, dx, dy):
    instance.transform(db.DTrans(db.DVector(dx, dy)))


def boxes(instance, spec):
    region = db.Region(instance.cell.begin_shapes_rec(layer(spec))).transformed(instance.trans)
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def extent(instance, spec):
    result = db.DBox()
    for box in boxes(instance, spec):
        result += box
    return result


def via(bottom, top_layer, x, y, columns=1, rows=1, top_columns=2, top_rows=2):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": top_columns, "vt1_rows": top_rows}
    return place("via_stack", params, x, y)


def via_row(bottom, top_layer, x1, x2, y, pitch=0.6):
    count = max(1, int((x2 - x1) / pitch))
    via(bottom, top_layer, (x1 + x2) / 2, y, columns=count)


def um(value):
    return f"{value:g}u"


# MOS DEVICES

class Mos:
    def __init__(self, kind, name, parts, drain_left=False):
        size = SIZES[name]
        if size["ng"] % parts:
            raise ValueError(f"{name}: {size['ng']} fingers do not split into {parts} PCells")
        fingers = size["ng"] // parts
        params = {"w": um(size["w"] / parts), "l": um(size["l"]), "ng": str(fingers)}
        self.instance = place(kind, params)
        self.drain_left = drain_left

    def shift(self, x, y):
        active = self.active
        move(self.instance, x - active.left, y - active.bottom)

    @property
    def active(self):
        return extent(self.instance, ACTIV)

    @property
    def strips(self):
        active = self.active
        return [box for box in boxes(self.instance, METAL1) if box.height() >= 0.9 * active.height()]

    def sources(self):
        strips = self.strips
        first = 1 if self.drain_left else 0
        return strips[first::2]

    def drains(self):
        strips = self.strips
        first = 0 if self.drain_left else 1
        return strips[first::2]

    def gates(self):
        active = self.active
        return [box for box in boxes(self.instance, GATPOLY) if box.height() > active.height()]


def gate_head(device):
    """Joins the gate stripes above the active and contacts them; returns the contact."""
    active = device.active
    stripes = device.gates()
    rect(GATPOLY, stripes[0].left, active.top, stripes[-1].right, active.top + HEAD_POLY)
    x = stripes[len(stripes) // 2].center().x
    y = active.top + HEAD
    via("GatPoly", "Metal1", x, y)
    return x, y


def gate_to(x, y, track):
    rect(METAL1, x - STRAP / 2, y - 0.08, x + STRAP / 2, track + PAD)
    via("Metal1", "Metal2", x, track)


def strip_to(strip, y):
    x = strip.center().x
    if y > strip.top:
        rect(METAL1, strip.left, strip.top - 0.1, strip.right, y + PAD)
    else:
        rect(METAL1, strip.left, y - PAD, strip.right, strip.bottom + 0.1)
    via("Metal1", "Metal2", x, y)
    return x


def well(spec, x1, y1, x2, y2):
    rect(spec, x1, y1, x2, y2)
    rect(THICKGATEOX, x1, y1, x2, y2)


# ROW OF TRANSISTORS

fast_diodes = [Mos("nmosHV", "xdfs", 1), Mos("nmosHV", "xdfr", 1, drain_left=True)]
fast_pair = [Mos("pmosHV", "xpfs", 2), Mos("pmosHV", "xpfr", 2),
             Mos("pmosHV", "xpfr", 2, drain_left=True), Mos("pmosHV", "xpfs", 2, drain_left=True)]
tails = [Mos("pmosHV", "xtf", 2, drain_left=True), Mos("pmosHV", "xtf", 2, drain_left=True),
         Mos("pmosHV", "xts", 1)]
slow_pair = [Mos("pmosHV", "xpss", 2), Mos("pmosHV", "xpsr", 2),
             Mos("pmosHV", "xpsr", 2, drain_left=True), Mos("pmosHV", "xpss", 2, drain_left=True)]
slow_nmos = [Mos("nmosHV", "xdss", 1), Mos("nmosHV", "xdsr", 1, drain_left=True), Mos("nmosHV", "xst", 1)]

# SENSE RESISTORS
# Turned to run along x, with the cm ends on the left under the sense caps.

resistors = {}
y = 0.0
for name in ("xrsp", "xrsn"):
    size = SIZES[name]
    resistor = place("rppd", {"w": um(size["w"]), "l": um(size["l"]), "b": "0"}, rotation=3)
    box = resistor.dbbox()
    move(resistor, CELL_MARGIN - box.left, y - box.bottom)
    resistors[name] = resistor
    y = resistor.dbbox().top + RESISTOR_GAP
resistor_top = resistors["xrsn"].dbbox().top

# VERTICAL PLAN, FROM THE VSS RAIL UP
vss_bottom = resistor_top + 0.8
vss_top = vss_bottom + RAIL_WIDTH
tap_centre = vss_bottom + 0.7
source_track = vss_bottom + 2.9  # tf and ts, over the pair wells' taps
pmos_bottom = vss_bottom + 4.2
nmos_bottom = vss_bottom + 2.8

# SENSE CAPS
caps = {}
x = CELL_MARGIN
for name in ("xcsp", "xcsn"):
    size = SIZES[name]
    cap = place("cmim", {"w": um(size["w"]), "l": um(size["l"])})
    plate = extent(cap, METAL5)
    move(cap, x - plate.left, 0)
    caps[name] = cap
    x = extent(cap, METAL5).right + CAP_GAP
row_left = x - CAP_GAP + BLOCK_GAP

# PLACEMENT ALONG THE ROW
x = row_left


def place_group(devices, gap, x, bottom):
    for device in devices:
        device.shift(x, bottom)
        x = device.active.right + gap
    return x - gap


x = place_group(fast_diodes, DIODE_GAP, x, nmos_bottom) + NMOS_TO_WELL + WELL_MARGIN
x = place_group(fast_pair, DEVICE_GAP, x, pmos_bottom) + 2 * WELL_MARGIN + WELL_GAP
x = place_group(tails, DEVICE_GAP, x, pmos_bottom) + 2 * WELL_MARGIN + WELL_GAP
x = place_group(slow_pair, DEVICE_GAP, x, pmos_bottom) + WELL_MARGIN + NMOS_TO_WELL
row_right = place_group(slow_nmos, DIODE_GAP, x, nmos_bottom)

devices = fast_diodes + fast_pair + tails + slow_pair + slow_nmos
device_top = max(device.active.top for device in devices)
tracks = {}
for index, names in enumerate((("vcmc", "vbp", "dss"), ("dfr", "dsr"), ("cm",), ("vocm",))):
    for net in names:
        tracks[net] = device_top + TRACK_CLEAR + index * TRACK_PITCH
vdd_bottom = tracks["vocm"] + TRACK_WIDTH / 2 + WIDE_SPACE
vdd_top = vdd_bottom + RAIL_WIDTH
for cap in caps.values():
    move(cap, 0, vdd_top - extent(cap, METAL5).top)

# track spans, filled in as the wires land
spans = {}


def land(net, x):
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))


def track_y(net):
    return source_track if net in ("tf", "ts") else tracks[net]


# WELLS AND TAPS

def pmos_well(group, net, tap_x=None):
    """One well over a row, tapped below the row at tap_x (by default its middle)."""
    left = group[0].active.left - WELL_MARGIN
    right = group[-1].active.right + WELL_MARGIN
    if tap_x is None:
        tap_x = (left + right) / 2
    tap = place("ntap1", {"w": um(TAP), "l": um(TAP)})
    tap_box = extent(tap, ACTIV)
    move(tap, tap_x - tap_box.center().x, source_track - tap_box.center().y)
    tap_box = extent(tap, ACTIV)
    top_edge = max(device.active.top for device in group) + TGO_TOP
    well(NWELL, left, tap_box.bottom - WELL_MARGIN, right, top_edge)
    if net != "vdd":
        via("Metal1", "Metal2", tap_x, source_track)
        land(net, tap_x)


def tie_row(group):
    left = group[0].active.left
    right = group[-1].active.right
    tie = place("ptap1", {"w": um(right - left), "l": um(TAP)})
    tie_box = extent(tie, ACTIV)
    move(tie, left - tie_box.left, tap_centre - tie_box.center().y)
    via_row("Metal1", "Metal2", left + 0.3, right - 0.3, tap_centre)


def nmos_cover(group):
    left = group[0].active.left - WELL_MARGIN
    right = group[-1].active.right + WELL_MARGIN
    top_edge = max(device.active.top for device in group) + TGO_TOP
    rect(THICKGATEOX, left, group[0].active.bottom - WELL_MARGIN, right, top_edge)


pmos_well(fast_pair, "tf")
pmos_well(slow_pair, "ts")

# The tail well's tap sits between the fast and slow tails, whose sources reach it on Metal1.
inner_sources = [tails[1].sources()[-1], tails[2].sources()[0]]
pmos_well(tails, "vdd", (inner_sources[0].right + inner_sources[1].left) / 2)
for strip in inner_sources:
    rect(METAL1, strip.left, source_track - STRAP / 2, strip.right, strip.bottom + 0.1)
rect(METAL1, inner_sources[0].left, source_track - STRAP / 2, inner_sources[1].right, source_track + STRAP / 2)
nmos_cover(fast_diodes)
nmos_cover(slow_nmos)
tie_row(fast_diodes)
tie_row(slow_nmos)

# DEVICE WIRING

def wire_pmos(device, source, drain, gate):
    x, y = gate_head(device)
    gate_to(x, y, track_y(gate))
    land(gate, x)
    for strip in device.drains():
        land(drain, strip_to(strip, track_y(drain)))
    for strip in device.sources():
        if source == "vdd":
            strip_to(strip, vdd_bottom + 0.35)
        else:
            land(source, strip_to(strip, track_y(source)))


def wire_nmos(device, drain, gate):
    x, y = gate_head(device)
    if gate == drain:
        for strip in device.drains():
            rect(METAL1, min(x, strip.left) - STRAP / 2, y - STRAP / 2, max(x, strip.right), y + STRAP / 2)
    else:
        gate_to(x, y, track_y(gate))
        land(gate, x)
    for strip in device.drains():
        land(drain, strip_to(strip, track_y(drain)))
    for strip in device.sources():
        strip_to(strip, vss_top - 0.25)


for device, drain, gate in zip(fast_pair, ("vcmc", "dfr", "dfr", "vcmc"), ("cm", "vocm", "vocm", "cm")):
    wire_pmos(device, "tf", drain, gate)
for device, drain, gate in zip(slow_pair, ("dss", "dsr", "dsr", "dss"), ("cm", "vocm", "vocm", "cm")):
    wire_pmos(device, "ts", drain, gate)
for device, drain in zip(tails, ("tf", "tf", "ts")):
    wire_pmos(device, "vdd", drain, "vbp")
for device, drain, gate in zip(fast_diodes + slow_nmos, ("vcmc", "dfr", "dss", "dsr", "dss"),
                               ("vcmc", "dfr", "dss", "dsr", "dsr")):
    wire_nmos(device, drain, gate)

# FILTER RESISTOR
# Laid along x beside the slow diodes, both ends on the left.

size = SIZES["xrslow"]
filter_resistor = place("rppd", {"w": um(size["w"]), "l": um(size["l"]), "b": str(size["b"])}, rotation=3)
ends = boxes(filter_resistor, METAL1)
upper = max(ends, key=lambda box: box.top)
move(filter_resistor, row_right + BLOCK_GAP - filter_resistor.dbbox().left, tracks["dss"] - upper.center().y)
ends = sorted(boxes(filter_resistor, METAL1), key=lambda box: box.top)
vcms_end, dss_end = ends[0], ends[-1]
via("Metal1", "Metal2", dss_end.center().x, tracks["dss"])
land("dss", dss_end.center().x)
via("Metal1", "Metal2", vcms_end.center().x, vcms_end.center().y)
rect(METAL2, vcms_end.center().x - 2.0, vcms_end.center().y - TRACK_WIDTH / 2,
     vcms_end.center().x + 0.145, vcms_end.center().y + TRACK_WIDTH / 2)
label(METAL2, "vcms", vcms_end.center().x - 1.0, vcms_end.center().y)

# SENSE NODE
# The bottom plates are joined on Metal5, which reaches the resistors' cm ends on
# the left and the cm track on the right.

plate_p = extent(caps["xcsp"], METAL5)
plate_n = extent(caps["xcsn"], METAL5)
rect(METAL5, plate_p.right - 0.1, plate_p.bottom, plate_n.left + 0.1, plate_p.top)
cm_x = plate_n.right + 0.6
rect(METAL5, plate_n.right - 0.5, tracks["cm"] - 0.35, cm_x + 0.35, tracks["cm"] + 0.35)
via("Metal2", "Metal5", cm_x, tracks["cm"], columns=2, rows=2)
land("cm", cm_x)

cm_ends = [min(boxes(resistors[name], METAL1), key=lambda box: box.left) for name in ("xrsp", "xrsn")]
tab_x = cm_ends[0].center().x
for end in cm_ends:
    via("Metal1", "Metal5", tab_x, end.center().y, columns=2, rows=2)
rect(METAL5, tab_x - 0.35, cm_ends[0].center().y - 0.35, tab_x + 0.35, plate_p.bottom + 0.5)

# OUTPUTS
# Each output leaves its resistor's right end on Metal3 and climbs to a tab of its cap's
# top plate. outp runs lower, so the two never cross.

for resistor, cap, net in (("xrsp", "xcsp", "outp"), ("xrsn", "xcsn", "outn")):
    end = max(boxes(resistors[resistor], METAL1), key=lambda box: box.right)
    end_x = end.center().x
    end_y = end.center().y
    via("Metal1", "Metal3", end_x, end_y, columns=2, rows=2)
    plate = extent(caps[cap], METAL5)
    top_plate = extent(caps[cap], TOPMETAL1)
    riser_x = plate.center().x
    riser_y = plate.bottom - PLATE_CLEAR
    rect(METAL3, riser_x - 0.3, end_y - 0.3, end_x + 0.35, end_y + 0.3)
    rect(METAL3, riser_x - 0.3, end_y - 0.3, riser_x + 0.3, riser_y + 0.3)
    via("Metal3", "TopMetal1", riser_x, riser_y, columns=2, rows=2)
    rect(TOPMETAL1, riser_x - 1.05, riser_y, riser_x + 1.05, top_plate.bottom + 1.0)
    label(METAL3, net, end_x - 3.0, end_y)

# TRACKS AND RAILS

for net, (low, high) in spans.items():
    y = track_y(net)
    rect(METAL2, low - 0.3, y - TRACK_WIDTH / 2 - (0.1 if net in ("tf", "ts") else 0),
         high + 0.3, y + TRACK_WIDTH / 2 + (0.1 if net in ("tf", "ts") else 0))

rail_left = row_left - 1.0
rail_right = max(resistor.dbbox().right for resistor in resistors.values())
for bottom, top_edge in ((vss_bottom, vss_top), (vdd_bottom, vdd_top)):
    rect(METAL2, rail_left, bottom, rail_right, top_edge)
    rect(METAL3, rail_left, bottom, rail_right, top_edge)
    via_row("Metal2", "Metal3", rail_left + 0.5, rail_right - 0.5, (bottom + top_edge) / 2)

# PORT LABELS
label(METAL2, "vss", rail_left + 1.0, (vss_bottom + vss_top) / 2)
label(METAL2, "vdd", rail_left + 1.0, (vdd_bottom + vdd_top) / 2)
for net in ("vocm", "vcmc", "vbp"):
    low, high = spans[net]
    label(METAL2, net, (low + high) / 2, tracks[net])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
