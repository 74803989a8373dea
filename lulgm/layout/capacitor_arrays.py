import numpy as np

from . import kit
from .lnta_pair import VIA1, VIA2, Drawing, microns, natural, rect, via_template
from .netlist import LayoutError, read_subcircuit

CELL = "capacitor_arrays"
PORTS = ["RFIN", "GNI", "GNQ", "PGI", "PGQ", "XIP", "XIN", "XQP", "XQN", "VCG", "VBN", "VBP", "VDD", "VSS"]
MODEL = "cap_cmim"
EMPTY = "."

# Each group's classes by their (top plate, bottom plate) nets
GROUPS = {
    "C1": {"I": ("XIP", "XIN"), "Q": ("XQP", "XQN")},
    "CM": {"IP": ("XIP", "VSS"), "IN": ("XIN", "VSS"), "QP": ("XQP", "VSS"), "QN": ("XQN", "VSS")},
    "RF": {"CCNI": ("GNI", "RFIN"), "CCPI": ("PGI", "RFIN"), "CCNQ": ("GNQ", "RFIN"), "CCPQ": ("PGQ", "RFIN"),
           "CDG": ("VCG", "VSS"), "CDN": ("VBN", "VSS"), "CDP": ("VDD", "VBP")},
}
RF_NETS = ("RFIN", "GNI", "GNQ", "PGI", "PGQ")

# Rules of thumb in nm, all above the kit's minimum
PLATE_SPACE = 2000        # Metal5 plates of neighbouring units, Mn.f
STUB_WIDTH = 1000         # Metal5 stubs and Metal4 buses
TOP_STUB_WIDTH = 2000     # TopMetal1 from the top plate, TM1.a
TOP_STUB_X = 5000         # stubs from the unit's left edge
BOTTOM_STUB_X = 16000
VIA_DROP = 1910           # bottom plate edge to the TopVia1 beside it
BUS_OFFSET = 3500         # bottom plate edge to the first bus
BUS_PITCH = 2000
ROW_CLEARANCE = 2000      # lowest bus to the plates of the next row
SPINE_PITCH = 2000        # Metal3 spines left of the arrays
SPINE_MARGIN = 3000
TAP = ("ptap1", {"w": "1u", "l": "2u"})

VIA3 = via_template("via3", 95)
VIA4 = via_template("via4", 95)
TOPVIA1 = via_template("topvia1", 210)


# NETLIST
def devices(netlist):
    """{group: {class: [units]}} of the subcircuit, and the unit's PCell parameters."""
    ports, found = read_subcircuit(netlist, CELL)
    if missing := [port for port in PORTS if port not in ports]:
        raise LayoutError(f"{CELL} in {netlist} lacks the ports {' '.join(missing)}")
    classes = {(group, name): nets for group, members in GROUPS.items() for name, nets in members.items()}
    by_nets = {nets: key for key, nets in classes.items()}
    kinds = {group: {name: [] for name in members} for group, members in GROUPS.items()}
    sizes = {}
    for device in found:
        if device.model != MODEL:
            raise LayoutError(f"{device.name}: no layout for model {device.model} in {CELL}; expected {MODEL}")
        key = by_nets.get(tuple(device.nodes))
        if key is None:
            raise LayoutError(f"{device.name}: {MODEL} from {' to '.join(device.nodes)} is none of the cell's "
                              "capacitors; expected " + ", ".join(f"{a}-{b}" for a, b in classes.values()))
        if "m" in device.params:
            raise LayoutError(f"{device.name}: m= on a unit; draw each unit as its own instance")
        size = (device.params.get("w"), device.params.get("l"))
        sizes.setdefault(size, []).append(device.name)
        kinds[key[0]][key[1]].append(device)
    if len(sizes) > 1:
        raise LayoutError(f"the units of {CELL} differ in size: "
                          + "; ".join(f"w={w} l={l}: {' '.join(names)}" for (w, l), names in sizes.items()))
    for (group, name), nets in classes.items():
        members = kinds[group][name]
        members.sort(key=lambda device: natural(device.name))
        if not members:
            raise LayoutError(f"{CELL} has no {name} unit of {group}; expected a {MODEL} from {nets[0]} to {nets[1]}")
    (width, length), = sizes
    return kinds, {"w": microns(width), "l": microns(length)}


