"""Drain spacing of the sensitive node pairs of a storage cell, from its GDS."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from . import gds as gds_file
from .gds import region
from .storage import storage
from .template import layer

METALS = ("Metal1", "Metal2")
CONDUCTORS = ("diffusion", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
CUTS = {"Cont": ("diffusion", "GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2")}
DEVICES = {"sg13_lv_nmos": "NMOS", "sg13_lv_pmos": "PMOS"}
KINDS = ("NMOS", "PMOS")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class PairError(Exception):
    pass


@dataclass
class Drain:
    node: str
    kind: str
    polygon: kdb.Polygon
    width: int          # nm of gate edge beside it
    wells: frozenset


@dataclass
class Pair:
    first: str
    second: str
    spacing: dict       # kind: least distance in um, None where a node has no drain of that kind
    shared_well: bool
    rings: tuple = ((), ())   # guard rings of each node's NMOS drains, None for a drain in no ring

    @property
    def shared_ring(self):
        ours, theirs = self.rings
        return None in ours or None in theirs or bool(set(ours) & set(theirs))


@dataclass
class Result:
    cell: str
    pairs: list
    mixed: list = None     # (NMOS node, PMOS node, least distance in um)
    wells: list = None     # storage nodes whose PMOS drains lie in each NWell region that holds any

    @property
    def mixed_spacing(self):
        values = [value for _, _, value in self.mixed or [] if value is not None]
        return min(values) if values else None

    @property
    def min_spacing(self):
        return min(value for pair in self.pairs for value in pair.spacing.values() if value is not None)

    @property
    def pmos_pairs_sharing_well(self):
        return sum(pair.shared_well for pair in self.pairs)

    @property
    def nmos_pairs_sharing_ring(self):
        return sum(pair.shared_ring for pair in self.pairs)


# layout
def read_cell(gds, name):
    return gds_file.read_cell(gds, name, PairError)


def labels(layout, cell, metal):
    index = layout.find_layer(*layer(metal + ".text"))
    if index is None:
        return []
    return [(text.string, kdb.Point(text.x, text.y)) for text in kdb.Texts(cell.begin_shapes_rec(index)).each()]


class Nets:
    """Conductor polygons, joined into nets where a cut overlaps them."""

    def __init__(self, shapes):
        self.polygons = {name: list(shapes[name].each()) for name in CONDUCTORS}
        self.boxes = {name: [polygon.bbox() for polygon in self.polygons[name]] for name in CONDUCTORS}
        self.parent = {}
        for cut, joined in CUTS.items():
            for index, polygon in enumerate(self.polygons[cut]):
                for name in joined:
                    for other in self.overlapping(polygon, name):
                        self.join((cut, index), (name, other))

    def find(self, item):
        root = item
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while item != root:
            self.parent[item], item = root, self.parent[item]
        return root

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[first] = second

    def overlapping(self, polygon, name):
        box = polygon.bbox()
        shape = kdb.Region(polygon)
        return [index for index, other in enumerate(self.polygons[name])
                if box.overlaps(self.boxes[name][index]) and not (shape & kdb.Region(other)).is_empty()]

    def net(self, name, index):
        return self.find((name, index))

    def at(self, name, point):
        for index, polygon in enumerate(self.polygons[name]):
            if self.boxes[name][index].contains(point) and polygon.inside(point):
                return self.net(name, index)
        return None


# schematic
def logical_lines(text):
    """(line number, text) with continuation lines joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise PairError(f"line {number}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
            continue
        lines.append((number, line))
    return lines


def length(value, where):
    """A SPICE length such as 0.74u or 7.4e-7, in whole nanometres."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?m?", value.lower())
    if not match:
        raise PairError(f"{where}: cannot read {value!r} as a length")
    number = float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)
    if not math.isfinite(number) or number <= 0:
        raise PairError(f"{where}: {value!r} is no width")
    return round(number * 1e9)


def multiplier(value, where):
    try:
        number = float(value)
    except ValueError:
        raise PairError(f"{where}: cannot read {value!r} as a count") from None
    if number < 1 or number != int(number):
        raise PairError(f"{where}: {value!r} is not a whole count")
    return int(number)


def definitions(path, parents=()):
    """{subcircuit: (ports, [(where, words)])} of a SPICE file and the files that it includes."""
    path = Path(path)
    if not path.is_file():
        raise PairError(f"{path}: no such schematic")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise PairError(f"{path}: cannot read ({problem})") from None

    found, inside = {}, None
    for number, line in logical_lines(text):
        where = f"{path}, line {number}"
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            if inside or len(words) < 2:
                raise PairError(f"{where}: cannot read {line.strip()!r}")
            name = words[1].strip("'\"")
            other = path.parent / name if (path.parent / name).exists() else Path(name)
            if other.resolve() in parents:
                raise PairError(f"{where}: {name} includes itself")
            for subcircuit, definition in definitions(other, (*parents, path.resolve())).items():
                merge(found, subcircuit, definition, where)
            continue
        if keyword == ".subckt":
            if inside:
                raise PairError(f"{where}: .subckt inside .subckt {inside[0]}")
            if len(words) < 2:
                raise PairError(f"{where}: .subckt without a name")
            inside = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
            continue
        if keyword == ".ends":
            if inside:
                merge(found, inside[0], inside[1:], where)
            inside = None
            continue
        if inside:
            inside[2].append((where, words))
    if inside:
        raise PairError(f"{path}: subcircuit {inside[0]} has no .ends")
    return found


def merge(found, name, definition, where):
    ports, elements = definition
    if name in found and [words for _, words in found[name][1]] != [words for _, words in elements]:
        raise PairError(f"{where}: subcircuit {name} is defined twice, in different ways")
    found.setdefault(name, (ports, elements))


def terminals(schematic, cell):
    """{net: {kind: width}} of the cell's lv MOS devices, through its subcircuits: the gate width in nm beside
    each net's sources and drains, so that a device folded into parallel fingers adds up to its schematic width.

    A net inside an instance is named as signoff extract flattens it: x1 of instance xb0 becomes xb0_x1.
    """
    known = definitions(schematic)
    if cell.lower() not in known:
        raise PairError(f"{schematic}: no subcircuit {cell}")
    counts = {}
    expand(known, cell.lower(), {}, "", 1, counts, ())
    return counts


def expand(known, cell, outside, prefix, times, counts, parents):
    """Adds the terminals of one subcircuit, its ports joined to the nets outside and its own nets prefixed."""
    def net(name):
        return outside.get(name.lower(), prefix + name.lower())

    for where, words in known[cell][1]:
        keyword = words[0].lower()
        if keyword[0] in "cr":
            continue
        if not keyword.startswith("x"):
            raise PairError(f"{where}: cannot read {words[0]} in subcircuit {cell}")

        nodes = [word for word in words[1:] if "=" not in word]
        settings = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        if not nodes:
            raise PairError(f"{where}: {words[0]} has no model")
        model = nodes.pop().lower()
        if model in known:
            ports = known[model][0]
            if model in (*parents, cell):
                raise PairError(f"{where}: {words[0]} instantiates {model} inside itself")
            if len(nodes) != len(ports):
                raise PairError(f"{where}: {words[0]} has {len(nodes)} nodes, and {model} has {len(ports)} ports")
            copies = times * multiplier(settings.get("m", "1"), where)
            expand(known, model, dict(zip(ports, map(net, nodes))), f"{prefix}{keyword}_", copies, counts,
                   (*parents, cell))
            continue
        kind = DEVICES.get(model)
        if kind is None:
            continue
        if len(nodes) != 4:
            raise PairError(f"{where}: {words[0]} has {len(nodes)} terminals, not d g s b")
        if "w" not in settings:
            raise PairError(f"{where}: {words[0]} has no width")
        # w is the device's whole width, however many fingers (ng) it is drawn in
        multiplier(settings.get("ng", "1"), where)
        width = times * multiplier(settings.get("m", "1"), where) * length(settings["w"], where)
        drain, _, source, _ = nodes
        for name in (drain, source):
            per_kind = counts.setdefault(net(name), dict.fromkeys(KINDS, 0))
            per_kind[kind] += width


# geometry
def point_distance(point, start, end):
    dx, dy = end[0] - start[0], end[1] - start[1]
    length = dx * dx + dy * dy
    along = 0.0 if length == 0 else ((point[0] - start[0]) * dx + (point[1] - start[1]) * dy) / length
    along = min(1.0, max(0.0, along))
    return math.hypot(point[0] - start[0] - along * dx, point[1] - start[1] - along * dy)


def edge_distance(first, second):
    if first.intersects(second):
        return 0.0
    a = ((first.p1.x, first.p1.y), (first.p2.x, first.p2.y))
    b = ((second.p1.x, second.p1.y), (second.p2.x, second.p2.y))
    return min(point_distance(a[0], *b), point_distance(a[1], *b), point_distance(b[0], *a), point_distance(b[1], *a))


def distance(first, second):
    """Least Euclidean distance between two polygons, edge to edge, in database units."""
    if not (kdb.Region(first) & kdb.Region(second)).is_empty():
        return 0.0
    return min(edge_distance(a, b) for a in first.each_edge() for b in second.each_edge())


def gate_edge(polygon, gates):
    """Length of the polygon's edges that it shares with gates, in database units; a corner alone adds nothing."""
    box = polygon.bbox()
    edges = kdb.Region(polygon).edges()
    return sum((edges & kdb.Region(gate).edges()).length() for gate, gate_box in gates if box.touches(gate_box))


def guard_rings(shapes):
    """Inside of each contacted guard ring: a hole in the substrate tie Activ, which the VSS tie stripe closes
    below. A tie that holds no contact makes no ring."""
    ties = ((shapes["Activ"] & shapes["pSD"]) - shapes["NWell"]).merged()
    rings = []
    for polygon in ties.each():
        if (shapes["Cont"] & kdb.Region(polygon)).is_empty():
            continue
        for hole in range(polygon.holes()):
            rings.append(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole)))))
    return rings


