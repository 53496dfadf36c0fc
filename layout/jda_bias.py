import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

CELL = "jda_bias"
OUTPUT = f"build/gds/{CELL}.gds"

# DEVICES
# As in cells/jda_bias.spice: kind, w, l, ng in um, then drain, gate and source. The
# mirror units of the core are drawn as two PCells each, wired in parallel.
DEVICES = {
    "xkick": ("nmosHV", 1.0, 4.0, 1, "core_gate", "kick", "vss"),
    "xkick_release": ("nmosHV", 8.0, 4.0, 1, "kick", "vbn", "vss"),
    "xkick_hold": ("nmosHV", 1.0, 0.6, 1, "kick", "pd_h_n", "vss"),
    "xrelease_cascode": ("nmosHV", 0.5, 0.6, 1, "release", "vdd", "release_bottom"),
    "xrelease_pulldown": ("nmosHV", 0.3, 40.0, 1, "release_bottom", "kick", "vss"),
    "xrearm": ("nmosHV", 1.0, 0.6, 1, "release", "pd_h", "rearm_top"),
    "xrearm_diode1": ("nmosHV", 1.0, 0.6, 1, "rearm_top", "rearm_top", "rearm_mid"),
    "xrearm_diode2": ("nmosHV", 1.0, 0.6, 1, "rearm_mid", "rearm_mid", "vss"),
    "xvbn_hold": ("nmosHV", 2.0, 0.6, 1, "vbn", "pd_h_n", "vss"),
    "xvbf_hold": ("nmosHV", 1.0, 0.6, 1, "vbf", "pd_h_n", "vss"),
    "xvbnc_hold": ("nmosHV", 1.0, 0.6, 1, "vbnc", "pd_h_n", "vss"),
    "xcore_hold": ("pmosHV", 1.0, 0.5, 1, "core_gate", "run_p", "vdd"),
    "xvbp_hold": ("pmosHV", 2.0, 0.5, 1, "vbp", "run_p", "vdd"),
    "xvbpc_hold": ("pmosHV", 1.0, 0.5, 1, "vbpc", "run_p", "vdd"),
    "xkick_enable": ("pmosHV", 1.0, 0.5, 1, "kick_supply", "pd_h_p", "vdd"),
    "xkick_pullup": ("pmosHV", 0.3, 20.0, 1, "kick_top", "release", "kick_supply"),
    "xkick_cascode": ("pmosHV", 0.5, 0.5, 1, "kick", "vss", "kick_top"),
    "xrelease_pullup": ("pmosHV", 11.0, 1.0, 1, "release", "core_gate", "vdd"),
    "xcore_diode": ("pmosHV", 55.0, 1.0, 5, "core_gate", "core_gate", "vdd"),
    "xvbp_diode": ("pmosHV", 8.0, 2.0, 1, "vbp", "vbp", "vdd"),
    "xvbf_source1": ("pmosHV", 8.0, 2.0, 1, "vbf", "vbp", "vdd"),
    "xvbf_source2": ("pmosHV", 8.0, 2.0, 1, "vbf", "vbp", "vdd"),
    "xvbf_source3": ("pmosHV", 8.0, 2.0, 1, "vbf", "vbp", "vdd"),
    "xvbf_source4": ("pmosHV", 8.0, 2.0, 1, "vbf", "vbp", "vdd"),
    "xvbnc_source": ("pmosHV", 4.0, 2.0, 1, "vbnc", "vbp", "vdd"),
    "xvbpc_source": ("pmosHV", 4.0, 2.0, 1, "load_replica", "vbp", "vdd"),
    "xvbpc_cascode": ("pmosHV", 0.9, 0.5, 1, "vbpc", "vbpc", "load_replica"),
    "xshift_source": ("pmosHV", 0.7, 2.0, 1, "shift", "vbp", "vdd"),
    "xcore_wide": ("pmosHV", 220.0, 1.0, 20, "vbn", "core_gate", "core_source"),
    "xcore_sink": ("nmosHV", 4.0, 4.0, 1, "vbn", "vbn", "vss"),
    "xcore_mirror": ("nmosHV", 4.0, 4.0, 1, "core_gate", "vbn", "vss"),
    "xvbp_sink": ("nmosHV", 8.0, 4.0, 1, "vbp", "vbn", "vss"),
    "xvbf_diode": ("nmosHV", 64.0, 8.0, 4, "vbf", "vbf", "vss"),
    "xvbnc_sink": ("nmosHV", 7.0, 4.0, 1, "fold_replica", "vbn", "vss"),
    "xvbnc_cascode": ("nmosHV", 2.7, 0.6, 1, "vbnc", "vbnc", "fold_replica"),
    "xvbnc_follower": ("nmosHV", 24.0, 0.8, 2, "vdd", "shift", "fold_replica"),
    "xvbpc_sink": ("nmosHV", 2.0, 4.0, 1, "vbpc", "vbn", "vss"),
    "xvbpc_follower": ("pmosHV", 64.0, 0.5, 4, "vss", "vbp", "load_replica"),
    "xshift_diode": ("pmosHV", 4.0, 12.0, 1, "vss", "vss", "shift"),
}

