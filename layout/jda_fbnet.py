import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

CELL = "jda_fbnet"
OUTPUT = f"build/gds/{CELL}.gds"

# RESISTOR ARRAY
# Slots of one side's row, the 1-unit input resistor at slot 0. Each branch lists its
# slots in string order and the nets along the string, from its switch end.
UNIT = {"w": 10.0, "l": 38.19}
BRANCHES = {
    "ri1": ([0], ["ri1p", "inp"]),
    "ri2": ([1, -1], ["ri2p", "ri2p1", "inp"]),
    "rf4": ([-5, -3, 3, 5], ["rf4p", "rf4p1", "rf4p2", "rf4p3", "outn"]),
    "rf8": ([-7, -6, -4, -2, 2, 4, 6, 7], ["rf8p", "rf8p1", "rf8p2", "rf8p3", "rf8p4", "rf8p5", "rf8p6", "rf8p7",
                                          "outn"]),
}
DUMMY_SLOTS = (-8, 8)

# SWITCH ROW
# Finger positions in half pitches from the axis, outp half only; the inn half's fingers
# sit at the negated positions. Pairs about -1 keep each switch's fingers centred.
SWITCHES = {
    "ri1p": ("sw_rin1", [-29, 27, -21, 19, -13, 11, -5, 3]),
    "ri2p": ("sw_rin2", [-25, 23, -9, 7]),
    "rf4p": ("sw_rf4", [-17, 15]),
    "rf8p": ("sw_rf8", [-1]),
}
FINGER = {"w": 12.0, "l": 0.45}
FINGER_ACTIVE = 1.13  # the PCell's active width at this w, l and ng=1
DUMMY_POSITION = 31

# CAPACITORS
# Both Cf of a branch side by side: the 4-unit pair left of the switch row, the 8-unit
# pair right of it, centred on the axis. Each entry: side, plate size, left edge of its
# Metal5 plate, feedback net, x of the top plate's riser, x of the bottom plate's tab.
CAPS = [
    ("p", 27.2, -107.8, "rf4p", -100.0, -86.0),
    ("n", 27.2, -73.4, "rf4p", -66.0, -52.0),
    ("p", 15.9, 45.0, "rf8p", 54.0, 48.0),
    ("n", 15.9, 68.1, "rf8p", 74.0, 83.0),
]

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
THICKGATEOX = (44, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
LABEL = {METAL2: (10, 25)}

# RULES AND PITCHES
SLOT_PITCH = 11.4  # 1.4 um between bodies leaves room for the inp riser
FINGER_PITCH = 2.2
FIRST_FINGER = 1.3  # axis to the first finger's active, past the centre tie
TIE_WIDTH = 1.0
TIE_GAP = 0.8  # tie active to finger active
WELL_MARGIN = 0.62
OXIDE_TOP = 1.2  # ThickGateOx past the active, over the gate heads
HEAD = 0.6  # gate contact centre above the active
HEAD_POLY = (0.1, 0.75)
STRAP = 0.16
PAD = 0.105
PAD_SHIFT = 0.07  # strip via pads pushed off the gate strap for M1.b
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
WIDE_PITCH = 1.6  # after ip and each gate line, which run the whole row
FIRST_TRACK = 8.0
ROW_CLEAR = 1.5  # last channel track to the array's EXTBlock
TOP_CLEAR = 1.1  # array's EXTBlock to the first track above it
RISER = 0.6
JOIN_START = 0.45  # gate line joins, beside the centre tie
JOIN_PITCH = 0.9
DUMMY_LINE = 0.8  # dummy heads joined outside the body

STACK = ["ip", "sw_rin1", "sw_rin2", "sw_rf4", "sw_rf8", "ri1p", "ri2p", "rf4p", "rf8p", "vss"]
CHANNEL = ["inp", "outn", "rf4p2", "rf8p2", "rf8p4", "rf8p6"]
ABOVE = ["ri2p1", "rf4p1", "rf4p3", "rf8p1", "rf8p3", "rf8p5", "rf8p7"]
GATES = ["sw_rin1", "sw_rin2", "sw_rf4", "sw_rf8"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)
target = top


def layer(spec):
    return layout.layer(*spec)


def rect(spec, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    target.shapes(layer(spec)).insert(box)
    return box


def label(spec, text, x, y):
    top.shapes(layer(LABEL[spec])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(name, params, x=0.0, y=0.0):
    pcell = layout.create_cell(name, "SG13_dev", params)
    return target.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(x, y))))


def boxes(instance, spec):
    region = db.Region(instance.cell.begin_shapes_rec(layer(spec))).transformed(instance.trans)
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def extent(instance, spec):
    result = db.DBox()
    for box in boxes(instance, spec):
        result += box
    return result