def ring_of(polygon, rings):
    """Index of the ring whose inside holds the whole polygon, or None."""
    piece = kdb.Region(polygon)
    for index, ring in enumerate(rings):
        if (piece - ring).is_empty():
            return index
    return None


def place(polygon, dbu):
    box = polygon.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"


# check
def storage_nets(nets, layout, cell, nodes):
    """{node: net} of the storage labels, and the problems that leave a node without one."""
    named = {}
    for metal in METALS:
        for text, point in labels(layout, cell, metal):
            named.setdefault(text, []).append((metal, point, nets.at(metal, point)))

    found, problems = {}, []
    for node in nodes:
        places = named.get(node, [])
        if not places:
            problems.append(f"{node}: no label on Metal1 or Metal2")
            continue
        stray = [(metal, point) for metal, point, net in places if net is None]
        for metal, point in stray:
            problems.append(f"{node}: label at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) "
                            f"lies on no {metal}")
        carried = {net for _, _, net in places if net is not None}
        if len(carried) > 1:
            problems.append(f"{node}: {len(carried)} separate nets carry the label")
        if stray or len(carried) != 1:
            continue
        net = carried.pop()
        others = sorted(text for text, spots in named.items()
                        if text != node and any(other == net for _, _, other in spots))
        if others:
            problems.append(f"{node}: its net also carries {', '.join(others)}")
            continue
        found[node] = net
    return found, problems


