import math
import re
from itertools import zip_longest

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, Text
from laygo2.object.template import NativeInstanceTemplate

from . import kit
from .netlist import LayoutError, read_subcircuit

CELL = "lnta_pair"
PORTS = ["GNI", "GNQ", "PGI", "PGQ", "OUTI", "OUTQ", "VDD", "VSS"]
OUTPUT = {"I": "OUTI", "Q": "OUTQ"}
GATE = {"nmos": {"I": "GNI", "Q": "GNQ"}, "pmos": {"I": "PGI", "Q": "PGQ"}}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}

# Rules of thumb in nm, all above the kit's minimum
GRID = 5
COLUMN_SPACE = 600        # between the widest parts of neighbouring columns
ROW_SPACE = 2400          # nmos Activ to pmos Activ, with the bottom of the ntap1 ring between
WELL_TAP_GAP = 500        # ntap1 ring to pmos Activ and to the pmos gate tracks
WELL_TAP_ENCLOSURE = 240  # NWell around ntap1 Activ, as the PCell draws it
RING_WIDTH = 1000         # ptap1 guard ring
RING_CLEARANCE = 1200     # ring to anything inside
TAP_WIDTH = 1000          # ntap1 width, NBL.a
TRACK_WIDTH = 300
GATE_TRACKS = (1000, 1700)  # I and Q gate tracks, off the outer Activ edge of each row
VIA = 190
VIA_PAD = (210, 290)      # Metal1 or Metal3 around a via, endcap along the strip
NWELL_OVERLAP = 310       # NW.c
STRAP_WIDTH = 300         # Metal3
MIN_FINGER = 2000         # three tracks with their pads inside one finger
POLY_BAR = 320            # gate poly bar beyond the finger ends
CONTACT = (80, 240)       # gate contacts, from the finger ends
METAL_BAR = (65, 355)     # gate Metal1 bar, from the finger ends; Via1 sits at its middle
CONTACT_SPACE = 180       # Cnt.b


def snap(value):
    return int(GRID * round(value / GRID))


def natural(name):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", name)]


# NETLIST
def devices(netlist):
    """{"nmos": {"I": [...], "Q": [...]}, "pmos": {...}, "rppd": {...}} of the subcircuit lnta_pair."""
    ports, found = read_subcircuit(netlist, CELL)
    if missing := [port for port in PORTS if port not in ports]:
        raise LayoutError(f"{CELL} in {netlist} lacks the ports {' '.join(missing)}")
    kinds = {kind: {"I": [], "Q": []} for kind in MODELS.values()}
    for device in found:
        kind = MODELS.get(device.model)
        if kind is None:
            raise LayoutError(f"{device.name}: no layout for model {device.model}")
        nodes = device.nodes
        if kind == "rppd":
            ends = sorted(nodes[:2])
            path = next((path for path in "IQ" if ends == sorted([OUTPUT[path], GATE["nmos"][path]])), None)
            if len(nodes) != 3 or nodes[2] != "VSS" or path is None:
                raise LayoutError(f"{device.name}: expected an rppd from OUTI to GNI or from OUTQ to GNQ over VSS, "
                                  f"got {' '.join(nodes)}")
        else:
            if len(nodes) != 4:
                raise LayoutError(f"{device.name}: expected d g s b, got {' '.join(nodes)}")
            drain, gate, source, bulk = nodes
            path = {net: path for path, net in OUTPUT.items()}.get(drain)
            rail = "VSS" if kind == "nmos" else "VDD"
            wanted_gate = GATE[kind][path] if path else "|".join(GATE[kind].values())
            if path is None or gate != wanted_gate or source != rail or bulk != rail:
                raise LayoutError(f"{device.name}: expected {kind} d=OUTI|OUTQ g={wanted_gate} "
                                  f"s=b={rail}, got {' '.join(nodes)}")
        kinds[kind][path].append(device)
    for kind, paths in kinds.items():
        for path, members in paths.items():
            members.sort(key=lambda device: natural(device.name))
            if not members:
                raise LayoutError(f"{CELL} has no {kind} on path {path}")
    for path, members in kinds["rppd"].items():
        if len(members) != 1:
            raise LayoutError(f"{CELL} has {len(members)} feedback resistors on path {path}; expected one")
    return kinds