# GROUPS ALONG THE ROW
# Each group sits over a tie row on its body net: ptap1 under the NMOS, ntap1 in each well.
GROUPS = [
    ("vss", ["xkick", "xkick_release", "xkick_hold", "xrelease_cascode", "xrelease_pulldown", "xrearm",
             "xrearm_diode1", "xrearm_diode2", "xvbn_hold", "xvbf_hold", "xvbnc_hold"]),
    ("vdd", ["xcore_hold", "xvbp_hold", "xvbpc_hold", "xkick_enable", "xkick_pullup", "xkick_cascode",
             "xrelease_pullup", "xcore_diode", "xvbp_diode", "xvbf_source1", "xvbf_source2", "xvbf_source3",
             "xvbf_source4", "xvbnc_source", "xvbpc_source", "xvbpc_cascode", "xshift_source"]),
    ("core_source", ["xcore_wide"]),
    ("vss", ["xcore_sink", "xcore_mirror", "xcore_mirror", "xcore_sink", "xvbp_sink", "xvbf_diode", "xvbnc_sink",
             "xvbnc_cascode", "xvbnc_follower", "xvbpc_sink"]),
    ("load_replica", ["xvbpc_follower"]),
    ("shift", ["xshift_diode"]),
]

RESISTOR = {"w": 2.0, "l": 68.0}  # xcore_rb, vdd to core_source, one stripe
CAPS = {
    "xvbn_decouple": (50.0, "vbn", "vss"),
    "xvbp_decouple": (50.0, "vbp", "vdd"),
    "xrelease_hold": (14.0, "release", "vss"),
}

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
LABEL = {METAL2: (10, 25), METAL3: (30, 25)}

# RULES AND PITCHES
DEVICE_GAP = 1.2  # active to active inside a group
WELL_GAP = 3.6  # NW.b1 1.8, NBL.c 3.2 between wells of different nets
NMOS_TO_WELL = 3.0
WELL_MARGIN = 0.62  # NW.c1 and NW.e1 inside ThickGateOx
TGO_TOP = 1.2  # ThickGateOx and NWell past the active, over the gate heads
HEAD = 0.6  # gate contact centre above the active
HEAD_POLY = (0.1, 0.75)
STRAP = 0.26
PAD = 0.105
NEAR_GATE = 0.8
PAD_SHIFT = 0.07
TIE = (-2.6, -1.6)  # tie row active, below the row
TIE_METAL = (-2.57, -1.63)
TAP_INSET = 2.0  # ntap1 kept off the well corners for NBL.a
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
TRACK_CLEAR = 2.0  # first track above the tallest active
RAIL_WIDTH = 2.0
RAIL_GAP = 1.0
RISER = 0.6
END_GAP = 2.5  # row end to the vss and vdd risers
RESISTOR_CLEAR = 2.5
DUMMY_GAP = 1.0  # poly to poly, clear of the resistor's SalBlock
DUMMY_TIE = 2.0  # dummy tie line past the resistor's vdd end
RESISTOR_INSET = 8.0  # from the core well's left end, clear of its riser
CAP_GAP = 2.0
CAP_DROP = 2.0  # vss rail to the bottom plates
TAB = 3.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)


def layer(spec):
    return layout.layer(*spec)


def rect(spec, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(spec)).insert(box)
    return box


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


def via_row(bottom, top_layer, x1, x2, y, pitch=0.6, rows=1):
    count = max(1, int((x2 - x1) / pitch))
    via(bottom, top_layer, (x1 + x2) / 2, y, columns=count, rows=rows)