def drains(nets, shapes, owner, dbu):
    """Diffusions of the storage nets, split into N+ and P+, with the gate width beside each one.

    A piece that touches no gate is kept: a junction on a storage net collects charge like a drain.
    """
    gates = [(gate, gate.bbox()) for gate in (shapes["Activ"] & shapes["GatPoly"]).merged().each()]
    wells = list(shapes["NWell"].each())
    found, problems = [], []
    for index, piece in enumerate(nets.polygons["diffusion"]):
        node = owner.get(nets.net("diffusion", index))
        if node is None:
            continue
        whole = kdb.Region(piece)
        for kind, parts in (("PMOS", whole & shapes["pSD"]), ("NMOS", whole - shapes["pSD"])):
            for part in parts.each():
                width = round(gate_edge(part, gates) * dbu * 1000)
                inside = frozenset(number for number, well in enumerate(wells)
                                   if not (kdb.Region(part) & kdb.Region(well)).is_empty())
                if kind == "PMOS" and not inside:
                    problems.append(f"{node}: P+ drain at {place(part, dbu)} lies outside NWell")
                elif kind == "NMOS" and inside:
                    problems.append(f"{node}: N+ drain at {place(part, dbu)} lies inside NWell")
                else:
                    found.append(Drain(node, kind, part, width, inside))
    return found, problems


