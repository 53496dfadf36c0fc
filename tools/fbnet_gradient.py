import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
POLYRES = (128, 0)
CONDUCTORS = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)]
LABELS = {(8, 0): (8, 25), (10, 0): (10, 25), (30, 0): (30, 25)}

# NETWORK
# Each branch is found from its switch: the gate line names the branch, the summing node
# the side, and the string must end on the named pin.
BRANCHES = {"sw_rin1": "rin1", "sw_rin2": "rin2", "sw_rf4": "rf4", "sw_rf8": "rf8"}
UNITS = {"rin1": 1, "rin2": 2, "rf4": 4, "rf8": 8}
SIDES = {"ip": "p", "in": "n"}
ENDS = {("rin1", "p"): "inp", ("rin2", "p"): "inp", ("rf4", "p"): "outn", ("rf8", "p"): "outn",
        ("rin1", "n"): "inn", ("rin2", "n"): "inn", ("rf4", "n"): "outp", ("rf8", "n"): "outp"}
GAINS = {2: ("rf4", "rin2"), 4: ("rf4", "rin1"), 8: ("rf8", "rin1")}

GRADIENT = 0.01 / 100.0  # sheet resistance, per um
LIMIT_PCT = 0.05


class LayoutError(Exception):
    pass


# CONNECTIVITY

def read(path):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: KLayout cannot read it ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    tops[0].flatten(True)
    return layout, tops[0]


class Network:
    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def polygons(spec, name):
            return self.l2n.make_polygon_layer(layout.layer(*spec), name)

        poly = polygons(GATPOLY, "poly")
        polyres = polygons(POLYRES, "polyres")
        activ = polygons(ACTIV, "activ")
        cont = polygons(CONT, "cont")
        # The kit's rppd draws its body on PolyRes alone and its two heads on GatPoly.
        self.bodies = polyres.merged()
        self.wire = poly
        self.diffusion = activ - poly
        self.gates = (activ & poly).merged()
        self.l2n.register(self.diffusion, "diffusion")

        metals = [polygons(spec, f"l{spec[0]}") for spec in CONDUCTORS]
        self.l2n.connect(self.wire)
        self.l2n.connect(self.diffusion)
        self.l2n.connect(cont)
        self.l2n.connect(self.wire, cont)
        self.l2n.connect(self.diffusion, cont)
        self.l2n.connect(cont, metals[0])
        for lower, upper in zip(metals, metals[1:]):
            self.l2n.connect(upper)
            self.l2n.connect(lower, upper)
        self.l2n.connect(metals[0])
        for spec, text in LABELS.items():
            texts = self.l2n.make_text_layer(layout.layer(*text), f"t{text[0]}")
            self.l2n.connect(metals[CONDUCTORS.index(spec)], texts)
        self.l2n.extract_netlist()
        self.dbu = layout.dbu

    def net(self, region, polygon):
        point = _inside(polygon)
        net = self.l2n.probe_net(region, point)
        if net is None:
            raise LayoutError(f"no net at ({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})")
        return net.expanded_name()

    def resistors(self):
        found = []
        for body in self.bodies.each():
            ends = self.wire.interacting(db.Region(body).sized(1))
            if ends.count() != 2:
                raise LayoutError(f"resistor body at {_where(body, self.dbu)} has {ends.count()} ends")
            nets = [self.net(self.wire, end) for end in ends.each()]
            centre = body.bbox().center()
            found.append((nets[0], nets[1], centre.x * self.dbu, centre.y * self.dbu))
        return found

    def switches(self):
        found = []
        for gate in self.gates.each():
            sides = self.diffusion.interacting(db.Region(gate).sized(1))
            if sides.count() != 2:
                raise LayoutError(f"transistor at {_where(gate, self.dbu)} has {sides.count()} diffusions")
            terminals = [self.net(self.diffusion, side) for side in sides.each()]
            found.append((self.net(self.wire, gate), terminals))
        return found


def _inside(polygon):
    centre = polygon.bbox().center()
    if not polygon.inside(centre):
        raise LayoutError(f"the shape around {centre} is not a plain rectangle")
    return centre


def _where(polygon, dbu):
    centre = polygon.bbox().center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


# BRANCHES

def trace(network):
    """Units of each branch and side, as (x, y) centres, from the drawn connectivity."""
    resistors = [unit for unit in network.resistors() if unit[0] != unit[1]]
    starts = {}
    for gate, terminals in network.switches():
        if gate not in BRANCHES:
            continue
        summing = [net for net in terminals if net in SIDES]
        if len(summing) != 1:
            raise LayoutError(f"a {gate} switch joins {terminals[0]} and {terminals[1]}, not one summing node")
        key = (BRANCHES[gate], SIDES[summing[0]])
        start = terminals[1] if terminals[0] == summing[0] else terminals[0]
        if starts.setdefault(key, start) != start:
            raise LayoutError(f"the {key[0]} switches of side {key[1]} reach {starts[key]} and {start}")

    branches = {}
    used = set()
    for key in sorted(ENDS):
        if key not in starts:
            raise LayoutError(f"no switch found for branch {key[0]} of side {key[1]}")
        net = starts[key]
        units = []
        while net != ENDS[key]:
            touching = [index for index, unit in enumerate(resistors) if index not in used and net in unit[:2]]
            if len(touching) != 1:
                raise LayoutError(f"branch {key[0]} of side {key[1]}: net {net} meets {len(touching)} more units")
            index = touching[0]
            used.add(index)
            a, b, x, y = resistors[index]
            units.append((x, y))
            net = b if a == net else a
        branches[key] = units
    return branches


# GRADIENT

def errors(branches):
    """Gain error in percent at each gain and side, for a gradient along x and along y."""
    centres = [unit for units in branches.values() for unit in units]
    middle = [sum(unit[axis] for unit in centres) / len(centres) for axis in (0, 1)]

    def resistance(units, axis):
        return sum(1.0 + GRADIENT * (unit[axis] - middle[axis]) for unit in units)

    table = {}
    for gain, (feedback, inward) in GAINS.items():
        for side in ("p", "n"):
            row = []
            for axis in (0, 1):
                ratio = resistance(branches[(feedback, side)], axis) / resistance(branches[(inward, side)], axis)
                row.append(100.0 * (ratio / gain - 1.0))
            table[(gain, side)] = tuple(row)
    return table


def measure(path):
    layout, top = read(path)
    return errors(trace(Network(layout, top)))


def main(argv):
    if len(argv) != 2:
        print("usage: python3 tools/fbnet_gradient.py GDS", file=sys.stderr)
        return 2
    try:
        table = measure(argv[1])
    except LayoutError as error:
        print(f"fbnet_gradient: {error}", file=sys.stderr)
        return 2
    print("gain  side  x gradient (%)  y gradient (%)")
    worst = 0.0
    for gain in GAINS:
        for side in ("p", "n"):
            x_error, y_error = (round(error, 4) + 0.0 for error in table[(gain, side)])
            print(f"{gain:>4}  {side:>4}  {x_error:>+14.4f}  {y_error:>+14.4f}")
            worst = max(worst, *(abs(error) for error in table[(gain, side)]))
    print(f"gradient of {GRADIENT * 1e4:g}% per 100 um, worst {worst:.4f}% against {LIMIT_PCT}%")
    return 0 if worst < LIMIT_PCT else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