def microns(value):
    return f"{round(value * 1e6, 4):g}u"


def pcell_params(device):
    params = device.params
    if device.model == "rppd":
        return {"w": microns(params["w"]), "l": microns(params["l"]), "b": "0"}
    fingers = int(round(params.get("ng", 1)))
    finger = params["w"] / fingers * 1e9
    if finger < MIN_FINGER:
        raise LayoutError(f"{device.name}: finger width {finger:g} nm is under {MIN_FINGER / 1000:g} um, "
                          "too short for the three routing tracks drawn over each row")
    return {"w": microns(params["w"]), "l": microns(params["l"]), "ng": str(fingers)}


def column_order(first, second):
    """Devices of one row: a dummy, then first and second alternating instance by instance, then a dummy."""
    order = [("dummy", None)]
    for one, other in zip_longest(first, second):
        order += [("I", one)] if one is not None else []
        order += [("Q", other)] if other is not None else []
    return order + [("dummy", None)]


def row_variant(kind, members):
    variants = {tuple(sorted(pcell_params(device).items())) for device in members}
    if len(variants) != 1:
        raise LayoutError(f"the {kind} devices of {CELL} differ in size; the interdigitated row needs one size")
    return kind, dict(variants.pop())


# DRAWING HELPERS
def rect(box, layer, purpose="drawing"):
    box = np.asarray(box, dtype=int).reshape(2, 2)
    return Rect(xy=box, layer=[layer, purpose])


def via_template(name, size):
    return NativeInstanceTemplate(libname="lulgm", cellname=name, bbox=np.array([[-size, -size], [size, size]]))