def check(cell, gds, schematic, netlist=None):
    """Result of the pair check; PairError when the cell fails it or cannot be judged."""
    try:
        described = storage(cell)
    except KeyError:
        raise PairError(f"{cell} has no storage description in skordel.storage") from None
    if not described.pairs:
        raise PairError(f"{cell} has no sensitive pairs in its storage description")
    layout, top = read_cell(gds, cell)
    expected = {"schematic": terminals(schematic, cell)}
    if netlist is not None:
        expected["extracted netlist"] = terminals(netlist, cell)
    dbu = layout.dbu

    # conductors
    shapes = {name: region(layout, top, name)
              for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell")}
    shapes["diffusion"] = (shapes["Activ"] - shapes["GatPoly"]).merged()
    nets = Nets(shapes)

    # storage nodes and their drains
    found, problems = storage_nets(nets, layout, top, described.nodes)
    owner = {net: node for node, net in found.items()}
    drawn, drain_problems = drains(nets, shapes, owner, dbu)
    problems += drain_problems

    # gate width beside each node's diffusion
    for node in described.nodes:
        if node not in found:
            continue
        for kind in KINDS:
            width = sum(drain.width for drain in drawn if drain.node == node and drain.kind == kind)
            for source, widths in expected.items():
                wanted = widths.get(node.lower(), {}).get(kind, 0)
                if width != wanted:
                    problems.append(f"{node}: {width / 1000:g} um of {kind} gate beside its sources and drains "
                                    f"in the layout, {wanted / 1000:g} um in the {source}")

    # pair spacing, and the guard rings that hold the NMOS drains
    rings = guard_rings(shapes)
    pairs = []
    for first, second in described.pairs:
        if first not in found or second not in found:
            continue
        held = tuple(tuple(sorted({ring_of(drain.polygon, rings) for drain in drawn
                                   if drain.node == node and drain.kind == "NMOS"}, key=str))
                     for node in (first, second))
        spacing, shared = {}, False
        for kind in KINDS:
            ours = [drain for drain in drawn if drain.node == first and drain.kind == kind]
            theirs = [drain for drain in drawn if drain.node == second and drain.kind == kind]
            least = min((distance(a.polygon, b.polygon) for a in ours for b in theirs), default=None)
            spacing[kind] = None if least is None else round(least * dbu, 3)
            if kind == "PMOS":
                shared = any(a.wells & b.wells for a in ours for b in theirs)
        if all(value is None for value in spacing.values()):
            problems.append(f"{first} and {second}: no drains of one kind on both nodes to measure")
        pairs.append(Pair(first, second, spacing, shared, held))

    # an NMOS drain at 1 beside the PMOS drain of the node at 0 that it flips with
    mixed = []
    for nmos_node, pmos_node in described.mixed:
        if nmos_node not in found or pmos_node not in found:
            continue
        ours = [drain for drain in drawn if drain.node == nmos_node and drain.kind == "NMOS"]
        theirs = [drain for drain in drawn if drain.node == pmos_node and drain.kind == "PMOS"]
        least = min((distance(a.polygon, b.polygon) for a in ours for b in theirs), default=None)
        if least is None:
            problems.append(f"{nmos_node} NMOS and {pmos_node} PMOS: no drains to measure")
        mixed.append((nmos_node, pmos_node, None if least is None else round(least * dbu, 3)))

    # NWell regions of the storage PMOS
    wells = {}
    for drain in drawn:
        for well in drain.wells:
            wells.setdefault(well, set()).add(drain.node)
    wells = sorted(tuple(sorted(nodes)) for nodes in wells.values())

    if problems:
        raise PairError("\n".join(problems))
    return Result(cell, pairs, mixed, wells)


def report(result):
    lines = []
    for pair in result.pairs:
        spacing = ", ".join(f"{kind} {'none' if value is None else f'{value:.3f} um'}"
                            for kind, value in pair.spacing.items())
        well = ", PMOS drains in one NWell" if pair.shared_well else ""
        ring = ", NMOS drains not in separate guard rings" if pair.shared_ring else ""
        held = "; ".join(f"{node} in {' '.join('none' if ring is None else f'ring {ring}' for ring in found)}"
                         for node, found in zip((pair.first, pair.second), pair.rings))
        lines.append(f"# {pair.first} {pair.second}: {spacing}{well}{ring} ({held})")
    for nmos_node, pmos_node, value in result.mixed or []:
        lines.append(f"# {nmos_node} NMOS {pmos_node} PMOS: {value:.3f} um")
    for nodes in result.wells or []:
        lines.append(f"# one NWell holds the PMOS drains of {' '.join(nodes)}")
    lines.append(f"min_spacing_um = {result.min_spacing:.3f}")
    lines.append(f"pmos_pairs_sharing_well = {result.pmos_pairs_sharing_well}")
    lines.append(f"nmos_pairs_sharing_ring = {result.nmos_pairs_sharing_ring}")
    if result.mixed:
        lines.append(f"mixed_spacing_um = {result.mixed_spacing:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drain spacing of the sensitive node pairs of a storage cell.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--gds")
    parser.add_argument("--schematic")
    parser.add_argument("--netlist", help="extracted netlist, as sign-off hands it to a bench in $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    gds = args.gds or f"build/gds/{args.cell}.gds"
    schematic = args.schematic or f"cells/{args.cell}/{args.cell}.spice"

    try:
        result = check(args.cell, gds, schematic, args.netlist)
    except PairError as problem:
        for line in str(problem).splitlines():
            print(f"pairs: {args.cell}: {line}", file=sys.stderr)
        return 1
    print(report(result), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
