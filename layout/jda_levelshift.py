import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

CELL = "jda_levelshift"
OUTPUT = f"build/gds/{CELL}.gds"

# DEVICES
# As in cells/jda_levelshift.spice: kind, w, l, ng in um, then drain, gate and source
DEVICES = {
    "xrin2_pullup": ("pmosHV", 0.5, 2.0, 1, "rin2_inverse", "vbp", "vdd"),
    "xrin2_sink": ("nmosHV", 1.0, 0.45, 1, "rin2_inverse", "rin2_on", "vss"),
    "xrin2_follower_n": ("nmosHV", 1.0, 0.6, 1, "vdd", "rin2_inverse", "rin2_inverse_n"),
    "xrin2_sink_n": ("nmosHV", 1.0, 0.45, 1, "rin2_inverse_n", "rin2_on", "vss"),
    "xrin2_follower_p": ("pmosHV", 2.0, 0.5, 1, "vss", "rin2_inverse", "rin2_inverse_p"),
    "xrin2_pullup_p": ("pmosHV", 1.0, 2.0, 1, "rin2_inverse_p", "vbp", "vdd"),
    "xrin2_out_p": ("pmosHV", 6.0, 0.5, 1, "sw_rin2", "rin2_inverse_p", "vdd"),
    "xrin2_out_n": ("nmosHV", 3.0, 0.6, 1, "sw_rin2", "rin2_inverse_n", "vss"),
    "xrin2_hold": ("pmosHV", 0.5, 0.5, 1, "rin2_inverse", "run_p", "vdd"),
    "xrin2_hold_p": ("pmosHV", 0.5, 0.5, 1, "rin2_inverse_p", "run_p", "vdd"),

    "xrf8_pullup": ("pmosHV", 0.5, 2.0, 1, "rf8_inverse", "vbp", "vdd"),
    "xrf8_sink": ("nmosHV", 1.0, 0.45, 1, "rf8_inverse", "rf8_on", "vss"),
    "xrf8_follower_n": ("nmosHV", 1.0, 0.6, 1, "vdd", "rf8_inverse", "rf8_inverse_n"),
    "xrf8_sink_n": ("nmosHV", 1.0, 0.45, 1, "rf8_inverse_n", "rf8_on", "vss"),
    "xrf8_follower_p": ("pmosHV", 2.0, 0.5, 1, "vss", "rf8_inverse", "rf8_inverse_p"),
    "xrf8_pullup_p": ("pmosHV", 1.0, 2.0, 1, "rf8_inverse_p", "vbp", "vdd"),
    "xrf8_out_p": ("pmosHV", 2.0, 0.5, 1, "sw_rf8", "rf8_inverse_p", "vdd"),
    "xrf8_out_n": ("nmosHV", 1.0, 0.6, 1, "sw_rf8", "rf8_inverse_n", "vss"),
    "xrf8_hold": ("pmosHV", 0.5, 0.5, 1, "rf8_inverse", "run_p", "vdd"),
    "xrf8_hold_p": ("pmosHV", 0.5, 0.5, 1, "rf8_inverse_p", "run_p", "vdd"),

    "xrin1_pullup": ("pmosHV", 1.0, 2.0, 1, "rin1_inverse", "vbp", "vdd"),
    "xrin1_sink": ("nmosHV", 1.0, 0.45, 1, "rin1_inverse", "rin1_off", "vss"),
    "xrin1_follower_n": ("nmosHV", 1.0, 0.6, 1, "vdd", "rin1_inverse", "rin1_inverse_n"),
    "xrin1_sink_n": ("nmosHV", 1.0, 0.45, 1, "rin1_inverse_n", "rin1_off", "vss"),
    "xrin1_follower_p": ("pmosHV", 1.0, 0.5, 1, "vss", "rin1_inverse", "rin1_inverse_p"),
    "xrin1_pullup_p": ("pmosHV", 0.5, 2.0, 1, "rin1_inverse_p", "vbp", "vdd"),
    "xrin1_level_p": ("pmosHV", 0.5, 0.5, 1, "rin1_level", "rin1_inverse_p", "vdd"),
    "xrin1_level_n": ("nmosHV", 1.0, 0.6, 1, "rin1_level", "rin1_inverse_n", "vss"),
    "xrin1_follower_level": ("pmosHV", 2.0, 0.5, 1, "vss", "rin1_level", "rin1_level_p"),
    "xrin1_pullup_level": ("pmosHV", 0.5, 0.5, 1, "rin1_level_p", "rin1_inverse_p", "vdd"),
    "xrin1_out_p": ("pmosHV", 12.0, 0.5, 2, "sw_rin1", "rin1_level_p", "vdd"),
    "xrin1_out_n": ("nmosHV", 20.0, 0.45, 2, "sw_rin1", "rin1_off", "vss"),
    "xrin1_hold": ("pmosHV", 0.5, 0.5, 1, "rin1_inverse", "run_p", "vdd"),
    "xrin1_hold_p": ("pmosHV", 0.5, 0.5, 1, "rin1_inverse_p", "run_p", "vdd"),

    "xrf4_pullup": ("pmosHV", 1.0, 2.0, 1, "rf4_inverse", "vbp", "vdd"),
    "xrf4_sink": ("nmosHV", 1.0, 0.45, 1, "rf4_inverse", "rf4_off", "vss"),
    "xrf4_follower_n": ("nmosHV", 1.0, 0.6, 1, "vdd", "rf4_inverse", "rf4_inverse_n"),
    "xrf4_sink_n": ("nmosHV", 1.0, 0.45, 1, "rf4_inverse_n", "rf4_off", "vss"),
    "xrf4_follower_p": ("pmosHV", 1.0, 0.5, 1, "vss", "rf4_inverse", "rf4_inverse_p"),
    "xrf4_pullup_p": ("pmosHV", 0.5, 2.0, 1, "rf4_inverse_p", "vbp", "vdd"),
    "xrf4_level_p": ("pmosHV", 0.5, 0.5, 1, "rf4_level", "rf4_inverse_p", "vdd"),
    "xrf4_level_n": ("nmosHV", 1.0, 0.6, 1, "rf4_level", "rf4_inverse_n", "vss"),
    "xrf4_follower_level": ("pmosHV", 2.0, 0.5, 1, "vss", "rf4_level", "rf4_level_p"),
    "xrf4_pullup_level": ("pmosHV", 0.5, 0.5, 1, "rf4_level_p", "rf4_inverse_p", "vdd"),
    "xrf4_out_p": ("pmosHV", 4.0, 0.5, 1, "sw_rf4", "rf4_level_p", "vdd"),
    "xrf4_out_n": ("nmosHV", 6.0, 0.45, 1, "sw_rf4", "rf4_off", "vss"),
    "xrf4_hold": ("pmosHV", 0.5, 0.5, 1, "rf4_inverse", "run_p", "vdd"),
    "xrf4_hold_p": ("pmosHV", 0.5, 0.5, 1, "rf4_inverse_p", "run_p", "vdd"),

    "xpd_diode": ("pmosHV", 0.5, 2.0, 1, "pd_default", "pd_default", "vdd"),
    "xpd_default": ("pmosHV", 0.3, 30.0, 1, "run_p", "run_n", "pd_default"),
    "xpd_cascode": ("pmosHV", 1.0, 0.5, 1, "pd_sink_top", "run_n", "run_p"),
    "xpd_sink": ("nmosHV", 1.0, 0.45, 1, "pd_sink_top", "pd", "vss"),
    "xpd_latch": ("pmosHV", 0.3, 4.0, 1, "run_p", "pd_h_p", "vdd"),
    "xpd_follower_n": ("nmosHV", 1.0, 0.6, 1, "vdd", "pd_sink_top", "run_n"),
    "xpd_sink_n": ("nmosHV", 1.0, 0.45, 1, "run_n", "pd", "vss"),
    "xpd_inverter_p": ("pmosHV", 0.3, 2.0, 1, "pd_h", "run_p", "vdd"),
    "xpd_inverter_n": ("nmosHV", 1.0, 0.6, 1, "pd_h", "run_n", "vss"),
    "xpd_follower_h_n": ("nmosHV", 2.0, 0.6, 1, "vdd", "pd_h", "pd_h_n"),
    "xpd_pulldown_h_n": ("nmosHV", 2.0, 0.6, 1, "pd_h_n", "run_n", "vss"),
    "xpd_follower_h_p": ("pmosHV", 1.0, 0.5, 1, "vss", "pd_h", "pd_h_p"),
    "xpd_pullup_h_p": ("pmosHV", 1.0, 0.5, 1, "pd_h_p", "run_p", "vdd"),
}

