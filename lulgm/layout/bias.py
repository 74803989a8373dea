import numpy as np

from . import kit
from .baseband import middle, strips_of
from .lnta_pair import (COLUMN_SPACE, RING_CLEARANCE, RING_WIDTH, TAP_WIDTH, TRACK_WIDTH, VIA2, VIA_PAD,
                        WELL_TAP_ENCLOSURE, WELL_TAP_GAP, Drawing, draw_ring, gate_strap, microns, rect,
                        ring_pieces, ring_sides, snap)
from .lnta_pair import pcell_params as resistor_params
from .netlist import LayoutError, read_subcircuit

CELL = "bias"
PORTS = ["VBP", "VBN", "VCG", "VDD", "VSS"]
DUMMY = "D"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}
RAIL = {"nmos": "VSS", "pmos": "VDD"}

# Nodes of every device the layout draws, d g s b for a MOS and plus minus bulk for the resistor
NODES = {
    "MR1": ("sg13_lv_nmos", ("VBR", "VBR", "VSS", "VSS")),
    "MR2": ("sg13_lv_nmos", ("P1", "VBR", "NS", "VSS")),
    "RS": ("rppd", ("NS", "VSS", "VSS")),
    "MR3": ("sg13_lv_pmos", ("P1", "P1", "VDD", "VDD")),
    "MR4": ("sg13_lv_pmos", ("VBR", "P1", "VDD", "VDD")),
    "MSU1": ("sg13_lv_pmos", ("SX", "VSS", "VDD", "VDD")),
    "MSU2": ("sg13_lv_nmos", ("SX", "VBR", "VSS", "VSS")),
    "MSU3": ("sg13_lv_nmos", ("P1", "SX", "VBR", "VSS")),
    "MRS": ("sg13_lv_pmos", ("VBN", "P1", "VDD", "VDD")),
    "MBD": ("sg13_lv_nmos", ("VBN", "VBN", "VSS", "VSS")),
    "MBF": ("sg13_lv_nmos", ("VBP", "VBN", "VSS", "VSS")),
    "MPB": ("sg13_lv_pmos", ("VBP", "VBP", "VDD", "VDD")),
    "MRF": ("sg13_lv_pmos", ("VCG", "P1", "VDD", "VDD")),
    "MRC": ("sg13_lv_nmos", ("VCG", "VCG", "VCMR", "VSS")),
    "MRL": ("sg13_lv_nmos", ("VCMR", "VCMR", "VSS", "VSS")),
}
# Units of the devices that the matched rows interleave, the rest one instance each
UNITS = {"MR2": 4, "MR3": 2, "MR4": 2, "MRS": 2}
EXPECTED = {f"X{device}_{unit}": found for device, found in NODES.items()
            for unit in range(1, UNITS.get(device, 1) + 1)}

# Rows from the bottom, the matched ones common-centroid between dummies. MRF has seven fingers, so it
# takes the middle of the mirror row whole and the pairs of units stand mirrored about it.
ROWS = [
    ("reference", "nmos", [DUMMY, "XMR2_1", "XMR2_2", "XMR1_1", "XMR2_3", "XMR2_4", DUMMY]),
    ("nmos", "nmos", ["XMSU2_1", "XMSU3_1", "XMBD_1", "XMBF_1", "XMRC_1", "XMRL_1", "XRS_1"]),
    ("mirror", "pmos", [DUMMY, "XMRS_1", "XMR3_1", "XMR4_1", "XMRF_1", "XMR4_2", "XMR3_2", "XMRS_2", DUMMY]),
    ("pmos", "pmos", ["XMSU1_1", "XMPB_1"]),
]

# Rules of thumb in nm, all above the kit's minimum
TRACK_PITCH = 560         # Metal2 tracks of one band
LANE_PITCH = 600          # Metal3 lanes of the channel
FIRST_TRACK = 1000        # row edge to its nearest track
ROW_GAP = 800             # a row's top track to the bottom track of the row above
WELL_GAP = 1500           # nmos tracks to the ntap1 ring


# NETLIST
def devices(netlist):
    """{name: Device} of the subcircuit bias, each as EXPECTED wants it."""
    ports, found = read_subcircuit(netlist, CELL)
    if missing := [port for port in PORTS if port not in ports]:
        raise LayoutError(f"{CELL} in {netlist} lacks the ports {' '.join(missing)}")
    named = {}
    for device in found:
        if device.name not in EXPECTED:
            raise LayoutError(f"{device.name}: not a device of the {CELL} layout, which draws "
                              + " ".join(EXPECTED))
        model, nodes = EXPECTED[device.name]
        if device.model != model or tuple(device.nodes) != nodes:
            raise LayoutError(f"{device.name}: expected {model} {' '.join(nodes)}, "
                              f"got {device.model} {' '.join(device.nodes)}")
        named[device.name] = device
    if missing := [name for name in EXPECTED if name not in named]:
        raise LayoutError(f"{CELL} in {netlist} lacks {' '.join(missing)}")
    return named