def via(bottom, top_layer, x, y, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": 2, "vt1_rows": 2}
    return place("via_stack", params, x, y)


def um(value):
    return f"{value:g}u"


def image(net):
    """The inn half's name of an outp half's net."""
    names = {"inp": "inn", "ip": "in", "outn": "outp"}
    if net in names:
        return names[net]
    if net.startswith(("ri", "rf")):
        return net[:3] + "n" + net[4:]
    return net


# TRACKS
tracks = {}
y = FIRST_TRACK
for net in STACK + CHANNEL:
    tracks[net] = y
    y += WIDE_PITCH if net == "ip" or net in GATES else TRACK_PITCH
channel_top = tracks[CHANNEL[-1]] + TRACK_WIDTH / 2
spans = {}


def land(net, x):
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))


def finger_left(position):
    offset = FIRST_FINGER + (abs(position) - 1) / 2 * FINGER_PITCH
    return offset if position > 0 else -offset - FINGER_ACTIVE


# ONE HALF

def draw_half(cell):
    global target
    target = cell
    spans.clear()

    # switch fingers
    for net, (gate, positions) in SWITCHES.items():
        for position in positions:
            finger = place("nmosHV", {"w": um(FINGER["w"]), "l": um(FINGER["l"]), "ng": "1"})
            active = extent(finger, ACTIV)
            finger.transform(db.DTrans(db.DVector(finger_left(position) - active.left, -FINGER["w"] / 2 - active.bottom)))
            active = extent(finger, ACTIV)
            stripe = [box for box in boxes(finger, GATPOLY) if box.height() > active.height()][0]
            strips = [box for box in boxes(finger, METAL1) if box.height() >= 0.9 * active.height()]
            gate_x = stripe.center().x
            rect(GATPOLY, stripe.left, active.top + HEAD_POLY[0], stripe.right, active.top + HEAD_POLY[1])
            via("GatPoly", "Metal1", gate_x, active.top + HEAD)
            rect(METAL1, gate_x - STRAP / 2, active.top + HEAD - 0.08, gate_x + STRAP / 2, tracks[gate] + PAD)
            via("Metal1", "Metal2", gate_x, tracks[gate])
            land(gate, gate_x)
            for strip, strip_net, shift in ((strips[0], "ip", -PAD_SHIFT), (strips[1], net, PAD_SHIFT)):
                x = strip.center().x
                rect(METAL1, strip.left, active.top - 0.1, strip.right, tracks[strip_net] + PAD)
                via("Metal1", "Metal2", x + shift, tracks[strip_net])
                land(strip_net, x)

    # dummy finger and ties
    # The end dummy's strips, gate and tie share one Metal1 plate; every tie climbs to vss.
    dummy = place("nmosHV", {"w": um(FINGER["w"]), "l": um(FINGER["l"]), "ng": "1"})
    active = extent(dummy, ACTIV)
    dummy.transform(db.DTrans(db.DVector(finger_left(DUMMY_POSITION) - active.left, -FINGER["w"] / 2 - active.bottom)))
    active = extent(dummy, ACTIV)
    stripe = [box for box in boxes(dummy, GATPOLY) if box.height() > active.height()][0]
    rect(GATPOLY, stripe.left, active.top + HEAD_POLY[0], stripe.right, active.top + HEAD_POLY[1])
    via("GatPoly", "Metal1", stripe.center().x, active.top + HEAD)
    end_tie = active.right + TIE_GAP + TIE_WIDTH / 2
    for x in (0.0, end_tie):
        tie = place("ptap1", {"w": um(TIE_WIDTH), "l": um(FINGER["w"])})
        tie_box = extent(tie, ACTIV)
        tie.transform(db.DTrans(db.DVector(x - tie_box.center().x, -tie_box.center().y)))
        metal = extent(tie, METAL1)
        rect(METAL1, metal.left, metal.top - 0.5, metal.right, tracks["vss"] + PAD)
        via("Metal1", "Metal2", x, tracks["vss"], columns=2)
        land("vss", x)
    rect(METAL1, active.left + 0.07, active.top - 2.0, end_tie + 0.42, active.top + HEAD + 0.3)
    oxide = end_tie + TIE_WIDTH / 2 + WELL_MARGIN
    rect(THICKGATEOX, -oxide, -active.top - OXIDE_TOP, oxide, active.top + OXIDE_TOP)

    # gate lines
    # Each drops across the row on Metal3 to its image, beside the centre tie.
    for index, gate in enumerate(GATES):
        x = JOIN_START + index * JOIN_PITCH
        land(gate, x)
        land(gate, -x)
        rect(METAL3, x - RISER / 2, -tracks[gate] - 0.15, x + RISER / 2, tracks[gate] + 0.15)
        via("Metal2", "Metal3", x, tracks[gate])
        via("Metal2", "Metal3", x, -tracks[gate])

    # resistor array
    unit = {"w": um(UNIT["w"]), "l": um(UNIT["l"]), "b": "0"}
    probe = place("rppd", unit)
    outline = probe.bbox().to_dtype(layout.dbu)
    heads_box = extent(probe, GATPOLY)
    probe.delete()
    row_y = channel_top + ROW_CLEAR - outline.bottom
    heads = []

    def unit_at(slot):
        x = slot * SLOT_PITCH - heads_box.center().x
        resistor = place("rppd", unit, x, row_y)
        low, high = sorted(boxes(resistor, METAL1), key=lambda box: box.bottom)
        return resistor, low, high

    for slots, nets in BRANCHES.values():
        side = "bottom"
        for index, slot in enumerate(slots):
            resistor, low, high = unit_at(slot)
            near, far = (low, high) if side == "bottom" else (high, low)
            heads.append((nets[index], near, side))
            heads.append((nets[index + 1], far, "top" if side == "bottom" else "bottom"))
            side = "top" if side == "bottom" else "bottom"

    for slot in DUMMY_SLOTS:
        resistor, low, high = unit_at(slot)
        x = low.right + DUMMY_LINE if slot > 0 else low.left - DUMMY_LINE
        for end in (low, high):
            rect(METAL1, min(x, end.left) - 0.15, end.bottom, max(x, end.right) + 0.15, end.top)
        rect(METAL1, x - 0.15, low.bottom, x + 0.15, high.top)
        heads.append(("vss", low, "bottom"))

    row_top = row_y + outline.top
    above = {net: row_top + TOP_CLEAR + index * TRACK_PITCH for index, net in enumerate(ABOVE)}

    for net, head, side in heads:
        x = head.center().x
        y = head.center().y
        if side == "bottom":
            via("Metal1", "Metal3", x, y, columns=4)
            rect(METAL3, x - RISER / 2, tracks[net] - 0.15, x + RISER / 2, y + 0.15)
            via("Metal2", "Metal3", x, tracks[net])
            land(net, x)
        elif net == "inp":
            # The 1-unit branch's pin end climbs down the gap beside its unit to the inp track.
            riser_x = head.right + (SLOT_PITCH - UNIT["w"]) / 2
            via("Metal1", "Metal2", head.right - 0.4, y)
            rect(METAL2, head.right - 0.6, y - 0.15, riser_x + 0.3, y + 0.15)
            via("Metal2", "Metal3", riser_x, y)
            rect(METAL3, riser_x - RISER / 2, tracks["inp"] - 0.15, riser_x + RISER / 2, y + 0.15)
            via("Metal2", "Metal3", riser_x, tracks["inp"])
            land("inp", riser_x)
        else:
            rect(METAL1, x - 0.15, head.top - 0.1, x + 0.15, above[net] + PAD)
            via("Metal1", "Metal2", x, above[net])
            land(net, x)

    # capacitor landings, both halves' in this half's frame
    for side, _, _, net, via_x, tab_x in CAPS:
        sign = 1 if side == "p" else -1
        land(net, sign * via_x)
        land("outn", sign * tab_x)

    # tracks
    for net, (low, high) in spans.items():
        y = tracks[net] if net in tracks else above[net]
        rect(METAL2, low - 0.35, y - TRACK_WIDTH / 2, high + 0.35, y + TRACK_WIDTH / 2)
    return dict(spans), above