# GROUPS ALONG THE ROW
# Each group sits over a tie row on its body net: ptap1 under the NMOS, ntap1 in each well.
# A shifter's first-stage node is shared by the two groups' inner ends, and the level node of
# an inverting shifter gets an NMOS group of its own between two wells, to keep both short.
GROUPS = [
    ("vss", ["xrin2_out_n", "xrin2_sink_n", "xrin2_follower_n", "xrin2_sink"]),
    ("vdd", ["xrin2_hold", "xrin2_follower_p", "xrin2_pullup", "xrin2_pullup_p", "xrin2_hold_p", "xrin2_out_p"]),
    ("vss", ["xrf8_out_n", "xrf8_sink_n", "xrf8_follower_n", "xrf8_sink"]),
    ("vdd", ["xrf8_hold", "xrf8_follower_p", "xrf8_pullup", "xrf8_pullup_p", "xrf8_hold_p", "xrf8_out_p"]),
    ("vss", ["xrin1_out_n", "xrin1_sink_n", "xrin1_follower_n", "xrin1_sink"]),
    ("vdd", ["xrin1_hold", "xrin1_follower_p", "xrin1_pullup", "xrin1_pullup_p", "xrin1_hold_p", "xrin1_level_p"]),
    ("vss", ["xrin1_level_n"]),
    ("vdd", ["xrin1_follower_level", "xrin1_pullup_level", "xrin1_out_p"]),
    ("vss", ["xrf4_out_n", "xrf4_sink_n", "xrf4_follower_n", "xrf4_sink"]),
    ("vdd", ["xrf4_hold", "xrf4_follower_p", "xrf4_pullup", "xrf4_pullup_p", "xrf4_hold_p", "xrf4_level_p"]),
    ("vss", ["xrf4_level_n"]),
    ("vdd", ["xrf4_follower_level", "xrf4_pullup_level", "xrf4_out_p"]),
    ("vss", ["xpd_follower_h_n", "xpd_pulldown_h_n", "xpd_inverter_n", "xpd_sink_n", "xpd_follower_n",
             "xpd_sink"]),
    ("vdd", ["xpd_cascode", "xpd_latch", "xpd_inverter_p", "xpd_pullup_h_p", "xpd_follower_h_p", "xpd_default",
             "xpd_diode"]),
]