# ARRAY ORDERS
def grid_shape(total, odd):
    """Rows and columns, most nearly square; odd ones keep a centre slot, otherwise every slot is filled."""
    shapes = []
    for rows in range(1, total + 2):
        for columns in range(rows, total + 2):
            slots = rows * columns
            if odd and rows % 2 and columns % 2 and slots > total and (slots - 1 - total) % 2 == 0:
                shapes.append((slots, columns - rows, rows, columns))
            elif not odd and slots == total and (rows % 2 == 0 or columns % 2 == 0):
                shapes.append((slots, columns - rows, rows, columns))
    if not shapes:
        raise LayoutError(f"no grid holds {total} units in a common centroid")
    _, _, rows, columns = min(shapes, key=lambda shape: (shape[1] + shape[0] - total, shape[0]))
    return rows, columns


def triples(count):
    """Sets of three offsets from the centre, each summing to zero, two for each scale."""
    found = []
    for scale in range(1, count):
        one = [(scale, 0), (-scale, scale), (0, -scale)]
        found += [one, [(-x, -y) for x, y in one]]
    return found[:count]


def centroid_grid(counts):
    """Rows of class names, each class made of pairs about the centre and, for odd counts, one triple."""
    names = list(counts)
    if len(set(counts.values())) != 1:
        raise LayoutError("a common centroid needs the same count in each class; got "
                          + ", ".join(f"{name} {count}" for name, count in counts.items()))
    count = counts[names[0]]
    odd = count % 2 == 1
    if odd and count < 3:
        raise LayoutError(f"a class of {count} unit has no centroid of its own")
    total = count * len(names)
    rows, columns = grid_shape(total, odd)
    # Offsets doubled, so that the centre of an even side lies between two slots
    slots = [(2 * column - (columns - 1), 2 * row - (rows - 1)) for row in range(rows) for column in range(columns)]
    grid = {}
    if odd:
        grid[(0, 0)] = EMPTY
        for name, triple in zip(names, triples(len(names))):
            for x, y in triple:
                grid[(2 * x, 2 * y)] = name
    half = sorted((slot for slot in slots if slot not in grid and (slot[1], slot[0]) > (0, 0)),
                  key=lambda slot: (-slot[1], slot[0]))
    spare = len(half) - (total - (3 * len(names) if odd else 0)) // 2
    pairs = [EMPTY] * spare + [names[index % len(names)] for index in range(len(half) - spare)]
    for slot, name in zip(half, pairs):
        grid[slot] = grid[(-slot[0], -slot[1])] = name
    return [[grid[(2 * column - (columns - 1), 2 * row - (rows - 1))] for column in range(columns)]
            for row in reversed(range(rows))]


def centroids(rows):
    """Centroid of each class in slots, from the top left."""
    found = {}
    for y, row in enumerate(rows):
        for x, name in enumerate(row):
            if name != EMPTY:
                found.setdefault(name, []).append((x, y))
    return {name: tuple(np.mean(places, axis=0)) for name, places in found.items()}


