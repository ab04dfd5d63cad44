# Wiring capacitance of the nets of a drawn cell, from the kit's Magic extraction rules, with
# klayout.db.
#
# python3 extract/capacitance.py GDS CELL TARGET [TARGET ...] [--name NAME=LAYER:X,Y ...]
#     [--rules FILE]
#
# A TARGET is a net's label (RBL, WBL3) or NAME=LAYER:X,Y, the net drawn on LAYER at the point
# X,Y in um, called NAME. --name names a net the same way without reporting it. For each target
# the couplings to every other net are printed in fF, largest first, with their total, in the
# table form of make caps; the substrate is "substrate", and a net with no name is called by a
# point on it.
#
# The coefficients are the kit's, read at run time from the nominal variant of the Magic
# extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech); no number of the kit is kept here.
# Conductors are the metals, gate poly off the channel, source and drain diffusion and the n-well,
# which the taps tie to their net. Device capacitance is left to the models.
#
#   area     a shape couples overlap(A, B) per um2 to the nearest conductor below it, and where
#            nothing lies below, areacap(A) per um2 to the substrate
#   fringe   from each edge outward, sideoverlap(A, B) per um onto conductors below or above the
#            space beside the edge, weighted by the share of the fringe field over each piece,
#            (2/pi) atan(d / reach) taken between its near and far distance d, with a reach of
#            REACH over the pair's area capacitance; what no conductor below takes goes to the
#            substrate as perimeter(A) per um
#   lateral  facing edges on one layer couple sidewall(A) x length / (separation + offset); the
#            nearest shape in front of an edge hides what lies behind it
#
# The reach and the arctangent are the form of Magic's own extractor, which the test against a
# Magic run of two Metal3 lines holds.

import argparse
import math
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tables import format_table  # noqa: E402

RULES = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# um x aF/um2: the fringe field's reach is REACH over the layer pair's area capacitance
REACH = 50.0

# conductors from the substrate up; the n-well and both diffusions are only coupled to
WELL = "NWell"
DIFFUSIONS = ("Activ.lv", "Activ.hv")
WIRES = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
STACK = (WELL,) + DIFFUSIONS + WIRES
PLANE = {WELL: 0, "Activ.lv": 1, "Activ.hv": 1, "GatPoly": 2,
         "Metal1": 3, "Metal2": 4, "Metal3": 5, "Metal4": 6, "Metal5": 7}

# Magic's type names in the rules
TYPES = {"allpoly": "GatPoly", "allm1": "Metal1", "allm2": "Metal2", "allm3": "Metal3",
         "allm4": "Metal4", "allm5": "Metal5", "allm6": "TopMetal1", "allm7": "TopMetal2",
         "nwell": WELL, "pwell": "substrate", "alldifflvnonfet": "Activ.lv",
         "alldiffhvnonfet": "Activ.hv"}
# poly over diffusion is a channel, which the device models hold, so the rules have no such pair
CHANNEL = {("GatPoly", "Activ.lv"), ("GatPoly", "Activ.hv")}
# types of the MiM capacitor, which share rules with the metals and are not drawn here
UNDRAWN = ("*mimcap", "mimcc/m6")

# GDS layers, with the text datatype that names a net
GDS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
       "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
       "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
       "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
TEXT = 25

# capacitance rules of Magic's extract section without the default prefix, which this file
# does not read, so that a kit that used them fails instead of losing a coupling
CAPACITANCE = ("areacap", "perimc", "sidewall", "overlap", "sideoverlap", "fringeshieldhalo")

SUBSTRATE = "substrate"
NUMBER = r"[+-]?[0-9]+(\.[0-9]*)?([eE][+-]?[0-9]+)?"


class CapacitanceError(Exception):
    pass


# ---------------------------------------------------------------- rules

class Rules:
    """The nominal capacitance rules, in aF and um, by this file's layer names."""

    def __init__(self, path):
        self.path = path
        self.areacap = {}
        self.perimeter = {}
        self.sidewall = {}
        self.overlap = {}
        self.sideoverlap = {}
        self.halo = None

    def need(self, table, key, what):
        if key not in table:
            raise CapacitanceError(f"{self.path}: no {what} rule for {' to '.join(key) if isinstance(key, tuple) else key}")
        return table[key]