def um(value):
    return f"{value:g}u"


# TRACKS
# One Metal2 track a net above the row. Spans grow as terminals land; Metal3 risers are
# recorded so that no two cross.
spans = {}
risers = []


def land(net, x):
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))


def claim(x, net):
    for other, owner in risers:
        if abs(other - x) < 1.6 and owner != net:
            raise RuntimeError(f"Metal3 riser of {net} at {x:.2f} meets that of {owner} at {other:.2f}")
    risers.append((x, net))


# MOS DEVICES

class Mos:
    def __init__(self, name):
        kind, w, l, ng, drain, gate, source = DEVICES[name]
        self.name, self.kind = name, kind
        self.drain, self.gate, self.source = drain, gate, source
        self.instance = place(kind, {"w": um(w), "l": um(l), "ng": str(ng)})

    def shift(self, x, y):
        active = self.active
        move(self.instance, x - active.left, y - active.bottom)

    @property
    def active(self):
        return extent(self.instance, ACTIV)

    def strips(self):
        active = self.active
        found = [box for box in boxes(self.instance, METAL1) if box.height() >= 0.9 * active.height()]
        return [(box, self.source if index % 2 == 0 else self.drain) for index, box in enumerate(found)]

    def stripes(self):
        active = self.active
        return [box for box in boxes(self.instance, GATPOLY) if box.height() > active.height()]


def strip_up(strip, y, gate_x):
    rect(METAL1, strip.left, strip.top - 0.1, strip.right, y + PAD)
    x = strip.center().x
    # Beside a short gate the via pad is pushed off the gate line to keep M1.b.
    if abs(x - gate_x) < NEAR_GATE:
        x += PAD_SHIFT if x > gate_x else -PAD_SHIFT
    via("Metal1", "Metal2", x, y)