def mos_params(device, fingers=None):
    params = device.params
    count = int(round(params.get("ng", 1)))
    finger = params["w"] / count
    if fingers is not None:
        return {"w": microns(finger * fingers), "l": microns(params["l"]), "ng": str(fingers)}
    return {"w": microns(params["w"]), "l": microns(params["l"]), "ng": str(count)}


def variant(device, dummy=False):
    kind = MODELS[device.model]
    if kind == "rppd":
        return kind, resistor_params(device)
    return kind, mos_params(device, 1 if dummy else None)


def row_entries(named, order):
    """(name, device, variant) of each place of a row; a dummy takes one finger of its neighbour."""
    entries = []
    for index, name in enumerate(order):
        if name == DUMMY:
            neighbour = named[order[index + 1] if index == 0 else order[index - 1]]
            entries.append((f"XDUMMY{neighbour.name[1:]}", None, variant(neighbour, dummy=True)))
        else:
            entries.append((name, named[name], variant(named[name])))
    return entries


# GENERATOR
def build_bias(netlist, cache):
    """The laygo2 design of bias, each row's order from the bottom and its bounding box in nm."""
    named = devices(netlist)
    rows = [(row, kind, row_entries(named, order)) for row, kind, order in ROWS]
    found = kit.templates([entry[2] for _, _, entries in rows for entry in entries], cache)

    def template_of(entry):
        return found[kit.variant_key(*entry[2])]

    # Columns: ring, Metal3 lanes, well ring, devices
    lane_nets = sorted({net for _, nodes in EXPECTED.values() for net in nodes} - {"VDD", "VSS"})
    lane_x = {net: RING_WIDTH + RING_CLEARANCE + TRACK_WIDTH // 2 + index * LANE_PITCH
              for index, net in enumerate(lane_nets)}
    well_left = max(lane_x.values()) + TRACK_WIDTH // 2 + RING_CLEARANCE
    start = well_left + TAP_WIDTH + WELL_TAP_GAP + WELL_TAP_ENCLOSURE
    drawing = Drawing(CELL)
    tracks = {}             # (row, side, net) -> y
    ends = {}               # (row, side, net) -> [x, ...] of its vias
    right = start

    # Rows
    y = RING_WIDTH + RING_CLEARANCE
    well_bottom = well_top = None
    for row, kind, entries in rows:
        nets = {"down": [], "up": []}
        xs, pitch_x = [], start
        for name, device, _ in entries:
            template = template_of((name, device, _))
            xs.append(pitch_x - int(template.bbox()[0, 0]))
            pitch_x += int(np.ptp(template.bbox()[:, 0])) + COLUMN_SPACE
            if device is None:
                nets["up"].append(RAIL[kind])
                continue
            nodes = EXPECTED[name][1]
            if MODELS[device.model] == "rppd":
                nets["up"].append(nodes[0])
                nets["down"].append(nodes[1])
            else:
                nets["up"] += [nodes[0], nodes[2]]
                nets["down"].append(nodes[1])
        right = max(right, pitch_x - COLUMN_SPACE)
        down = list(dict.fromkeys(nets["down"]))
        up = list(dict.fromkeys(nets["up"]))
        if kind == "pmos" and well_bottom is None:
            well_bottom = y + WELL_GAP - ROW_GAP
            y = well_bottom + TAP_WIDTH + WELL_TAP_GAP
        row_y = snap(y + FIRST_TRACK + (len(down) - 1) * TRACK_PITCH)
        for index, net in enumerate(down):
            tracks[row, "down", net] = row_y - FIRST_TRACK - index * TRACK_PITCH
        top = row_y
        placed = []
        for (name, device, key), x in zip(entries, xs):
            template = template_of((name, device, key))
            instance = template.generate(name=name)
            bottom = template.pins()["activ"].xy[0, 1] if "activ" in template.pins() else template.bbox()[0, 1]
            instance.xy = np.array([snap(x), row_y - int(bottom)])
            drawing.add(instance)
            box = template.bbox() + instance.xy
            top = max(top, int(box[1, 1]))
            placed.append((name, device, instance))
        for index, net in enumerate(up):
            tracks[row, "up", net] = snap(top + FIRST_TRACK + index * TRACK_PITCH)
        y = tracks[row, "up", up[-1]] + TRACK_WIDTH // 2 + ROW_GAP

        def stub(x0, x1, y0, y1, side, net):
            track = tracks[row, side, net]
            low, high = (track - VIA_PAD[1] // 2, y1) if side == "down" else (y0, track + VIA_PAD[1] // 2)
            drawing.add(rect([[x0, low], [x1, high]], "Metal1"))
            x = (x0 + x1) // 2
            drawing.via1(x, track)
            ends.setdefault((row, side, net), []).append(x)

        for name, device, instance in placed:
            pins = instance.pins
            if device is not None and MODELS[device.model] == "rppd":
                for pin, side, net in (("plus", "up", EXPECTED[name][1][0]), ("minus", "down", EXPECTED[name][1][1])):
                    head = pins[pin].xy
                    x = middle(head)
                    stub(x - VIA_PAD[0] // 2, x + VIA_PAD[0] // 2, head[0, 1], head[1, 1], side, net)
                continue
            strips = strips_of(instance)
            bar = gate_strap(drawing, pins, False, strips[0] if device is None else None)
            for index, strip in enumerate(strips):
                net = RAIL[kind] if device is None else EXPECTED[name][1][0 if index % 2 else 2]
                stub(int(strip.xy[0, 0]), int(strip.xy[1, 0]), int(strip.xy[1, 1]), 0, "up", net)
            if device is not None:
                x = middle(bar)
                stub(x - VIA_PAD[0] // 2, x + VIA_PAD[0] // 2, 0, int(bar[1, 1]), "down", EXPECTED[name][1][1])
        if kind == "pmos":
            well_top = y - ROW_GAP + WELL_TAP_GAP

    # Well ring
    well_right = snap(right + WELL_TAP_GAP + TAP_WIDTH)
    well_end = ("ntap1", {"w": microns((well_right - well_left) * 1e-9), "l": microns(TAP_WIDTH * 1e-9)})
    well_height, well_side = ring_sides(snap(well_top - well_bottom), well_end, cache, TAP_WIDTH)
    well_top = well_bottom + well_height + TAP_WIDTH
    well_box = (well_left, well_bottom, well_right, well_top)
    draw_ring(drawing, ring_pieces(well_end, well_side, well_box, TAP_WIDTH, "XNTAP"), well_box, TAP_WIDTH, cache)
    drawing.add(rect([[well_left - WELL_TAP_ENCLOSURE, well_bottom - WELL_TAP_ENCLOSURE],
                      [well_right + WELL_TAP_ENCLOSURE, well_top + WELL_TAP_ENCLOSURE]], "NWell"))

    # Guard ring
    width = snap(well_right + WELL_TAP_ENCLOSURE + RING_CLEARANCE + RING_WIDTH)
    end_piece = ("ptap1", {"w": microns(width * 1e-9), "l": microns(RING_WIDTH * 1e-9)})
    ring_top, side_piece = ring_sides(snap(well_top + WELL_TAP_ENCLOSURE + RING_CLEARANCE), end_piece, cache)
    height = ring_top + RING_WIDTH
    ring_box = (0, 0, width, height)
    draw_ring(drawing, ring_pieces(end_piece, side_piece, ring_box, RING_WIDTH, "XRING"), ring_box, RING_WIDTH, cache)

    # Tracks, the rails from their rings and the other nets from their lanes
    half = TRACK_WIDTH // 2
    rail_x = {"VSS": RING_WIDTH // 2, "VDD": well_left + TAP_WIDTH // 2}
    spans = {}
    for (row, side, net), y in tracks.items():
        x0 = rail_x.get(net, lane_x.get(net))
        x1 = max(ends[row, side, net])
        drawing.add(rect([[x0 - half, y - half], [x1 + half, y + half]], "Metal2"))
        spans[net] = (x0, x1, y)
        if net in rail_x:
            drawing.via1(x0, y)
        elif len([key for key in tracks if key[2] == net]) > 1:
            via = VIA2.generate()
            via.xy = np.array([x0, y])
            drawing.add(via)
    for net, x in lane_x.items():
        heights = [y for (_, _, name), y in tracks.items() if name == net]
        if len(heights) > 1:
                drawing.add(rect([[x - half, min(heights) - half], [x + half, max(heights) + half]], "Metal3"))

    # Ports
    for port in PORTS:
        x0, x1, y = spans[port]
        x = (x0 + x1) // 2
        drawing.label(port, [[x - 500, y - half], [x + 500, y + half]])
    orders = {row: [DUMMY if device is None else name for name, device, _ in entries] for row, _, entries in rows}
    return drawing.design, orders, (0, 0, width, height)