def read_rules(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CapacitanceError(f"{path}: cannot read the extraction rules ({error.strerror})")
    rules = Rules(path)
    section = None
    nominal = False
    seen = False
    for number, text in enumerate(lines, 1):
        words = text.split("#")[0].split()
        if not words:
            continue
        where = f"{path}:{number}"
        if len(words) == 1 and not words[0].startswith("default") and words[0] not in ("variants",):
            section = words[0]
            continue
        if section != "extract":
            continue
        if words[0] == "variants":
            nominal = words[1:] == ["*"] or "()" in "".join(words[1:]).split(",")
            continue
        if words[0] == "sidehalo":
            rules.halo = value(words, 1, where, text)
            continue
        if words[0] == "units" and words[1:] != ["microns"]:
            raise CapacitanceError(f"{where}: units {' '.join(words[1:])}, expected microns")
        if not nominal:
            continue
        if words[0] in CAPACITANCE:
            raise CapacitanceError(f"{where}: {words[0]} is a capacitance rule this extractor does not read")
        if not words[0].startswith("default"):
            continue
        kind = words[0]
        if kind in ("defaultareacap", "defaultperimeter"):
            expect(words, 4, where, text)
            layer = layer_of(words[1], where)
            (rules.areacap if kind == "defaultareacap" else rules.perimeter)[layer] = value(words, 3, where, text)
        elif kind == "defaultsidewall":
            expect(words, 5, where, text)
            rules.sidewall[layer_of(words[1], where)] = (value(words, 3, where, text), value(words, 4, where, text))
        elif kind in ("defaultoverlap", "defaultsideoverlap"):
            expect(words, 6, where, text)
            pair = (layer_of(words[1], where), layer_of(words[3], where))
            (rules.overlap if kind == "defaultoverlap" else rules.sideoverlap)[pair] = value(words, 5, where, text)
        else:
            raise CapacitanceError(f"{where}: {kind} is not a rule this extractor reads")
        seen = True
    if not seen:
        raise CapacitanceError(f"{path}: no capacitance rules in the nominal variant of the extract section")
    if rules.halo is None:
        raise CapacitanceError(f"{path}: no sidehalo in the extract section")
    return rules


def expect(words, count, where, text):
    if len(words) != count:
        raise CapacitanceError(f"{where}: expected {count} fields, got '{text.strip()}'")


def value(words, index, where, text):
    if index >= len(words) or not re.fullmatch(NUMBER, words[index]):
        raise CapacitanceError(f"{where}: expected a number, got '{text.strip()}'")
    return float(words[index])


def layer_of(names, where):
    """The layer of a comma-separated list of Magic types."""
    layers = set()
    for name in names.split(","):
        if name in TYPES:
            layers.add(TYPES[name])
        elif name not in UNDRAWN:
            raise CapacitanceError(f"{where}: type {name} is not one this extractor reads")
    if len(layers) != 1:
        raise CapacitanceError(f"{where}: types {names} are not one layer")
    return layers.pop()


def check_rules(rules, drawn):
    """Every rule the drawn conductors need, so that a gap fails before any figure is made."""
    for a in drawn:
        if a not in WIRES:
            continue
        rules.need(rules.areacap, a, "area")
        rules.need(rules.perimeter, a, "perimeter")
        rules.need(rules.sidewall, a, "sidewall")
        for b in drawn:
            if b != a and PLANE[b] < PLANE[a] and (a, b) not in CHANNEL:
                rules.need(rules.overlap, (a, b), "overlap")
                rules.need(rules.sideoverlap, (a, b), "sideoverlap")
                if b in WIRES:
                    rules.need(rules.sideoverlap, (b, a), "sideoverlap")


# ---------------------------------------------------------------- nets

class Nets:
    """The nets of a cell and each net's conductors by layer, as merged regions in database units."""

    def __init__(self, layout, cell, path):
        self.layout = layout
        self.cell = cell
        self.path = path
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n
        self.drawn = {}

        def layer(name):
            spec = GDS[name]
            index = layout.find_layer(*spec)
            if index is None:
                return l2n.make_layer(name)
            return l2n.make_layer(index, name)

        def text(name):
            spec = (GDS[name][0], TEXT)
            index = layout.find_layer(*spec)
            return l2n.make_text_layer(index, f"{name}_text") if index is not None else None

        activ, poly, cont, psd, nwell, tgo = (layer(n) for n in ("Activ", "GatPoly", "Cont", "pSD", "NWell", "ThickGateOx"))
        metals = [layer(f"Metal{k}") for k in range(1, 6)]
        vias = [layer(f"Via{k}") for k in range(1, 5)]
        for name in ("TopMetal1", "TopMetal2"):
            index = layout.find_layer(*GDS[name])
            if index is not None and not layout.begin_shapes(cell, index).at_end():
                raise CapacitanceError(f"{path}: {name} is drawn, and this extractor reads no layer above Metal5")

        sd = activ - poly
        tap = (sd - psd) & nwell
        l2n.register(sd, "sd")
        l2n.register(tap, "tap")
        for item in (sd, poly, nwell) + tuple(metals):
            l2n.connect(item)
        l2n.connect(sd, cont)
        l2n.connect(poly, cont)
        l2n.connect(cont, metals[0])
        l2n.connect(tap, nwell)
        l2n.connect(tap, sd)
        for k, via in enumerate(vias):
            l2n.connect(metals[k], via)
            l2n.connect(via, metals[k + 1])
        for k, metal in enumerate(metals):
            label = text(f"Metal{k + 1}")
            if label is not None:
                l2n.connect(metal, label)
        l2n.extract_netlist()
        circuits = list(l2n.netlist().each_circuit_top_down())
        if not circuits:
            raise CapacitanceError(f"{path}: cell {cell.name} holds no conductor")
        self.circuit = circuits[0]

        self.trace = {"NWell": nwell, "GatPoly": poly, "Activ.lv": sd, "Activ.hv": sd}
        for k in range(5):
            self.trace[f"Metal{k + 1}"] = metals[k]
        # conductors as capacitance sees them: poly off the channel, diffusion split by oxide
        channel = activ & poly
        self.conductor = {"NWell": nwell, "GatPoly": poly - channel, "Activ.lv": sd - tgo,
                          "Activ.hv": sd & tgo}
        for k in range(5):
            self.conductor[f"Metal{k + 1}"] = metals[k]
        self.channel = channel

        # each net's merged shapes on each conductor layer
        self.shapes = {name: [] for name in STACK}
        self.names = {}
        for net in self.circuit.each_net():
            for name in STACK:
                region = (self.l2n.shapes_of_net(net, self.trace[name], True) & self.conductor[name]).merged()
                if not region.is_empty():
                    self.shapes[name].append((net.cluster_id, region))
            self.names[net.cluster_id] = net.name or ""
        # seen from above, gate poly keeps its channel part, as in the kit's rules
        self.lower = dict(self.shapes)
        self.lower["GatPoly"] = []
        for net in self.circuit.each_net():
            region = self.l2n.shapes_of_net(net, poly, True).merged()
            if not region.is_empty():
                self.lower["GatPoly"].append((net.cluster_id, region))
        self.all = {name: db.Region() for name in STACK}
        for name in STACK:
            for _, region in self.lower[name]:
                self.all[name] += region
            self.all[name].merge()
        self.drawn_layers = [name for name in STACK if not self.all[name].is_empty()]

    def probe(self, layer, x, y, where):
        if layer not in GDS or layer not in self.trace and layer != "Activ":
            raise CapacitanceError(f"{where}: {layer} is not a conductor layer")
        trace = self.trace["Activ.lv" if layer == "Activ" else layer]
        net = self.l2n.probe_net(trace, db.DPoint(x, y))
        if net is None:
            raise CapacitanceError(f"{where}: nothing on {layer} at {x:g}, {y:g} um in {self.cell.name}")
        return net.cluster_id

    def find(self, label, where):
        found = [net.cluster_id for net in self.circuit.each_net() if net.name == label]
        if not found:
            raise CapacitanceError(f"{where}: no net {label} in {self.cell.name} of {self.path}")
        if len(found) > 1:
            raise CapacitanceError(f"{where}: {len(found)} separate nets are labelled {label} in {self.cell.name} of {self.path}")
        return found[0]

    def describe(self, net):
        """A name for an unnamed net: a point at the lower left of its lowest conductor."""
        for name in STACK:
            for owner, region in self.shapes[name]:
                if owner == net:
                    box = region.bbox()
                    return f"net at {name} {box.left * self.dbu:.3f},{box.bottom * self.dbu:.3f}"
        return f"net {net}"


# ---------------------------------------------------------------- capacitance

def atan_share(reach, near, far):
    """Share of an edge's fringe field between distances near and far, in um."""
    return (2 / math.pi) * (math.atan(far / reach) - math.atan(near / reach))


class Frame:
    """Coordinates along an edge (t from 0 to its length) and out from it (d), in um."""

    def __init__(self, edge, outward, dbu):
        self.dbu = dbu
        self.p1, self.p2 = edge.p1, edge.p2
        self.horizontal = edge.dy() == 0
        if not self.horizontal and edge.dx() != 0:
            raise CapacitanceError(f"edge {edge} is not Manhattan; this extractor reads Manhattan layouts")
        self.outward = outward  # +1 or -1 along the normal axis
        if self.horizontal:
            self.lo, self.hi = sorted((edge.p1.x, edge.p2.x))
            self.base = edge.p1.y
        else:
            self.lo, self.hi = sorted((edge.p1.y, edge.p2.y))
            self.base = edge.p1.x
        self.length = (self.hi - self.lo) * dbu

    def box(self, t0, t1, d0, d1):
        """A box in database units from edge coordinates in um."""
        a = self.lo + round(t0 / self.dbu)
        b = self.lo + round(t1 / self.dbu)
        n0 = self.base + self.outward * round(d0 / self.dbu)
        n1 = self.base + self.outward * round(d1 / self.dbu)
        if self.horizontal:
            return db.Box(a, min(n0, n1), b, max(n0, n1))
        return db.Box(min(n0, n1), a, max(n0, n1), b)

    def pieces(self, region):
        """(t0, t1, dnear, dfar) in um of the boxes that make up a Manhattan region."""
        out = []
        for polygon in region.each():
            for part in polygon.decompose_trapezoids():
                box = part.bbox()
                if self.horizontal:
                    a, b, n0, n1 = box.left, box.right, box.bottom, box.top
                else:
                    a, b, n0, n1 = box.bottom, box.top, box.left, box.right
                d0 = (n0 - self.base) * self.outward
                d1 = (n1 - self.base) * self.outward
                near, far = sorted((d0, d1))
                a, b = max(a, self.lo), min(b, self.hi)
                if b > a and far > 0:
                    out.append(((a - self.lo) * self.dbu, (b - self.lo) * self.dbu,
                                max(near, 0) * self.dbu, far * self.dbu))
        return out


def outward_sign(edge, region):
    """+1 when the outside of the edge is towards larger coordinates of its normal axis."""
    mid = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    probe = db.Box(mid.x, mid.y, mid.x + 1, mid.y + 1) if edge.dy() == 0 else db.Box(mid.x, mid.y, mid.x + 1, mid.y + 1)
    if edge.dy() == 0:
        above = db.Region(db.Box(mid.x - 1, mid.y, mid.x + 1, mid.y + 1))
        return -1 if not (above & region).is_empty() else 1
    right = db.Region(db.Box(mid.x, mid.y - 1, mid.x + 1, mid.y + 1))
    del probe
    return -1 if not (right & region).is_empty() else 1


class Extractor:
    def __init__(self, nets, rules):
        self.nets = nets
        self.rules = rules
        check_rules(rules, nets.drawn_layers)
        self.pairs = {}

    def add(self, a, b, farads_af, targets):
        if a == b or (a not in targets and b not in targets):
            return
        key = (a, b) if str(a) <= str(b) else (b, a)
        self.pairs[key] = self.pairs.get(key, 0.0) + farads_af

    def run(self, targets):
        nets, rules = self.nets, self.rules
        dbu = nets.dbu
        layers = nets.drawn_layers
        target_shapes = db.Region()
        for name in layers:
            for owner, region in nets.shapes[name]:
                if owner in targets:
                    target_shapes += region

        for a in layers:
            if a not in WIRES:
                continue
            below = sorted((b for b in layers if PLANE[b] < PLANE[a] and (a, b) not in CHANNEL),
                           key=lambda b: -PLANE[b])
            above = sorted((b for b in layers if PLANE[b] > PLANE[a]), key=lambda b: PLANE[b])
            for owner, region in nets.shapes[a]:
                if owner not in targets and not region.sized(round(rules.halo / dbu)).interacting(target_shapes).count():
                    continue

                # area, to the nearest conductor below
                left = region.dup()
                for plane in sorted({PLANE[b] for b in below}, reverse=True):
                    for b in (b for b in below if PLANE[b] == plane):
                        for other, shape in nets.lower[b]:
                            part = left & shape
                            if not part.is_empty():
                                self.add(owner, other, rules.overlap[(a, b)] * part.area() * dbu * dbu, targets)
                    for b in (b for b in below if PLANE[b] == plane):
                        left -= nets.all[b]
                if not left.is_empty():
                    self.add(owner, SUBSTRATE, rules.areacap[a] * left.area() * dbu * dbu, targets)

                # edges
                edges = region.edges()
                if a == "GatPoly":
                    edges = edges - nets.channel.edges()
                for edge in edges.each():
                    self.edge(a, owner, region, edge, below, above, targets)
        return self.pairs

    def edge(self, a, owner, region, edge, below, above, targets):
        nets, rules = self.nets, self.rules
        frame = Frame(edge, outward_sign(edge, region), nets.dbu)
        length = frame.length
        if length <= 0:
            return
        halo = rules.halo
        zone = db.Region(frame.box(0, length, 0, halo))

        # lateral: the nearest shape in front of each part of the edge
        blockers = []
        for other, shape in nets.shapes[a]:
            part = shape & zone
            if not part.is_empty():
                for piece in frame.pieces(part):
                    blockers.append((piece[2], piece[0], piece[1], other))
        blockers.sort()
        open_parts = [(0.0, length)]
        reach = []  # (t0, t1, depth): how far out the edge sees
        cap, offset = rules.sidewall[a]
        for near, t0, t1, other in blockers:
            kept = []
            for u0, u1 in open_parts:
                c0, c1 = max(u0, t0), min(u1, t1)
                if c1 > c0:
                    if near > 0:
                        reach.append((c0, c1, near))
                        if other != owner:
                            self.add(owner, other, 0.5 * cap * (c1 - c0) / (near + offset), targets)
                    if u0 < c0:
                        kept.append((u0, c0))
                    if c1 < u1:
                        kept.append((c1, u1))
                else:
                    kept.append((u0, u1))
            open_parts = kept
        reach += [(u0, u1, halo) for u0, u1 in open_parts]

        seen = db.Region()
        for t0, t1, depth in reach:
            seen.insert(frame.box(t0, t1, 0, depth))
        seen.merge()

        # fringe downward, nearest plane first; what the planes below leave goes to the substrate
        perimeter = rules.perimeter[a]
        substrate_reach = REACH / rules.areacap[a]
        taken = 0.0
        for t0, t1, depth in reach:
            if depth < halo:
                taken += (t1 - t0) * (1 - atan_share(substrate_reach, 0, depth))
        covered = db.Region()
        for plane in sorted({PLANE[b] for b in below}, reverse=True):
            for b in (b for b in below if PLANE[b] == plane):
                pair_reach = REACH / rules.overlap[(a, b)]
                for other, shape in nets.lower[b]:
                    part = (seen & shape) - covered
                    if part.is_empty():
                        continue
                    share = sum((t1 - t0) * atan_share(pair_reach, near, far)
                                for t0, t1, near, far in frame.pieces(part))
                    if other != owner:
                        self.add(owner, other, rules.sideoverlap[(a, b)] * share, targets)
            for b in (b for b in below if PLANE[b] == plane):
                covered += nets.all[b] & seen
            covered.merge()
        taken += sum((t1 - t0) * atan_share(substrate_reach, near, far)
                     for t0, t1, near, far in frame.pieces(covered))
        self.add(owner, SUBSTRATE, perimeter * (length - taken), targets)

        # fringe upward onto the conductors above the space beside the edge
        covered = db.Region()
        for b in above:
            if b not in WIRES:
                continue
            pair_reach = REACH / rules.overlap[(b, a)]
            for other, shape in nets.shapes[b]:
                part = (seen & shape) - covered
                if part.is_empty() or other == owner:
                    continue
                share = sum((t1 - t0) * atan_share(pair_reach, near, far)
                            for t0, t1, near, far in frame.pieces(part))
                self.add(owner, other, rules.sideoverlap[(a, b)] * share, targets)
            covered += nets.all[b] & seen
            covered.merge()


# ---------------------------------------------------------------- command

def load(gds, cell_name):
    if not os.path.isfile(gds):
        raise CapacitanceError(f"{gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise CapacitanceError(f"{gds}: cannot read GDS ({str(error).splitlines()[0]})")
    cell = layout.cell(cell_name)
    if cell is None:
        raise CapacitanceError(f"{gds}: no cell {cell_name}")
    # flat, so that a net inside a placed cell is a net of the cell read
    cell.flatten(-1, True)
    return layout, cell


POINT = re.compile(r"^([A-Za-z_][A-Za-z0-9_.]*)=([A-Za-z0-9]+):(" + NUMBER + r"),(" + NUMBER + r")$")


def resolve(nets, spec, where):
    """(name, net) of a target: a label, or NAME=LAYER:X,Y."""
    match = POINT.match(spec)
    if match:
        name, layer = match.group(1), match.group(2)
        x, y = float(match.group(3)), float(match.group(6))
        return name, nets.probe(layer, x, y, where)
    if "=" in spec or ":" in spec:
        raise CapacitanceError(f"{where}: expected a label or NAME=LAYER:X,Y, got '{spec}'")
    return spec, nets.find(spec, where)


def couplings(gds, cell_name, targets, names=(), rules_path=None):
    """{target name: {other name: fF}} for the targets of a cell."""
    if rules_path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise CapacitanceError("PDK_ROOT is not set, and no rules file was given")
        rules_path = os.path.join(root, RULES)
    rules = read_rules(rules_path)
    layout, cell = load(gds, cell_name)
    nets = Nets(layout, cell, gds)
    named = {}
    wanted = []
    for spec in targets:
        name, net = resolve(nets, spec, f"{gds} {cell_name}")
        if net in named:
            raise CapacitanceError(f"{gds} {cell_name}: targets {named[net]} and {name} are one net")
        named[net] = name
        wanted.append((name, net))
    for spec in names:
        name, net = resolve(nets, spec, f"{gds} {cell_name}")
        named.setdefault(net, name)
    pairs = Extractor(nets, rules).run({net for _, net in wanted})

    def call(net):
        if net == SUBSTRATE:
            return SUBSTRATE
        return named.get(net) or nets.names.get(net) or nets.describe(net)

    tables = {}
    for name, net in wanted:
        table = {}
        for (a, b), value_af in pairs.items():
            if net in (a, b):
                other = b if a == net else a
                table[call(other)] = table.get(call(other), 0.0) + value_af / 1000
        tables[name] = table
    return tables


def main(argv):
    parser = argparse.ArgumentParser(prog="capacitance.py", add_help=True)
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("targets", nargs="+")
    parser.add_argument("--name", action="append", default=[])
    parser.add_argument("--rules")
    options = parser.parse_intermixed_args(argv[1:])
    tables = couplings(options.gds, options.cell, options.targets, options.name, options.rules)
    for name, _ in ((spec, None) for spec in options.targets):
        key = POINT.match(name).group(1) if POINT.match(name) else name
        print(format_table(key, tables[key]))
        print()


if __name__ == "__main__":
    try:
        main(sys.argv)
    except CapacitanceError as error:
        print(f"capacitance.py: {error}", file=sys.stderr)
        sys.exit(1)