def wire(device, tie_net, tracks):
    active = device.active
    stripes = device.stripes()
    rect(GATPOLY, stripes[0].left, active.top + HEAD_POLY[0], stripes[-1].right, active.top + HEAD_POLY[1])
    x = stripes[len(stripes) // 2].center().x
    y = active.top + HEAD
    via("GatPoly", "Metal1", x, y)
    rect(METAL1, x - STRAP / 2, y - 0.08, x + STRAP / 2, tracks[device.gate] + PAD)
    via("Metal1", "Metal2", x, tracks[device.gate])
    land(device.gate, x)
    for strip, net in device.strips():
        if net == tie_net:
            rect(METAL1, strip.left, TIE_METAL[1] - 0.05, strip.right, strip.bottom + 0.1)
        else:
            strip_up(strip, tracks[net], x)
            land(net, strip.center().x)


# ROW OF DEVICES

groups = []
x = 0.0
previous = None
for net, names in GROUPS:
    pmos = DEVICES[names[0]][0] == "pmosHV"
    if previous is not None:
        if pmos and previous:
            x += WELL_GAP + 2 * WELL_MARGIN
        elif pmos or previous:
            x += NMOS_TO_WELL + WELL_MARGIN
        else:
            x += 2 * DEVICE_GAP
    devices = []
    for name in names:
        device = Mos(name)
        device.shift(x, 0.0)
        x = device.active.right + DEVICE_GAP
        devices.append(device)
    x -= DEVICE_GAP
    groups.append((net, pmos, devices))
    previous = pmos
row_right = x
row_top = max(device.active.top for _, _, devices in groups for device in devices)

# channel, bottom up
# The supply tracks run between vbp, vbf and vbnc, so the long bias lines couple to a rail
# rather than to each other.
NETS = ["pd_h", "pd_h_n", "pd_h_p", "run_p", "kick", "kick_supply", "kick_top", "release", "release_bottom",
        "rearm_top", "rearm_mid", "core_gate", "vbn", "vbp", "vdd", "vbf", "vss", "vbnc", "fold_replica",
        "vbpc", "load_replica", "shift", "core_source"]
tracks = {net: row_top + TRACK_CLEAR + index * TRACK_PITCH for index, net in enumerate(NETS)}

for tie_net, _, devices in groups:
    for device in devices:
        wire(device, tie_net, tracks)

# WELLS, TIES AND RAILS
vdd_rail = (TIE[0] - 3.0 - RAIL_WIDTH, TIE[0] - 3.0)
vss_rail = (vdd_rail[0] - RAIL_GAP - RAIL_WIDTH, vdd_rail[0] - RAIL_GAP)
vss_x = -END_GAP - 1.0
vdd_x = row_right + END_GAP + 1.0

for net, pmos, devices in groups:
    left = devices[0].active.left
    right = devices[-1].active.right
    head_top = max(device.active.top for device in devices) + TGO_TOP
    rect(METAL1, left, TIE_METAL[0], right, TIE_METAL[1])
    if pmos:
        width = max(1.0, right - left - 2 * TAP_INSET)
        tap = place("ntap1", {"w": um(width), "l": um(TIE[1] - TIE[0])})
        tap_box = extent(tap, ACTIV)
        move(tap, (left + right) / 2 - tap_box.center().x, TIE[0] - tap_box.bottom)
        rect(NWELL, left - WELL_MARGIN, TIE[0] - WELL_MARGIN, right + WELL_MARGIN, head_top)
        rect(THICKGATEOX, left - WELL_MARGIN, TIE[0] - WELL_MARGIN, right + WELL_MARGIN, head_top)
    else:
        tap = place("ptap1", {"w": um(right - left), "l": um(TIE[1] - TIE[0])})
        tap_box = extent(tap, ACTIV)
        move(tap, left - tap_box.left, TIE[0] - tap_box.bottom)
        rect(THICKGATEOX, left - WELL_MARGIN, -WELL_MARGIN, right + WELL_MARGIN, head_top)
    tie_y = (TIE_METAL[0] + TIE_METAL[1]) / 2

    if net in ("vdd", "vss"):
        # The tie row's Metal2 drops to its rail: vdd on Metal3, vss on Metal2 under the vdd rail.
        rail = vdd_rail if net == "vdd" else vss_rail
        via_row("Metal1", "Metal2", left + 0.3, right - 0.3, tie_y)
        rect(METAL2, left, rail[0], right, TIE_METAL[1])
        if net == "vdd":
            via_row("Metal2", "Metal3", left + 0.5, right - 0.5, (rail[0] + rail[1]) / 2, rows=2)
    else:
        # A well on its own net reaches its track through a Metal3 riser.
        riser_x = left + 1.0
        claim(riser_x, net)
        via("Metal1", "Metal3", riser_x, tie_y, columns=2, rows=2)
        rect(METAL3, riser_x - RISER / 2, tie_y, riser_x + RISER / 2, tracks[net] + 0.3)
        via("Metal2", "Metal3", riser_x, tracks[net], columns=2, rows=1)
        land(net, riser_x)

# vss rail on Metal2 and Metal3, vdd rail on Metal3 and Metal4 over the vss drops
rail_left = vss_x - 1.0
rail_right = vdd_x + 1.0
rect(METAL2, rail_left, vss_rail[0], row_right, vss_rail[1])
rect(METAL3, rail_left, vss_rail[0], row_right, vss_rail[1])
via_row("Metal2", "Metal3", rail_left + 0.5, row_right - 0.5, (vss_rail[0] + vss_rail[1]) / 2, rows=2)
vdd_left = vss_x + RISER / 2 + 1.0
rect(METAL3, vdd_left, vdd_rail[0], rail_right, vdd_rail[1])
rect(METAL4, vdd_left, vdd_rail[0], rail_right, vdd_rail[1])
via_row("Metal3", "Metal4", vdd_left + 0.5, rail_right - 0.5, (vdd_rail[0] + vdd_rail[1]) / 2, rows=2)

# supply tracks joined to the rails past the row ends
for net, x, bottom in (("vss", vss_x, vss_rail[0]), ("vdd", vdd_x, vdd_rail[0])):
    claim(x, net)
    rect(METAL3, x - RISER / 2, bottom, x + RISER / 2, tracks[net] + 0.3)
    via("Metal2", "Metal3", x, tracks[net], columns=2, rows=1)
    land(net, x)

# R_B AND ITS DUMMIES
# R_B runs along x above the channel. The dummies are plain poly stripes of its outline
# (GatPoly, Cont and Metal1 of the PCell, without SalBlock, EXTBlock and PolyRes), so
# extraction sees no device in them; both are tied to vss.
channel_top = tracks[NETS[-1]] + TRACK_WIDTH / 2
resistor = place("rppd", {"w": um(RESISTOR["w"]), "l": um(RESISTOR["l"]), "b": "0"}, rotation=3)
body = extent(resistor, GATPOLY)
resistor_x = groups[2][2][0].active.left + RESISTOR_INSET
move(resistor, resistor_x - body.left, channel_top + RESISTOR_CLEAR + RESISTOR["w"] + DUMMY_GAP - body.bottom)
ends = sorted(boxes(resistor, METAL1), key=lambda box: box.left)

for end, net in zip(ends, ("vdd", "core_source")):
    x = end.center().x
    claim(x, net)
    via("Metal1", "Metal3", x, end.center().y, columns=2, rows=2)
    rect(METAL3, x - RISER / 2, tracks[net] - 0.3, x + RISER / 2, end.center().y)
    via("Metal2", "Metal3", x, tracks[net], columns=2, rows=1)
    land(net, x)

dummy_cell = layout.create_cell("jda_bias_rb_dummy")
for spec in (GATPOLY, CONT, METAL1):
    dummy_cell.shapes(layer(spec)).insert(resistor.cell.begin_shapes_rec(layer(spec)))
pitch = RESISTOR["w"] + DUMMY_GAP
dummy_ends = []
for offset in (-pitch, pitch):
    trans = db.DTrans(3, False, resistor.dcplx_trans.disp + db.DVector(0, offset))
    top.insert(db.DCellInstArray(dummy_cell.cell_index(), trans))
    dummy_ends.append(ends[0].moved(db.DVector(0, offset)))
tie_x = ends[0].center().x - DUMMY_TIE
for end in dummy_ends:
    rect(METAL1, tie_x - 0.15, end.center().y - 0.15, end.right, end.center().y + 0.15)
rect(METAL1, tie_x - 0.15, dummy_ends[0].center().y - 0.15, tie_x + 0.15, dummy_ends[1].center().y + 0.15)
claim(tie_x, "vss")
via("Metal1", "Metal3", tie_x, dummy_ends[0].center().y, columns=2, rows=2)
rect(METAL3, tie_x - RISER / 2, tracks["vss"] - 0.3, tie_x + RISER / 2, dummy_ends[0].center().y)
via("Metal2", "Metal3", tie_x, tracks["vss"], columns=2, rows=1)
land("vss", tie_x)

# CAPACITORS
# Below the rails, each bottom plate joined to its rail by a Metal5 tab and each top plate
# to its track by a TopMetal1 riser across the row.
x = 0.0
plate_top = vss_rail[0] - CAP_DROP
for name, (side, top_net, bottom_net) in CAPS.items():
    cap = place("cmim", {"w": um(side), "l": um(side)})
    plate = extent(cap, METAL5)
    move(cap, x - plate.left, plate_top - plate.top)
    plate = extent(cap, METAL5)
    top_plate = extent(cap, TOPMETAL1)
    rail = vdd_rail if bottom_net == "vdd" else vss_rail
    tab_x = plate.left + TAB / 2 + 0.5
    rect(METAL5, tab_x - TAB / 2, plate.top - 0.5, tab_x + TAB / 2, rail[1])
    via("Metal4" if bottom_net == "vdd" else "Metal3", "Metal5", tab_x, (rail[0] + rail[1]) / 2, columns=4, rows=2)
    riser_x = top_plate.center().x
    claim(riser_x, top_net)
    rect(TOPMETAL1, riser_x - 1.05, top_plate.top - 2.0, riser_x + 1.05, tracks[top_net])
    via("Metal2", "TopMetal1", riser_x, tracks[top_net], columns=2, rows=2)
    land(top_net, riser_x)
    x = plate.right + CAP_GAP

# TRACKS
for net, (low, high) in spans.items():
    y = tracks[net]
    rect(METAL2, low - 0.35, y - TRACK_WIDTH / 2, high + 0.35, y + TRACK_WIDTH / 2)

# PORT LABELS
for net in ("vbf", "vbp", "vbpc", "vbn", "vbnc", "pd_h", "pd_h_n", "pd_h_p", "run_p"):
    label(METAL2, net, spans[net][0], tracks[net])
label(METAL2, "vss", rail_left + 0.5, (vss_rail[0] + vss_rail[1]) / 2)
label(METAL3, "vdd", rail_right - 0.5, (vdd_rail[0] + vdd_rail[1]) / 2)

box = top.dbbox()
top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
