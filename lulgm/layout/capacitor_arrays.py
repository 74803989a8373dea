import numpy as np

from . import kit
from .lnta_pair import VIA1, VIA2, Drawing, microns, natural, rect, via_template
from .netlist import LayoutError, read_subcircuit
from .packing import (GROUPS, ISLAND_BAND, PIN_LENGTH, PLATE_SPACE, PORTS, RF_CLEARANCE, RISER_WIDTH, SPINE_MARGIN,
                      SPINE_WIDTH, array_left, grid_shape, spines)

CELL = "capacitor_arrays"
MODEL = "cap_cmim"
EMPTY = "."
RF_NETS = ("RFIN", "GNI", "GNQ", "PGI", "PGQ")

# Rules of thumb in nm, all above the kit's minimum, beside those of packing
TOP_STUB_WIDTH = 2000     # TopMetal1 from the top plate, TM1.a
TOP_STUB_X = 18000        # stub from the plate's left edge
VIA_DROP = 1910           # plate edge to the TopVia1 beside it
BUS_WIDTH = 600           # Metal4 buses under the plates
BUS_MARGIN = 1500         # plate edge to its outermost bus
BOTTOM_VIA_X = 300        # Via4 to the bottom plate, in the plate's margin outside the MIM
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
def row_plan(orders, unit_height):
    """Each row's group, classes and plate bottom, from the RF row up; the RF row's islands lie above it."""
    plan, y = [], 0
    for group in ("RF", "C1", "CM"):
        for row in orders[group]:
            plan.append((group, row, y))
            y += unit_height + ISLAND_BAND
        if group == "RF":
            y += RF_CLEARANCE - ISLAND_BAND
    return plan


def bus_heights(nets, plate_low, unit_height):
    """Metal4 bus heights under a row's plates, one a net, spread over the plate."""
    if len(nets) == 1:
        return {nets[0]: plate_low + unit_height // 2}
    pitch = (unit_height - 2 * BUS_MARGIN) // (len(nets) - 1) // 10 * 10
    if pitch < 2 * BUS_WIDTH:
        raise LayoutError(f"{len(nets)} buses do not fit under a {unit_height / 1000:g} um plate")
    return {net: plate_low + BUS_MARGIN + index * pitch for index, net in enumerate(nets)}


def build_capacitor_arrays(netlist, cache):
    """The laygo2 design of capacitor_arrays, each array's rows of classes, its bounding box in nm
    and the geometry the top cell joins: {"buses": {net: [y, ...]}, "spines": {net: x}, "rows": [...]}."""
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
    plan = row_plan(orders, unit_height)
    # Nets of more than one array get a Metal3 spine, the rest end in a labelled Metal4 pin
    spine_x = spines()
    drawing = Drawing(CELL)
    buses, ends = {}, {}
    right = 0

    def via(template, x, y):
        instance = template.generate()
        instance.xy = np.array([x, y])
        drawing.add(instance)

    queues = {group: {name: list(members) for name, members in kinds[group].items()} for group in kinds}
    for group, row, plate_low in plan:
        nets = sorted({net for pair in GROUPS[group].values() for net in pair}, key=PORTS.index)
        bus_y = bus_heights(nets, plate_low, unit_height)
        plate_high = plate_low + unit_height
        # The RF row's islands lie above it, towards the open band; every other row's lie below
        sense = 1 if group == "RF" else -1
        edge = plate_high if sense > 0 else plate_low
        via_y = edge + sense * VIA_DROP
        origin_y = int(plate_low - bottom[1])
        row_right = 0
        for column, name in enumerate(row):
            left = column * pitch
            if name == EMPTY:
                continue
            device = queues[group][name].pop(0)
            instance = template.generate(name=device.name)
            instance.xy = np.array([int(left - bottom[0]), origin_y])
            drawing.add(instance)
            top_net, bottom_net = GROUPS[group][name]
            # Top plate: TopMetal1 past the plate edge, TopVia1 to an island, a riser up the gap to its bus
            x = left + TOP_STUB_X
            plate_end = origin_y + (top[3] - 1000 if sense > 0 else top[1] + 1000)
            pad_end = via_y + sense * 820
            drawing.add(rect([[x - TOP_STUB_WIDTH // 2, min(plate_end, pad_end)],
                              [x + TOP_STUB_WIDTH // 2, max(plate_end, pad_end)]], "TopMetal1"))
            via(TOPVIA1, x, via_y)
            riser = left + unit_width + PLATE_SPACE // 2
            half = RISER_WIDTH // 2
            drawing.add(rect([[x, via_y - half], [riser + half, via_y + half]], "Metal5"))
            drawing.add(rect([[riser - half, min(via_y, bus_y[top_net]) - half],
                              [riser + half, max(via_y, bus_y[top_net]) + half]], "Metal5"))
            via(VIA4, riser, bus_y[top_net])
            # Bottom plate: Via4 straight down to its bus
            via(VIA4, left + BOTTOM_VIA_X, bus_y[bottom_net])
            row_right = max(row_right, riser + half)
        right = max(right, row_right)
        for net, y in bus_y.items():
            buses.setdefault(net, []).append(y)
            ends[(net, y)] = row_right

    # Buses and spines
    half = BUS_WIDTH // 2
    for net, heights in buses.items():
        start = spine_x[net] - SPINE_WIDTH // 2 if net in spine_x else -SPINE_MARGIN - PIN_LENGTH
        for y in heights:
            drawing.add(rect([[start, y - half], [ends[(net, y)], y + half]], "Metal4"))
            if net in spine_x:
                via(VIA3, spine_x[net], y)
        if net in spine_x:
            x = spine_x[net]
            drawing.add(rect([[x - SPINE_WIDTH // 2, min(heights) - half], [x + SPINE_WIDTH // 2, max(heights) + half]],
                             "Metal3"))
            drawing.label(net, [[x - SPINE_WIDTH // 2, max(heights) - half], [x + SPINE_WIDTH // 2, max(heights) + half]],
                          "Metal3")
        else:
            drawing.label(net, [[start, heights[0] - half], [start + PIN_LENGTH, heights[0] + half]], "Metal4")

    # Substrate tie
    # One ptap1 under the VSS spine, so that the extraction finds the substrate on VSS
    tap = kit.templates([TAP], cache)[kit.variant_key(*TAP)]
    x = spine_x["VSS"]
    y = min(buses["VSS"])
    instance = tap.generate(name="XTAP")
    activ = tap.pins()["activ"].xy
    instance.xy = np.array([int(x - activ[:, 0].mean()), int(y - activ[:, 1].mean())])
    drawing.add(instance)
    for template in (VIA1, VIA2):
        via(template, x, y)
    drawing.add(rect([[x - 300, y - 300], [x + 300, y + 300]], "Metal2"))
    box = (array_left(), 0, right, plan[-1][2] + unit_height)
    geometry = {"buses": buses, "spines": spine_x, "pitch": pitch, "unit": (unit_width, unit_height),
                "rows": [(group, " ".join(row), plate_low) for group, row, plate_low in plan]}
    return drawing.design, {group: [" ".join(row) for row in rows] for group, rows in orders.items()}, box, geometry