# HALVES
# Both are drawn in the outp half's frame, p nets above the axis, and the inn half is turned
# by 180 degrees about the origin. The switch row on the axis holds both halves' fingers
# interleaved, so ip and in, and the two shares of every gate line, are images of each other.
halves = {}
for side in ("n", "p"):
    halves[side] = layout.create_cell(f"{CELL}_{side}")
    half_spans, above = draw_half(halves[side])
top.insert(db.DCellInstArray(halves["p"].cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(halves["n"].cell_index(), db.DTrans(2, False, db.DVector(0, 0))))
target = top

# CAPACITORS
# Top plate first in the schematic: the feedback net on TopMetal1, the output on Metal5.
for side, size, left, net, via_x, tab_x in CAPS:
    sign = 1 if side == "p" else -1
    cap = place("cmim", {"w": um(size), "l": um(size)})
    plate = extent(cap, METAL5)
    cap.transform(db.DTrans(db.DVector(left - plate.left, -plate.center().y)))
    plate = extent(cap, METAL5)
    top_plate = extent(cap, TOPMETAL1)
    y = sign * tracks[net]
    via("Metal2", "TopMetal1", via_x, y, columns=2, rows=2)
    rect(TOPMETAL1, via_x - 1.05, y, via_x + 1.05, top_plate.center().y)
    tab_y = sign * tracks["outn"]
    edge = plate.top - 0.5 if sign > 0 else plate.bottom + 0.5
    rect(METAL5, tab_x - 0.6, edge, tab_x + 0.6, tab_y)
    via("Metal2", "Metal5", tab_x, tab_y, columns=2, rows=2)

# PORT LABELS
for net in ("inp", "ip", "outn"):
    low, high = half_spans[net]
    label(METAL2, net, low, tracks[net])
    label(METAL2, image(net), -low, -tracks[net])
for net in GATES + ["vss"]:
    label(METAL2, net, half_spans[net][0], tracks[net])

# Series units merge in the match, so the middle of the 2-unit branch keeps its name only by a label.
label(METAL2, "ri2p1", half_spans["ri2p1"][0], above["ri2p1"])
label(METAL2, "ri2n1", -half_spans["ri2p1"][0], -above["ri2p1"])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
