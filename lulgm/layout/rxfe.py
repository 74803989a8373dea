from pathlib import Path

from . import kit
from .capacitor_arrays import build_capacitor_arrays
from .export import VIAS, layer_index
from .lnta_pair import microns
from .netlist import LayoutError, read_subcircuit
from .packing import LNTA_Y, STRAP, STRAP_GAP

CELL = "rxfe"
PORTS = ["RFIN", "LOIP", "LOIN", "LOQP", "LOQN", "IOUTP", "IOUTN", "QOUTP", "QOUTN", "VDD", "VSS"]
CELLS = ("lnta_pair", "baseband", "bias", "capacitor_arrays")
RESISTORS = {"XRBI_1": ("VBP", "PGI"), "XRBQ_1": ("VBP", "PGQ"), "XRDC_1": ("RFIN", "VSS")}
OUTPUTS = ("IOUTP", "IOUTN", "QOUTP", "QOUTN")
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0)}

# Rules of thumb in nm, all above the kit's minimum
SPACE = 220               # between wires of two nets on one layer, M2.b to M4.b with a margin
WIRE = 300                # Metal2 and Metal3 wires
CELL_GAP = 1500           # between neighbouring cells
RF_DROP_GAP = 2500        # lnta_pair's right edge to the first wire beside it
OUTPUT_PITCH = 1500
RESISTOR_STEP = 4000
HEAD_PAD = 400
SEARCH_STEP = 50
PIN = 1000


def snap(value):
    return int(round(value / 5)) * 5


class Board:
    """Shapes of the top cell by net and layer, each checked against every other net and every cell."""

    def __init__(self, db, layout, top):
        self.db, self.layout, self.top = db, layout, top
        self.nets = {}
        self.fixed = {layer: db.Region() for layer in LAYERS}

    def others(self, layer, net):
        found = self.fixed[layer].dup()
        for name, layers in self.nets.items():
            if name != net and layer in layers:
                found += layers[layer]
        return found

    def clear(self, layer, box, net, allowed=None):
        db = self.db
        near = db.Region(box.enlarged(SPACE, SPACE))
        blocking = self.others(layer, net)
        if allowed is not None:
            blocking -= allowed
        return (blocking & near).is_empty()

    def draw(self, layer, box, net, allowed=None):
        box = self.db.Box(*(snap(value) for value in (box.left, box.bottom, box.right, box.top)))
        if not self.clear(layer, box, net, allowed):
            raise LayoutError(f"{net}: {layer} at {box_text(box)} comes within {SPACE} nm of another net")
        self.top.shapes(layer_index(self.layout, (layer, "drawing"))).insert(box)
        self.nets.setdefault(net, {}).setdefault(layer, self.db.Region())
        self.nets[net][layer].insert(box)
        return box

    def via(self, name, x, y, net, allowed=None):
        x, y = snap(x), snap(y)
        for layer, half_x, half_y in VIAS[name]:
            box = self.db.Box(x - half_x, y - half_y, x + half_x, y + half_y)
            if layer in LAYERS:
                self.draw(layer, box, net, allowed)
            else:
                self.top.shapes(layer_index(self.layout, (layer, "drawing"))).insert(box)

    def label(self, net, box, layer):
        db = self.db
        self.top.shapes(layer_index(self.layout, (layer, "pin"))).insert(box)
        self.top.shapes(layer_index(self.layout, (layer, "text"))).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))


def box_text(box):
    return f"({box.left / 1000:g}, {box.bottom / 1000:g}; {box.right / 1000:g}, {box.top / 1000:g}) um"


class Placed:
    """A drawn cell read from its GDS and placed at (x, y) in the top cell, with its port tracks."""

    def __init__(self, board, name, path, x, y):
        db = board.db
        if not Path(path).is_file():
            raise LayoutError(f"no layout of {name} at {path}; draw it first")
        source = db.Layout()
        source.read(str(path))
        cells = [cell for cell in source.top_cells()]
        if len(cells) != 1 or cells[0].name != name:
            raise LayoutError(f"{path} holds {', '.join(cell.name for cell in cells) or 'no cell'}; expected {name} alone")
        target = board.layout.create_cell(name)
        target.copy_tree(cells[0])
        board.top.insert(db.CellInstArray(target.cell_index(), db.Trans(x, y)))
        self.name, self.board = name, board
        move = db.Trans(x, y)
        self.box = cells[0].bbox().transformed(move)
        self.regions = {}
        for layer, (number, datatype) in LAYERS.items():
            index = source.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(cells[0].begin_shapes_rec(index)).merged()
            self.regions[layer] = region.transformed(move)
            board.fixed[layer] += self.regions[layer]
        self.tracks = {}
        text = source.find_layer(10, 25)
        if text is not None:
            for shape in cells[0].shapes(text).each():
                if shape.is_text():
                    point = move * db.Point(shape.text.x, shape.text.y)
                    for polygon in self.regions["Metal2"].each():
                        if polygon.inside(point):
                            self.tracks[shape.text.string] = polygon
                            break

    def track(self, net):
        if net not in self.tracks:
            raise LayoutError(f"{self.name} has no Metal2 track labelled {net}")
        return self.tracks[net]

    def own(self, net):
        return self.board.db.Region(self.track(net))


