import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS
# GDS numbers from the kit's sg13g2.lyp and its LVS deck
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
RES = (24, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
MIM = (36, 0)
POLYRES = (128, 0)
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
VIAS = [19, 29, 49, 66, 125, 133]
FILL, SLIT, TEXT, RESISTOR = 22, 24, 25, 29

# RULE
# Longest stretch of a ring without a contact, in um. ptap1 and ntap1 set their contacts 0.18 um apart
# and the corners of the rings drawn so far stay within 0.32 um, so 1 um passes them with margin, while
# three contact rows missing across the ring fail.
CONTACT_GAP = 1.0
# Closings tried in turn, in um, to find where an open ring opens
CLOSINGS = (0.25, 0.5, 1, 2, 4, 8, 16)

KINDS = {
    "nmos": {"tap": "p+", "supply": "VSS", "taps": "p+ substrate taps (Activ with pSD outside NWell)"},
    "pmos": {"tap": "n+", "supply": "VDD", "taps": "n+ well taps (Activ in NWell without pSD)"},
}


class RuleError(Exception):
    pass


@dataclass
class Device:
    kind: str
    gates: db.Region
    where: str


# READING
def read(path):
    """The flattened layout of the GDS's one top cell and the top cell's instances as (cell name, box, origin)."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells; expected one")
    top = tops[0]
    instances = []
    for instance in top.each_inst():
        for trans in instance.cell_inst.each_cplx_trans():
            instances.append((instance.cell.name, instance.cell.bbox().transformed(trans), trans.disp))
    top.flatten(-1, True)
    return layout, top, instances


class Cell:
    def __init__(self, path):
        self.layout, self.top, self.instances = read(path)
        self.name = self.top.name
        self.dbu = self.layout.dbu
        activ, poly = self.region(ACTIV), self.region(GATPOLY)
        nwell, psd = self.region(NWELL), self.region(PSD)
        gates = (poly & activ) - (self.region(POLYRES) + self.region(RES))
        self.activ = activ
        self.nwell = nwell
        self.gates = {"nmos": gates - nwell, "pmos": gates & nwell}
        self.taps = {"nmos": ((activ & psd) - nwell - poly).merged(),
                     "pmos": ((activ & nwell) - psd - self.region(NSD_BLOCK) - poly).merged()}
        self.contacts = self.region(CONT)
        self.metal1 = self.metal(8)
        self.wiring = None

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def metal(self, number):
        drawn = self.region((number, 0)) + self.region((number, FILL))
        metal = drawn - self.region((number, SLIT)) - self.region((number, RESISTOR))
        return metal - self.region(INDUCTOR) if number in (126, 134) else metal

    def um(self, value):
        return f"{round(value * self.dbu, 3):g}"

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)}) um"

    def box(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)})-({self.um(box.right)}, {self.um(box.top)}) um"

    def devices(self, kind):
        """Each Activ region that carries gates of this kind, with where it sits."""
        found = []
        gates = self.gates[kind]
        carriers = self.activ.interacting(gates).each()
        for activ in sorted(carriers, key=lambda activ: (activ.bbox().bottom, activ.bbox().left)):
            fingers = gates.interacting(db.Region(activ))
            box = fingers.bbox()
            where = f"{kind} at {self.point(box.center())} ({fingers.count()} gates"
            holders = [instance for instance in self.instances if instance[1].contains(box.center())]
            if holders:
                name, _, origin = min(holders, key=lambda holder: holder[1].area())
                where += f", instance {name} at {self.point(origin)}"
            found.append(Device(kind, fingers, where + ")"))
        return found

    def labels(self, polygon):
        """Text labels of the net that holds a Metal1 polygon."""
        if self.wiring is None:
            self.wiring = Wiring(self)
        return self.wiring.labels(polygon)


# CONNECTIVITY
class Wiring:
    """Nets of the metal stack with their labels, as the kit's LVS deck connects them from Metal1 up.

    The contacts, taps and wells are left out: the substrate joins every p+ tap and a well every n+ tap
    in it, so a ring without a wire of its own would take its supply from another tap.
    """

    def __init__(self, cell):
        layout, top = cell.layout, cell.top
        self.cell = cell
        self.network = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def layer(region, name):
            index = layout.insert_layer(db.LayerInfo(f"guard_ring_{name}"))
            top.shapes(index).insert(region)
            return self.network.make_layer(index, name)

        mim = cell.region(MIM)
        metals, texts = [], []
        for name, number in METALS:
            metals.append(layer(cell.metal(number), name))
            index = layout.find_layer(number, TEXT)
            if index is not None:
                texts.append((len(metals) - 1, self.network.make_text_layer(index, f"{name}_text"),
                              db.Texts(top.begin_shapes_rec(index))))
        # TopVia1 over a MIM lands on the capacitor's top plate, not on Metal5
        vias = [layer(cell.region((number, 0)) - (mim if number == 125 else db.Region()), f"via{number}")
                for number in VIAS]
        for below, via, above in zip(metals, vias, metals[1:]):
            self.network.connect(below)
            self.network.connect(below, via)
            self.network.connect(via, above)
        self.network.connect(metals[-1])
        for level, text_layer, _ in texts:
            self.network.connect(metals[level], text_layer)
        self.network.extract_netlist()
        self.metal1 = metals[0]
        self.named = {}
        for level, _, shapes in texts:
            for text in shapes.each():
                net = self.network.probe_net(metals[level], db.Point(text.x, text.y))
                if net is not None:
                    self.named.setdefault(net.cluster_id, set()).add(text.string)

    def labels(self, polygon):
        piece = polygon.decompose_trapezoids()[0]
        points = list(piece.each_point())
        inside = db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
        net = self.network.probe_net(self.metal1, inside)
        if net is None:
            raise RuleError(f"{self.cell.name}: no net found under the Metal1 of a ring at {self.cell.point(inside)}")
        return self.named.get(net.cluster_id, set())


# GEOMETRY
def enclosures(region, gates):
    """Every polygon of the region with a hole that holds the gates, innermost first."""
    found = []
    for polygon in region.merged().each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (gates - db.Region(hole)).is_empty():
                found.append((hole.area(), polygon))
    return [polygon for _, polygon in sorted(found, key=lambda pair: pair[0])]


def enclosing(region, gates):
    return next(iter(enclosures(region, gates)), None)


def opening(cell, region, gates, within=None):
    """Centre of the largest piece that a closing adds to make the region hold the gates, or None."""
    for size in CLOSINGS:
        step = int(round(size / cell.dbu))
        closed = region.sized(step).sized(-step)
        if within is not None:
            closed &= within
        polygon = enclosing(closed, gates)
        if polygon is not None:
            fill = (closed & db.Region(polygon)) - region
            if fill.is_empty():
                return None
            return max(fill.each(), key=lambda piece: piece.area()).bbox().center()
    return None


def at(cell, point):
    return f" at {cell.point(point)}" if point is not None else ""


# CHECKS
def ring_name(cell, kind, loop):
    return f"the {kind['tap']} ring {cell.box(loop.bbox())}"


def ring_problem(cell, device, loop):
    """What keeps one closed ring of tap diffusion from working for the device, or None."""
    kind = KINDS[device.kind]
    ring = db.Region(loop)
    name = ring_name(cell, kind, loop)
    if device.kind == "pmos":
        well = cell.nwell.interacting(device.gates)
        if not (ring - well).is_empty():
            return f"{name} lies outside the device's n-well"
    contacts = cell.contacts & ring
    if contacts.is_empty():
        return f"{name} has no contacts"
    # Sizing without corner fill joins two contacts when their x and y gaps add up to CONTACT_GAP at most,
    # so a gap around a ring corner counts along both legs
    half = int(round(CONTACT_GAP / 2 / cell.dbu))
    covered = contacts.sized(half, 0) & ring
    if enclosing(covered, device.gates) is None:
        gap = opening(cell, covered, device.gates, ring)
        return f"{name} has no contact for more than {CONTACT_GAP:g} um{at(cell, gap)}"
    metal = cell.metal1 & ring
    if metal.is_empty():
        return f"{name} has no Metal1 over it"
    covering = enclosing(metal, device.gates)
    if covering is None:
        return f"Metal1 over {name} is not continuous, it breaks{at(cell, opening(cell, metal, device.gates, ring))}"
    labels = cell.labels(covering)
    names = {label.upper() for label in labels}
    if not names:
        return f"Metal1 of {name} is on no labelled net, not on {kind['supply']}"
    if kind["supply"] not in names:
        return f"Metal1 of {name} is on {' '.join(sorted(labels))}, not on {kind['supply']}"
    if len(names) > 1:
        return f"Metal1 of {name} joins {kind['supply']} with {' '.join(sorted(names - {kind['supply']}))}"
    return None


def device_problem(cell, device):
    """Why the device lies in no working ring, or None."""
    kind = KINDS[device.kind]
    taps = cell.taps[device.kind]
    loops = enclosures(taps, device.gates)
    if not loops:
        gap = opening(cell, taps, device.gates)
        if gap is not None:
            return f"no closed {kind['tap']} ring holds it, the {kind['tap']} diffusion around it opens{at(cell, gap)}"
        rings = [polygon for polygon in taps.each() if polygon.holes()]
        if rings:
            center = device.gates.bbox().center()
            nearest = min(rings, key=lambda polygon: polygon.bbox().center().distance(center))
            return f"no closed {kind['tap']} ring holds it, it lies outside {ring_name(cell, kind, nearest)}"
        return f"no closed {kind['tap']} ring holds it"
    problems = [ring_problem(cell, device, loop) for loop in loops]
    return None if None in problems else problems[0]


def check(path):
    """The cell's name, its failures and a summary of what passed."""
    cell = Cell(path)
    if cell.top.bbox().empty():
        raise RuleError(f"{path}: the top cell {cell.name} holds no shapes")
    failures, counts = [], []
    for kind in KINDS:
        devices = cell.devices(kind)
        gates = sum(device.gates.count() for device in devices)
        counts.append(f"{len(devices)} {kind} ({gates} gates)")
        if devices and cell.taps[kind].is_empty():
            failures.append(f"has {len(devices)} {kind} and no {KINDS[kind]['taps']}")
            continue
        for device in devices:
            problem = device_problem(cell, device)
            if problem is not None:
                failures.append(f"{device.where}: {problem}")
    if not any(cell.gates[kind].count() for kind in KINDS):
        return cell.name, failures, "no transistors, nothing to ring"
    return cell.name, failures, ", ".join(counts) + " in working rings"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lulgm.layout.guard_ring",
                                     description="Check that every transistor of each GDS lies in a working tap ring.")
    parser.add_argument("gds", nargs="+", help="GDS files, one cell each")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            name, failures, summary = check(path)
        except RuleError as error:
            print(f"guard ring: {error}", file=sys.stderr)
            failed = True
            continue
        for failure in failures:
            print(f"guard ring: {name} ({path}): {failure}", file=sys.stderr)
        if failures:
            failed = True
        else:
            print(f"guard ring: {name} ({path}) passes, {summary}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