# Drawn mirrored, drain on the left, so that the first-stage nodes' drains and pd_sink_top face
# the NMOS group and run_p stops short of the long default device
MIRRORED = {"xrin2_hold", "xrin2_pullup", "xrf8_hold", "xrf8_pullup", "xrin1_hold", "xrin1_pullup", "xrf4_hold",
            "xrf4_pullup", "xpd_cascode", "xpd_latch", "xpd_default"}

# TRACK ORDER
# Nets take the lowest free track in this order, the weak first-stage nodes first, so that
# their straps are the shortest. Nets whose spans do not meet share a track.
WEAK = ["rin2_inverse", "rf8_inverse", "rin1_inverse", "rf4_inverse", "rin1_level", "rf4_level"]
NETS = WEAK + ["vss", "vdd", "run_p", "vbp", "rin2_on", "rf8_on", "rin1_off", "rf4_off", "pd",
               "rin2_inverse_n", "rin2_inverse_p", "rf8_inverse_n", "rf8_inverse_p", "rin1_inverse_n",
               "rin1_inverse_p", "rin1_level_p", "rf4_inverse_n", "rf4_inverse_p", "rf4_level_p",
               "sw_rin2", "sw_rf8", "sw_rin1", "sw_rf4", "pd_sink_top", "run_n", "pd_default", "pd_h",
               "pd_h_n", "pd_h_p"]
PORTS = ["rin2_on", "rin1_off", "rf8_on", "rf4_off", "pd", "sw_rin2", "sw_rin1", "sw_rf8", "sw_rf4", "pd_h",
         "pd_h_n", "pd_h_p", "run_p", "vbp"]

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
LABEL = {METAL2: (10, 25), METAL3: (30, 25)}

# RULES AND PITCHES
DEVICE_GAP = 1.2  # active to active inside a group
NMOS_TO_WELL = 3.0
WELL_MARGIN = 0.62  # NW.c1 and NW.e1 inside ThickGateOx
TGO_TOP = 1.2  # ThickGateOx and NWell past the active, over the gate heads
HEAD = 0.6  # gate contact centre above the active
HEAD_POLY = (0.1, 0.75)
STRAP = 0.26
PAD = 0.105
NEAR_GATE = 0.8
LONG_GATE = 5.0
PAD_SHIFT = 0.07
TIE = (-2.6, -1.6)  # tie row active, below the group's lowest active
TIE_METAL = (-2.57, -1.63)
TAP_INSET = 2.0  # ntap1 kept off the well corners for NBL.a
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
TRACK_CLEAR = 2.0  # first track above the actives' tops
TRACK_SPACE = 1.2  # end to end of two nets on one track
RAIL_WIDTH = 2.0
RAIL_GAP = 1.0
RAIL_DROP = 3.0  # deepest tie row to the vdd rail
RISER = 0.6
END_GAP = 2.5  # row end to the vss and vdd risers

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