def cell_width(path):
    db = kit.load_library()
    if not Path(path).is_file():
        raise LayoutError(f"no layout at {path}; draw it first")
    layout = db.Layout()
    layout.read(str(path))
    return layout.top_cell().bbox().width()


def build_rxfe(netlist, cache, gds_folder):
    """The top cell: the four drawn cells placed and wired with RB and RDC, its ports labelled.
    Returns the klayout.db layout, its top cell and a placement summary."""
    ports, found = read_subcircuit(netlist, CELL)
    if missing := [port for port in PORTS if port not in ports]:
        raise LayoutError(f"{CELL} in {netlist} lacks the ports {' '.join(missing)}")
    resistors = {device.name: device for device in found if device.model == "rppd"}
    if sorted(resistors) != sorted(RESISTORS):
        raise LayoutError(f"{CELL} holds the resistors {' '.join(sorted(resistors)) or 'none'}; "
                          f"expected {' '.join(sorted(RESISTORS))}")
    for name, ends in RESISTORS.items():
        if tuple(resistors[name].nodes[:2]) not in (ends, ends[::-1]):
            raise LayoutError(f"{name} joins {' and '.join(resistors[name].nodes[:2])}; expected {' and '.join(ends)}")
    cells = {device.model for device in found if device.model in CELLS}
    if missing := [cell for cell in CELLS if cell not in cells]:
        raise LayoutError(f"{CELL} in {netlist} places no {' '.join(missing)}")

    db = kit.load_library()
    layout = kit.new_layout()
    top = layout.create_cell(CELL)
    board = Board(db, layout, top)
    _, _, array_box, geometry = build_capacitor_arrays(netlist, cache)
    folder = Path(gds_folder)

    # PLACEMENT
    # Straps on the left, then the arrays' spines, then the cells under the arrays
    vss_x = (0, STRAP)
    vdd_x = (STRAP + STRAP_GAP, 2 * STRAP + STRAP_GAP)
    array_x = vdd_x[1] + STRAP_GAP - array_box[0]
    lnta_x = array_x + 500
    lnta = Placed(board, "lnta_pair", folder / "lnta_pair.gds", lnta_x, LNTA_Y)
    array_y = lnta.box.bottom
    baseband_y = lnta.box.top + CELL_GAP
    rows = geometry["rows"]
    first_c1 = next(low for group, _, low in rows if group == "C1") + array_y
    # The baseband row centred over the LNTA pair, so that the I and Q links are equal
    baseband_x = snap((lnta.box.left + lnta.box.right - cell_width(folder / "baseband.gds")) // 2)
    baseband = Placed(board, "baseband", folder / "baseband.gds", baseband_x, baseband_y)
    # The sinks' gate track runs just above the switches and their LO tracks
    switch_top = baseband.track("VBN").bbox().bottom
    if switch_top > first_c1:
        raise LayoutError(f"the mixer switches reach {switch_top / 1000:g} um, under the first C1 plate at "
                          f"{first_c1 / 1000:g} um")
    outputs_x = [baseband.box.right + CELL_GAP + index * OUTPUT_PITCH for index in range(len(OUTPUTS))]
    bias_x = outputs_x[-1] + CELL_GAP
    bias_y = baseband.track("VCG").bbox().top + 3000
    bias = Placed(board, "bias", folder / "bias.gds", bias_x, bias_y)
    arrays = Placed(board, "capacitor_arrays", folder / "capacitor_arrays.gds", array_x, array_y)
    right = arrays.box.right
    buses = {net: [y + array_y for y in heights] for net, heights in geometry["buses"].items()}
    spines = {net: x + array_x for net, x in geometry["spines"].items()}
    rf_bus = {net: min(heights) for net, heights in buses.items()}
    top_y = arrays.box.top

    def bus(net):
        return db.Region([db.Box(arrays.box.left, y - 300, right, y + 300) for y in buses[net]])

    def spine(net):
        return db.Region(db.Box(spines[net] - 300, min(buses[net]) - 300, spines[net] + 300, max(buses[net]) + 300))

    def vertical(net, x, y0, y1, allowed=None, width=WIRE):
        return board.draw("Metal3", db.Box(x - width // 2, min(y0, y1), x + width // 2, max(y0, y1)), net, allowed)

    def horizontal(net, y, x0, x1, allowed=None, width=WIRE):
        return board.draw("Metal2", db.Box(min(x0, x1), y - width // 2, max(x0, x1), y + width // 2), net, allowed)

    def free_x(net, candidates, y0, y1, layer="Metal3"):
        for x in candidates:
            box = db.Box(x - WIRE // 2 - 150, min(y0, y1) - 150, x + WIRE // 2 + 150, max(y0, y1) + 150)
            if board.clear(layer, box, net):
                return x
        raise LayoutError(f"{net}: no free {layer} column from {y0 / 1000:g} to {y1 / 1000:g} um")

    def near(preferred, low, high):
        steps = range(0, max(high - preferred, preferred - low, 0) // SEARCH_STEP + 1)
        for step in steps:
            for x in (preferred + step * SEARCH_STEP, preferred - step * SEARCH_STEP):
                if low <= x <= high:
                    yield snap(x)

    def escape(cell, net, x_to):
        """The net's Metal2 track carried straight out of its cell to x_to."""
        track = cell.track(net).bbox()
        y = track.center().y
        start = track.right if x_to > track.right else track.left
        return horizontal(net, y, start, x_to, allowed=cell.own(net), width=track.height())

    def drop(cell, net, y_to, preferred, span=None):
        """Via2 on the net's track and Metal3 from there to y_to, at the free column nearest preferred."""
        track = cell.track(net).bbox()
        y = track.center().y
        low, high = span or (track.left + 400, track.right - 400)
        x = free_x(net, near(preferred, low, high), y, y_to)
        board.via("via2", x, y, net, allowed=cell.own(net))
        vertical(net, x, y, y_to)
        return x

    # RF ROW TO THE LNTA
    for net, preferred in (("GNI", 0.2), ("GNQ", 0.8), ("PGI", 0.35), ("PGQ", 0.65)):
        x = drop(lnta, net, rf_bus[net], snap(lnta.box.left + preferred * lnta.box.width()))
        board.via("via3", x, rf_bus[net], net, allowed=bus(net))

    # LNTA TO THE SWITCHES
    for net in ("OUTI", "OUTQ"):
        lower, upper = lnta.track(net).bbox(), baseband.track(net).bbox()
        low, high = max(lower.left, upper.left) + 400, min(lower.right, upper.right) - 400
        y0, y1 = lower.center().y, upper.center().y
        x = free_x(net, near((low + high) // 2, low, high), y0, y1)
        board.via("via2", x, y0, net, allowed=lnta.own(net))
        board.via("via2", x, y1, net, allowed=baseband.own(net))
        vertical(net, x, y0, y1)

    # SUPPLIES
    vss_strap = board.draw("Metal3", db.Box(vss_x[0], 0, vss_x[1], bias.box.top + 2000), "VSS")
    vdd_strap = board.draw("Metal3", db.Box(vdd_x[0], 0, vdd_x[1], bias.box.top + 2000), "VDD")
    strap_x = {"VSS": (vss_x[0] + vss_x[1]) // 2, "VDD": (vdd_x[0] + vdd_x[1]) // 2}
    gap_y = (lnta.box.top + baseband.box.bottom) // 2
    for cell in (lnta, baseband, bias):
        for net in ("VSS", "VDD"):
            if net == "VDD" and cell is not baseband:
                # These VDD tracks end inside their cells, so they rise to a gap beside the cell
                track = cell.track(net).bbox()
                y = gap_y if cell is lnta else cell.box.top + 1000
                x = drop(cell, net, y, track.left + 400)
                board.via("via2", x, y, net)
                wire = horizontal(net, y, x, strap_x[net] - 400)
            else:
                wire = escape(cell, net, strap_x[net] - 400)
            y = wire.center().y
            for x in (strap_x[net] - 500, strap_x[net] + 500):
                board.via("via2", x, y, net)
            if net == "VSS" and min(buses["VSS"]) < y < max(buses["VSS"]):
                board.via("via2", spines["VSS"], y, net, allowed=spine("VSS"))
    board.draw("Metal4", db.Box(strap_x["VDD"] - 500, rf_bus["VDD"] - 300, array_x - 2500, rf_bus["VDD"] + 300), "VDD",
               allowed=bus("VDD"))
    for x in (strap_x["VDD"] - 300, strap_x["VDD"] + 300):
        board.via("via3", x, rf_bus["VDD"], "VDD")

    # ARRAYS TO THE BASEBAND
    for net in ("XIP", "XIN", "XQP", "XQN"):
        wire = escape(baseband, net, spines[net] - 200)
        board.via("via2", spines[net], wire.center().y, net, allowed=spine(net))
        if wire.center().y < min(buses[net]):
            vertical(net, spines[net], wire.center().y, min(buses[net]), allowed=spine(net), width=600)

    # OUTPUTS
    for net, x in zip(OUTPUTS, outputs_x):
        wire = escape(baseband, net, x + 200)
        board.via("via2", x, wire.center().y, net)
        pin = vertical(net, x, wire.center().y, top_y)
        board.label(net, db.Box(pin.left, top_y - PIN, pin.right, top_y), "Metal3")

    # BIAS
    rf_right = lnta.box.right + RF_DROP_GAP
    columns = {}
    for net, preferred in (("VBN", 0.3), ("VCG", 0.5), ("VBP", 0.7)):
        track = bias.track(net).bbox()
        x = drop(bias, net, rf_bus[net], snap(track.left + preferred * track.width()),
                 span=(max(track.left + 400, rf_right), track.right - 400))
        board.via("via3", x, rf_bus[net], net, allowed=bus(net))
        columns[net] = x
    for net in ("VBN", "VCG"):
        wire = escape(baseband, net, columns[net] + 200)
        board.via("via2", columns[net], wire.center().y, net)

    # LO PORTS
    for net in ("LOIP", "LOIN"):
        wire = escape(baseband, net, 0)
        board.label(net, db.Box(0, wire.bottom, PIN, wire.top), "Metal2")
    for net in ("LOQP", "LOQN"):
        wire = escape(baseband, net, right)
        board.label(net, db.Box(right - PIN, wire.bottom, right, wire.top), "Metal2")

    # RESISTORS
    params = {name: {"w": microns(device.params["w"]), "l": microns(device.params["l"]), "b": "0"}
              for name, device in resistors.items()}
    templates = kit.templates([("rppd", value) for value in params.values()], cache)
    resistor_x = max(columns.values()) + 3000
    placed = []
    for index, (name, (first, second)) in enumerate(RESISTORS.items()):
        template = templates[kit.variant_key("rppd", params[name])]
        pins = template.pins()
        length = int(template.bbox()[1, 1] - template.bbox()[0, 1])
        # Turned a quarter so that the body lies along the row, each one stepped right so that the risers from
        # its ends pass beside the others' ends
        y = array_y + 3000 + index * 6000
        x = resistor_x + index * RESISTOR_STEP + int(template.bbox()[1, 1])
        cell = layout.create_cell("rppd", kit.LIBRARY, params[name])
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(1, False, x, y)))
        ends = []
        for key in ("minus", "plus"):
            xy = pins[key].xy
            # R90 takes (u, v) to (-v, u)
            ex, ey = x - int((xy[0, 1] + xy[1, 1]) // 2), y + int((xy[0, 0] + xy[1, 0]) // 2)
            ends.append((ex, ey))
        for (ex, ey), net in zip(sorted(ends), (first, second)):
            board.via("via1", ex, ey, net)
            board.via("via2", ex, ey, net)
            # M2.d: the stacked pads alone are under the Metal2 area minimum
            board.draw("Metal2", db.Box(ex - HEAD_PAD // 2, ey - HEAD_PAD // 2, ex + HEAD_PAD // 2, ey + HEAD_PAD // 2), net)
            vertical(net, ex, ey, rf_bus[net])
            board.via("via3", ex, rf_bus[net], net, allowed=bus(net))
        placed.append((name, x - length, y))
        board.fixed["Metal1"] += db.Region(cell.bbox().transformed(db.Trans(1, False, x, y)))
        if x > right:
            raise LayoutError(f"{name} reaches {x / 1000:g} um, past the arrays' edge at {right / 1000:g} um")

    # RFIN
    x = free_x("RFIN", near(rf_right + 1000, rf_right, resistor_x - 1000), 0, rf_bus["RFIN"])
    pin = vertical("RFIN", x, 0, rf_bus["RFIN"])
    board.via("via3", x, rf_bus["RFIN"], "RFIN", allowed=bus("RFIN"))
    board.label("RFIN", db.Box(pin.left, 0, pin.right, PIN), "Metal3")
    board.label("VSS", db.Box(vss_strap.left, 0, vss_strap.right, PIN), "Metal3")
    board.label("VDD", db.Box(vdd_strap.left, 0, vdd_strap.right, PIN), "Metal3")

    summary = {"lnta_pair": lnta.box, "baseband": baseband.box, "bias": bias.box, "capacitor_arrays": arrays.box,
               "resistors": placed}
    return layout, top, summary


def write_rxfe(netlist, cache, gds_folder, path):
    layout, top, summary = build_rxfe(netlist, cache, gds_folder)
    db = kit.load_library()
    # The cells stay subcells, so that their labels name inner nets and only the top cell's are ports
    layout.cleanup()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_libname = "lulgm.layout"
    layout.write(str(path), options)
    return top.bbox(), summary