VIA1 = via_template("via1", VIA // 2)
VIA2 = via_template("via2", VIA // 2)


def routing_grid(name, tracks, pitch, height, via, lane=RING_WIDTH // 2):
    """Metal2 tracks at the given heights and a Metal3 lane at lane in every pitch along x."""
    vertical = OneDimGrid(name=f"{name}_x", scope=[0, pitch], elements=[lane])
    horizontal = OneDimGrid(name=f"{name}_y", scope=[0, height], elements=tracks)
    count = len(tracks)
    return RoutingGrid(
        name=name, vgrid=vertical, hgrid=horizontal,
        vwidth=CircularMapping([STRAP_WIDTH]), hwidth=CircularMapping([TRACK_WIDTH] * count),
        vextension=CircularMapping([VIA // 2 + 55]), hextension=CircularMapping([VIA // 2 + 55] * count),
        vlayer=CircularMapping([["Metal3", "drawing"]], dtype=object),
        hlayer=CircularMapping([["Metal2", "drawing"]] * count, dtype=object),
        pin_vlayer=CircularMapping([["Metal3", "pin"]], dtype=object),
        pin_hlayer=CircularMapping([["Metal2", "pin"]] * count, dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via] * count], dtype=object), dtype=object),
        primary_grid="horizontal",
        xcolor=CircularMapping([None], dtype=object), ycolor=CircularMapping([None] * count, dtype=object),
        vextension0=CircularMapping([VIA // 2 + 55]), hextension0=CircularMapping([VIA // 2 + 55] * count),
    )


class Drawing:
    def __init__(self, cell=CELL):
        self.design = Design(name=cell, libname="lulgm")
        self.count = 0

    def add(self, item):
        if isinstance(item, (list, tuple, np.ndarray)):
            for one in item:
                self.add(one)
            return
        if item.name is None:
            self.count += 1
            item.name = f"{type(item).__name__.lower()}{self.count}"
        self.design.append(item)

    def via1(self, x, y):
        """Via1 with a Metal1 pad that is longer along y."""
        via = VIA1.generate()
        via.xy = np.array([x, y])
        self.add(via)

    def label(self, port, box, layer="Metal2"):
        self.add(rect(box, layer, "pin"))
        center = np.asarray(box).reshape(2, 2).mean(axis=0).astype(int)
        self.add(Text(xy=np.array([center, center]), layer=[layer, "text"], text=port))


def gate_strap(drawing, pins, above, tie_strip=None):
    """Poly bar across the fingers, a contact on each and a Metal1 bar; returns the Metal1 bar."""
    fingers = sorted((pin.xy for name, pin in pins.items() if name.startswith("g")), key=lambda xy: xy[0, 0])
    activ = pins["activ"].xy
    centers = [(xy[0, 0] + xy[1, 0]) // 2 for xy in fingers]
    if above:
        end = fingers[0][1, 1]
        poly, cont, metal = [[end + offset for offset in pair] for pair in ((0, POLY_BAR), CONTACT, METAL_BAR)]
    else:
        end = fingers[0][0, 1]
        poly, cont, metal = [[end - offset for offset in reversed(pair)] for pair in ((0, POLY_BAR), CONTACT, METAL_BAR)]
    drawing.add(rect([[centers[0] - 150, poly[0]], [centers[-1] + 150, poly[1]]], "GatPoly"))
    for x in centers:
        drawing.add(rect([[x - 80, cont[0]], [x + 80, cont[1]]], "Cont"))
    left = centers[0] - 130
    if tie_strip is not None:
        strip = tie_strip.xy
        left = strip[0, 0]
        edge = activ[1, 1] if above else activ[0, 1]
        drawing.add(rect([[strip[0, 0], min(edge, metal[0])], [strip[1, 0], max(edge, metal[1])]], "Metal1"))
    bar = np.array([[left, metal[0]], [centers[-1] + 130, metal[1]]])
    drawing.add(rect(bar, "Metal1"))
    return bar


def contact_margin(template):
    """Smallest distance along y from the Activ ends of a probed tap to its contacts."""
    activ = template.pins()["activ"].xy
    contacts = template.boxes("6/0")
    return min(min(box[1] for box in contacts) - activ[0, 1], activ[1, 1] - max(box[3] for box in contacts))


def ring_sides(ring_top, end_piece, cache, width=RING_WIDTH):
    """Ring top and side piece of a tap ring, raised until the side and end contacts keep Cnt.b."""
    end = kit.templates([end_piece], cache)[kit.variant_key(*end_piece)]
    for _ in range(3):
        side_piece = (end_piece[0], {"w": microns(width * 1e-9), "l": microns((ring_top - width) * 1e-9)})
        side = kit.templates([side_piece], cache)[kit.variant_key(*side_piece)]
        short = CONTACT_SPACE - contact_margin(end) - contact_margin(side)
        if short <= 0:
            return ring_top, side_piece
        # ptap1 centres its contacts along the strip, so a longer side moves its end contacts inwards by half as much
        ring_top = snap(ring_top + 2 * short + GRID)
    raise LayoutError(f"no side length of the guard ring near {ring_top / 1000:g} um keeps its corner contacts apart")


def ring_pieces(end_piece, side_piece, box, width, prefix):
    """The bottom, top, left and right tap pieces of a ring whose outer edge is box, (left, bottom, right, top)."""
    left, bottom, right, top = box
    return [(end_piece, left, bottom, f"{prefix}B"), (end_piece, left, top - width, f"{prefix}T"),
            (side_piece, left, bottom + width, f"{prefix}L"), (side_piece, right - width, bottom + width, f"{prefix}R")]


def draw_ring(drawing, pieces, box, width, cache):
    """The tap pieces placed, and Metal1 over the whole ring, since the PCells pull theirs back at a piece's ends."""
    templates = kit.templates([piece for piece, *_ in pieces], cache)
    for (pcell, params), x, y, name in pieces:
        instance = templates[kit.variant_key(pcell, params)].generate(name=name)
        instance.xy = np.array([x, y])
        drawing.add(instance)
    left, bottom, right, top = box
    inset = 80
    for side in ([[left, bottom], [right, bottom + width]], [[left, top - width], [right, top]],
                 [[left, bottom], [left + width, top]], [[right - width, bottom], [right, top]]):
        drawing.add(rect([[side[0][0] + inset, side[0][1] + inset], [side[1][0] - inset, side[1][1] - inset]], "Metal1"))


# GENERATOR
def build_lnta_pair(netlist, cache):
    """The laygo2 design of lnta_pair, its column order and its bounding box in nm."""
    kinds = devices(netlist)
    nmos_variant = row_variant("nmos", kinds["nmos"]["I"] + kinds["nmos"]["Q"])
    pmos_variant = row_variant("pmos", kinds["pmos"]["I"] + kinds["pmos"]["Q"])
    resistor_variants = {path: ("rppd", pcell_params(kinds["rppd"][path][0])) for path in "IQ"}
    nmos_order = column_order(kinds["nmos"]["I"], kinds["nmos"]["Q"])
    pmos_order = column_order(kinds["pmos"]["I"], kinds["pmos"]["Q"])
    if [role for role, _ in nmos_order] != [role for role, _ in pmos_order]:
        raise LayoutError(f"{CELL} needs as many pmos as nmos on each path to stack them in columns")

    # Templates
    row_templates = kit.templates([nmos_variant, pmos_variant], cache)
    nmos_template = row_templates[kit.variant_key(*nmos_variant)]
    pmos_template = row_templates[kit.variant_key(*pmos_variant)]
    pmos_height = int(np.ptp(pmos_template.pins()["activ"].xy[:, 1]))
    nmos_height = int(np.ptp(nmos_template.pins()["activ"].xy[:, 1]))
    # A square piece of the well ring stands for its sides in the column pitch
    tap_variant = ("ntap1", {"w": microns(TAP_WIDTH * 1e-9), "l": microns(TAP_WIDTH * 1e-9)})
    resistor_templates = kit.templates(list(resistor_variants.values()), cache)
    tap_template = kit.templates([tap_variant], cache)[kit.variant_key(*tap_variant)]

    # Columns: ring, resistor I, ntap, dummy, devices, dummy, ntap, resistor Q, ring
    widest = max(int(np.ptp(template.bbox()[:, 0])) for template in
                 [nmos_template, pmos_template, tap_template, *resistor_templates.values()])
    pitch = 20 * math.ceil((widest + COLUMN_SPACE) / 20)
    devices_at = list(range(3, 3 + len(nmos_order)))
    columns = 3 + len(nmos_order) + 3
    ring_left, ring_right = 0, columns - 1
    resistor_column = {"I": 1, "Q": columns - 2}
    tap_columns = (2, columns - 3)

    # Rows, from the bottom of the ring
    feedback = {path: resistor_templates[kit.variant_key(*variant)] for path, variant in resistor_variants.items()}
    minus = {path: int(template.pins()["minus"].xy[:, 1].mean()) for path, template in feedback.items()}
    plus = {path: int(template.pins()["plus"].xy[:, 1].mean()) for path, template in feedback.items()}
    below = {path: minus[path] - int(template.bbox()[0, 1]) for path, template in feedback.items()}
    depth = max(GATE_TRACKS[1] + TRACK_WIDTH // 2,
                *(offset + below[path] for offset, path in zip(GATE_TRACKS, "IQ")))
    nmos_y = snap(RING_WIDTH + RING_CLEARANCE + depth)
    pmos_y = nmos_y + nmos_height + ROW_SPACE
    tracks = {}
    for index, net in enumerate(["VSS", "OUTI", "OUTQ"]):
        tracks[net] = snap(nmos_y + nmos_height * (2 * index + 1) / 6)
        tracks[f"P{net}"] = snap(pmos_y + pmos_height * (2 * index + 1) / 6)
    tracks["VDD"] = tracks.pop("PVSS")
    for index, path in enumerate("IQ"):
        tracks[GATE["nmos"][path]] = nmos_y - GATE_TRACKS[index]
        tracks[GATE["pmos"][path]] = pmos_y + pmos_height + GATE_TRACKS[index]
    # Each feedback resistor stands on its own nmos gate track, so the two sit at different heights
    resistor_y = {path: tracks[GATE["nmos"][path]] - minus[path] for path in "IQ"}
    for path in "IQ":
        tracks[f"R{path}"] = resistor_y[path] + plus[path]
    resistor_top = max(resistor_y[path] + int(feedback[path].bbox()[1, 1]) for path in "IQ")
    # Well ring, its bottom under the pmos row and its top above the pmos gate tracks
    well_bottom = pmos_y - WELL_TAP_GAP - TAP_WIDTH
    well_end = ("ntap1", {"w": microns(((tap_columns[1] - tap_columns[0]) * pitch + TAP_WIDTH) * 1e-9),
                          "l": microns(TAP_WIDTH * 1e-9)})
    gate_top = max(tracks[net] for net in GATE["pmos"].values()) + TRACK_WIDTH // 2
    well_ring_top, well_side = ring_sides(snap(gate_top + WELL_TAP_GAP - well_bottom), well_end, cache, TAP_WIDTH)
    well_top = well_bottom + well_ring_top + TAP_WIDTH
    inner_top = max(gate_top, resistor_top, well_top + WELL_TAP_ENCLOSURE)
    ring_length = (columns - 1) * pitch + RING_WIDTH
    end_piece = ("ptap1", {"w": microns(ring_length * 1e-9), "l": microns(RING_WIDTH * 1e-9)})
    ring_top, side_piece = ring_sides(snap(inner_top + RING_CLEARANCE), end_piece, cache)
    height = ring_top + RING_WIDTH

    # The two resistor heads may share a height; no other tracks may
    heights = sorted(set(tracks.values()))
    if len({value for net, value in tracks.items() if net not in ("RI", "RQ")}) != len(tracks) - 2:
        raise LayoutError("two routing tracks of lnta_pair fall on one height")
    row = {net: heights.index(value) for net, value in tracks.items()}
    metal23 = routing_grid("metal23", heights, pitch, height, VIA2)
    placement = PlacementGrid(name="columns", vgrid=OneDimGrid(name="columns_x", scope=[0, pitch], elements=[0]),
                              hgrid=OneDimGrid(name="columns_y", scope=[0, height], elements=[0]))
    drawing = Drawing()

    def center(column):
        return int(placement[column, 0][0]) + RING_WIDTH // 2

    def place(template, column, y, name):
        instance = template.generate(name=name)
        activ = template.bbox() if "activ" not in template.pins() else template.pins()["activ"].xy
        instance.xy = np.array([snap(center(column) - activ[:, 0].mean()), y])
        drawing.add(instance)
        return instance

    def wire(net, first, last):
        drawing.add(metal23.route(mn=[[first, row[net]], [last, row[net]]], via_tag=[False, False]))

    def on_track(net, x):
        drawing.via1(x, tracks[net])

    # Devices
    order, tie_strips = [], []
    for column, (role, nmos), (_, pmos) in zip(devices_at, nmos_order, pmos_order):
        order.append("D" if role == "dummy" else role)
        lower = place(nmos_template, column, nmos_y, nmos.name if nmos else f"XDUMMYN{column}")
        upper = place(pmos_template, column, pmos_y - int(pmos_template.pins()["activ"].xy[0, 1]),
                      pmos.name if pmos else f"XDUMMYP{column}")
        for instance, kind, rail, above in ((lower, "nmos", "VSS", False), (upper, "pmos", "VDD", True)):
            pins = instance.pins
            strips = sorted((pin for key, pin in pins.items() if key.startswith("sd")), key=lambda pin: pin.xy[0, 0])
            bar = gate_strap(drawing, pins, above, strips[0] if role == "dummy" else None)
            for index, strip in enumerate(strips):
                net = rail if role == "dummy" or index % 2 == 0 else OUTPUT[role]
                if net == "VDD":
                    tie_strips.append((int(strip.xy[0, 0]), int(strip.xy[1, 0])))
                track = net if (rail == "VSS" or net == "VDD") else f"P{net}"
                on_track(track, int(strip.xy[:, 0].mean()))
            if role == "dummy":
                continue
            gate_x = int(bar[:, 0].mean())
            gate_net = GATE[kind][role]
            if above:
                span = (bar[0, 1], tracks[gate_net] + VIA_PAD[1] // 2)
            else:
                span = (tracks[gate_net] - VIA_PAD[1] // 2, bar[1, 1])
            drawing.add(rect([[gate_x - VIA_PAD[0] // 2, span[0]], [gate_x + VIA_PAD[0] // 2, span[1]]], "Metal1"))
            on_track(gate_net, gate_x)
        if role != "dummy":
            drawing.add(metal23.route(mn=[[column, row[OUTPUT[role]]], [column, row["P" + OUTPUT[role]]]],
                                      via_tag=[True, True]))

    # Feedback resistors
    for path, template in feedback.items():
        column = resistor_column[path]
        place(template, column, resistor_y[path], kinds["rppd"][path][0].name)
        x = center(column)
        on_track(GATE["nmos"][path], x)
        on_track(f"R{path}", x)
        top = tracks[f"R{path}"]
        drawing.add(rect([[x - 200, top - 200], [x + 200, top + 200]], "Metal2"))
        drawing.add(metal23.route(mn=[[column, row[f"R{path}"]], [column, row[OUTPUT[path]]]], via_tag=[True, True]))

    # Wells and taps
    # LU.a wants every pmos within 20 um of a well tie, and the guard-ring rule a closed n+ ring around the row
    well_left, well_right = center(tap_columns[0]) - TAP_WIDTH // 2, center(tap_columns[1]) + TAP_WIDTH // 2
    well_box = (well_left, well_bottom, well_right, well_top)
    draw_ring(drawing, ring_pieces(well_end, well_side, well_box, TAP_WIDTH, "XNTAP"), well_box, TAP_WIDTH, cache)
    for column in tap_columns:
        on_track("VDD", center(column))
    for x0, x1 in tie_strips:
        drawing.add(rect([[x0, well_bottom + TAP_WIDTH // 2], [x1, pmos_y]], "Metal1"))
    drawing.add(rect([[well_left - WELL_TAP_ENCLOSURE, well_bottom - WELL_TAP_ENCLOSURE],
                      [well_right + WELL_TAP_ENCLOSURE, well_top + WELL_TAP_ENCLOSURE]], "NWell"))

    # Guard ring
    left, right = center(ring_left) - RING_WIDTH // 2, center(ring_right) + RING_WIDTH // 2
    ring_box = (left, 0, right, height)
    draw_ring(drawing, ring_pieces(end_piece, side_piece, ring_box, RING_WIDTH, "XRING"), ring_box, RING_WIDTH, cache)
    for column in (ring_left, ring_right):
        on_track("VSS", center(column))

    # Tracks
    first, last = devices_at[0], devices_at[-1]
    wire("VSS", ring_left, ring_right)
    # I nets run from the left resistor, Q nets from the right one, each over the whole device row
    for net in ("OUTI", "GNI"):
        wire(net, resistor_column["I"], last)
    for net in ("OUTQ", "GNQ"):
        wire(net, first, resistor_column["Q"])
    for net in ("POUTI", "POUTQ", "PGI", "PGQ"):
        wire(net, first, last)
    wire("VDD", tap_columns[0], tap_columns[1])

    # Ports
    middle = (center(first) + center(last)) // 2
    half = TRACK_WIDTH // 2
    for port, x in (("VSS", middle), ("VDD", middle),
                    ("OUTI", center(first + 1) + pitch // 2), ("OUTQ", center(last - 1) - pitch // 2),
                    ("GNI", middle - pitch // 2), ("GNQ", middle + pitch // 2),
                    ("PGI", middle - pitch // 2), ("PGQ", middle + pitch // 2)):
        drawing.label(port, [[x - 500, tracks[port] - half], [x + 500, tracks[port] + half]])
    return drawing.design, order, (left, 0, right, height)