def place(name, params, x=0.0, y=0.0):
    cell = layout.create_cell(name, "SG13_dev", params)
    return top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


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


# MOS DEVICES

class Mos:
    def __init__(self, name):
        kind, w, l, ng, drain, gate, source = DEVICES[name]
        self.name, self.kind = name, kind
        self.drain, self.gate, self.source = drain, gate, source
        self.instance = place(kind, {"w": um(w), "l": um(l), "ng": str(ng)})
        self.mirrored = name in MIRRORED
        if self.mirrored:
            self.instance.transform(db.DTrans(db.DTrans.M90))

    def shift_top(self, x, y):
        active = self.active
        move(self.instance, x - active.left, y - active.top)

    @property
    def active(self):
        return extent(self.instance, ACTIV)

    def strips(self):
        active = self.active
        found = [box for box in boxes(self.instance, METAL1) if box.height() >= 0.9 * active.height()]
        first, second = (self.drain, self.source) if self.mirrored else (self.source, self.drain)
        return [(box, first if index % 2 == 0 else second) for index, box in enumerate(found)]

    def stripes(self):
        active = self.active
        return [box for box in boxes(self.instance, GATPOLY) if box.height() > active.height()]

    def gate_x(self):
        stripes = self.stripes()
        stripe = stripes[len(stripes) // 2]
        # The 60 um default is contacted near its drain end, to keep run_n short.
        if stripe.width() > LONG_GATE:
            return stripe.left + LONG_GATE / 2
        return stripe.center().x

    def terminals(self, tie_net):
        """Net and x of every terminal that reaches the channel."""
        found = [(self.gate, self.gate_x())]
        found += [(net, strip.center().x) for strip, net in self.strips() if net != tie_net]
        return found


# ROW OF DEVICES
# The actives' tops are aligned to keep every strap to the channel short. Each group's tie row
# follows its lowest active.
groups = []
x = 0.0
previous = None
for net, names in GROUPS:
    pmos = DEVICES[names[0]][0] == "pmosHV"
    if previous is not None:
        x += NMOS_TO_WELL + WELL_MARGIN if pmos != previous else 2 * DEVICE_GAP
    devices = []
    for name in names:
        device = Mos(name)
        device.shift_top(x, 0.0)
        x = device.active.right + DEVICE_GAP
        devices.append(device)
    x -= DEVICE_GAP
    groups.append((net, pmos, devices))
    previous = pmos
row_left = groups[0][2][0].active.left
row_right = x
row_bottom = min(device.active.bottom for _, _, devices in groups for device in devices)

# supply risers and the rails below the deepest tie row
vss_x = row_left - END_GAP - 1.0
vdd_x = row_right + END_GAP + 1.0
vdd_rail = (row_bottom + TIE[0] - RAIL_DROP - RAIL_WIDTH, row_bottom + TIE[0] - RAIL_DROP)
vss_rail = (vdd_rail[0] - RAIL_GAP - RAIL_WIDTH, vdd_rail[0] - RAIL_GAP)

# TRACKS
spans = {}
for tie_net, _, devices in groups:
    for device in devices:
        for net, position in device.terminals(tie_net):
            low, high = spans.get(net, (position, position))
            spans[net] = (min(low, position), max(high, position))
for net, position in (("vss", vss_x), ("vdd", vdd_x)):
    low, high = spans[net]
    spans[net] = (min(low, position), max(high, position))
if set(spans) != set(NETS):
    raise RuntimeError(f"nets without a track order: {sorted(set(spans) ^ set(NETS))}")

# The lanes beside a weak node and beside run_p stay empty along them, which removes most of
# their coupling. run_p is charged by the default device alone when pd falls, so its
# capacitance sets part of the wake-up. The N-domain copies are kept apart from the switch
# gates and P-domain copies that rise with them, since their followers cannot pull a kick
# back down and an overshoot there reaches the gates of the level inverters.
ISOLATED = WEAK + ["run_p", "rin2_inverse_n", "rf8_inverse_n", "rin1_inverse_n", "rf4_inverse_n"]
lanes = {}


def free(index, low, high):
    return all(high + TRACK_SPACE < other_low or low - TRACK_SPACE > other_high
               for other_low, other_high in lanes.get(index, []))


tracks = {}
for net in NETS:
    low, high = spans[net]
    index = 0
    while not (free(index, low, high) and (net not in ISOLATED or free(index - 1, low, high)
                                           and free(index + 1, low, high))):
        index += 1
    lanes.setdefault(index, []).append((low, high))
    if net in ISOLATED:
        for side in (index - 1, index + 1):
            lanes.setdefault(side, []).append((low, high))
    tracks[net] = TRACK_CLEAR + index * TRACK_PITCH


def strip_up(strip, y, gate_x):
    rect(METAL1, strip.left, strip.top - 0.1, strip.right, y + PAD)
    x = strip.center().x
    # Beside a short gate the via pad is pushed off the gate line to keep M1.b.
    if abs(x - gate_x) < NEAR_GATE:
        x += PAD_SHIFT if x > gate_x else -PAD_SHIFT
    via("Metal1", "Metal2", x, y)


def wire(device, tie_net, tie_top):
    active = device.active
    stripes = device.stripes()
    rect(GATPOLY, stripes[0].left, active.top + HEAD_POLY[0], stripes[-1].right, active.top + HEAD_POLY[1])
    x = device.gate_x()
    y = active.top + HEAD
    via("GatPoly", "Metal1", x, y)
    rect(METAL1, x - STRAP / 2, y - 0.08, x + STRAP / 2, tracks[device.gate] + PAD)
    via("Metal1", "Metal2", x, tracks[device.gate])
    for strip, net in device.strips():
        if net == tie_net:
            rect(METAL1, strip.left, tie_top - 0.05, strip.right, strip.bottom + 0.1)
        else:
            strip_up(strip, tracks[net], x)


# WELLS, TIES AND RAILS
for net, pmos, devices in groups:
    left = devices[0].active.left
    right = devices[-1].active.right
    base = min(device.active.bottom for device in devices)
    head_top = max(device.active.top for device in devices) + TGO_TOP
    tie = (base + TIE[0], base + TIE[1])
    tie_metal = (base + TIE_METAL[0], base + TIE_METAL[1])
    for device in devices:
        wire(device, net, tie_metal[1])

    rect(METAL1, left, tie_metal[0], right, tie_metal[1])
    if pmos:
        width = max(1.0, right - left - 2 * TAP_INSET)
        tap = place("ntap1", {"w": um(width), "l": um(TIE[1] - TIE[0])})
        tap_box = extent(tap, ACTIV)
        move(tap, (left + right) / 2 - tap_box.center().x, tie[0] - tap_box.bottom)
        rect(NWELL, left - WELL_MARGIN, tie[0] - WELL_MARGIN, right + WELL_MARGIN, head_top)
        rect(THICKGATEOX, left - WELL_MARGIN, tie[0] - WELL_MARGIN, right + WELL_MARGIN, head_top)
    else:
        tap = place("ptap1", {"w": um(right - left), "l": um(TIE[1] - TIE[0])})
        tap_box = extent(tap, ACTIV)
        move(tap, left - tap_box.left, tie[0] - tap_box.bottom)
        rect(THICKGATEOX, left - WELL_MARGIN, base - WELL_MARGIN, right + WELL_MARGIN, head_top)

    # The tie row's Metal2 drops to its rail: vdd on Metal3, vss on Metal2 under the vdd rail.
    tie_y = (tie_metal[0] + tie_metal[1]) / 2
    rail = vdd_rail if net == "vdd" else vss_rail
    via_row("Metal1", "Metal2", left + 0.3, right - 0.3, tie_y)
    rect(METAL2, left, rail[0], right, tie_metal[1])
    if net == "vdd":
        via_row("Metal2", "Metal3", left + 0.5, right - 0.5, (rail[0] + rail[1]) / 2, rows=2)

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
    rect(METAL3, x - RISER / 2, bottom, x + RISER / 2, tracks[net] + 0.3)
    via("Metal2", "Metal3", x, tracks[net], columns=2, rows=1)

for net, (low, high) in spans.items():
    y = tracks[net]
    rect(METAL2, low - 0.35, y - TRACK_WIDTH / 2, high + 0.35, y + TRACK_WIDTH / 2)

# PORT LABELS
for net in PORTS:
    label(METAL2, net, spans[net][0], tracks[net])
label(METAL2, "vss", rail_left + 0.5, (vss_rail[0] + vss_rail[1]) / 2)
label(METAL3, "vdd", rail_right - 0.5, (vdd_rail[0] + vdd_rail[1]) / 2)

box = top.dbbox()
top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