# GENERATOR
def build_capacitor_arrays(netlist, cache):
    """The laygo2 design of capacitor_arrays, each array's rows of classes and its bounding box in nm."""
    kinds, params = devices(netlist)
    template = kit.templates([("cmim", params)], cache)[kit.variant_key("cmim", params)]
    plate = template.shapes["layers"]
    bottom = np.array(plate["67/0"][0])
    top = np.array(plate["126/0"][0])
    if not (bottom[0] < top[0] and top[2] < bottom[2]):
        raise LayoutError(f"the cmim PCell's TopMetal1 plate {top} does not sit inside its Metal5 plate {bottom}")
    unit_width = int(bottom[2] - bottom[0])
    unit_height = int(bottom[3] - bottom[1])
    pitch = unit_width + PLATE_SPACE

    orders = {"RF": [[name for name, members in kinds["RF"].items() for _ in members]],
              "C1": centroid_grid({name: len(members) for name, members in kinds["C1"].items()}),
              "CM": centroid_grid({name: len(members) for name, members in kinds["CM"].items()})}
    spine_x = {net: -SPINE_MARGIN - index * SPINE_PITCH for index, net in enumerate(PORTS)}
    drawing = Drawing(CELL)
    buses = {}
    right = 0
    y_top = 0

    def via(template, x, y):
        instance = template.generate()
        instance.xy = np.array([x, y])
        drawing.add(instance)

    for group in ("RF", "C1", "CM"):
        queues = {name: list(members) for name, members in kinds[group].items()}
        nets = sorted({net for pair in GROUPS[group].values() for net in pair}, key=PORTS.index)
        for row in orders[group]:
            # Unit origin, so that its Metal5 plate's top edge sits at y_top
            origin_y = int(y_top - bottom[3])
            plate_low = y_top - unit_height
            bus_y = {net: plate_low - BUS_OFFSET - index * BUS_PITCH for index, net in enumerate(nets)}
            row_right = 0
            for column, name in enumerate(row):
                left = column * pitch
                if name == EMPTY:
                    continue
                device = queues[name].pop(0)
                instance = template.generate(name=device.name)
                instance.xy = np.array([int(left - bottom[0]), origin_y])
                drawing.add(instance)
                top_net, bottom_net = GROUPS[group][name]
                # Top plate: TopMetal1 down past the bottom plate, TopVia1, then Metal5 to its bus
                x = left + TOP_STUB_X
                via_y = plate_low - VIA_DROP
                drawing.add(rect([[x - TOP_STUB_WIDTH // 2, via_y - 820], [x + TOP_STUB_WIDTH // 2, origin_y + top[1] + 1000]],
                                 "TopMetal1"))
                via(TOPVIA1, x, via_y)
                drawing.add(rect([[x - STUB_WIDTH // 2, bus_y[top_net] - STUB_WIDTH // 2], [x + STUB_WIDTH // 2, via_y]],
                                 "Metal5"))
                via(VIA4, x, bus_y[top_net])
                # Bottom plate: Metal5 straight to its bus
                x = left + BOTTOM_STUB_X
                drawing.add(rect([[x - STUB_WIDTH // 2, bus_y[bottom_net] - STUB_WIDTH // 2], [x + STUB_WIDTH // 2, plate_low + 500]],
                                 "Metal5"))
                via(VIA4, x, bus_y[bottom_net])
                row_right = max(row_right, left + BOTTOM_STUB_X + STUB_WIDTH)
            right = max(right, row_right)
            for net, y in bus_y.items():
                buses.setdefault(net, []).append((y, row_right))
            y_top = min(bus_y.values()) - STUB_WIDTH // 2 - ROW_CLEARANCE

    # Buses and spines
    half = STUB_WIDTH // 2
    for net, found in buses.items():
        x = spine_x[net]
        for y, end in found:
            drawing.add(rect([[x - half, y - half], [end, y + half]], "Metal4"))
            via(VIA3, x, y)
        ys = [y for y, _ in found]
        drawing.add(rect([[x - half, min(ys) - half], [x + half, max(ys) + half]], "Metal3"))
        drawing.label(net, [[x - half, max(ys) - half], [x + half, max(ys) + half]], "Metal3")

    # Substrate tie
    # One ptap1 under the VSS spine, so that the extraction finds the substrate on VSS
    tap = kit.templates([TAP], cache)[kit.variant_key(*TAP)]
    x = spine_x["VSS"]
    y = min(y for y, _ in buses["VSS"])
    instance = tap.generate(name="XTAP")
    activ = tap.pins()["activ"].xy
    instance.xy = np.array([int(x - activ[:, 0].mean()), int(y - activ[:, 1].mean())])
    drawing.add(instance)
    for template in (VIA1, VIA2):
        via(template, x, y)
    drawing.add(rect([[x - 300, y - 300], [x + 300, y + 300]], "Metal2"))
    left = min(spine_x.values()) - half
    box = (left, y_top, right, 0)
    return drawing.design, {group: [" ".join(row) for row in rows] for group, rows in orders.items()}, box
