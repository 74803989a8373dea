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
ROW_SPACE = 2400          # nmos Activ to pmos Activ, with an ntap1 strip between
WELL_TAP_GAP = 500        # ntap1 strip to pmos Activ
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


def routing_grid(name, tracks, pitch, height, via):
    vertical = OneDimGrid(name=f"{name}_x", scope=[0, pitch], elements=[RING_WIDTH // 2])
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
    def __init__(self):
        self.design = Design(name=CELL, libname="lulgm")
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


def ring_sides(ring_top, end_piece, cache):
    """Ring top and side piece of the guard ring, raised until the side and end contacts keep Cnt.b."""
    end = kit.templates([end_piece], cache)[kit.variant_key(*end_piece)]
    for _ in range(3):
        side_piece = ("ptap1", {"w": microns(RING_WIDTH * 1e-9), "l": microns((ring_top - RING_WIDTH) * 1e-9)})
        side = kit.templates([side_piece], cache)[kit.variant_key(*side_piece)]
        short = CONTACT_SPACE - contact_margin(end) - contact_margin(side)
        if short <= 0:
            return ring_top, side_piece
        # ptap1 centres its contacts along the strip, so a longer side moves its end contacts inwards by half as much
        ring_top = snap(ring_top + 2 * short + GRID)
    raise LayoutError(f"no side length of the guard ring near {ring_top / 1000:g} um keeps its corner contacts apart")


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
    # The end taps reach down to the strip under the pmos row: nBuLay pieces closer than NBL.b must merge
    tap_variant = ("ntap1", {"w": microns(TAP_WIDTH * 1e-9), "l": microns((pmos_height + WELL_TAP_GAP) * 1e-9)})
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
    inner_top = max(tracks["PGQ"] + TRACK_WIDTH // 2, resistor_top, pmos_y + pmos_height + NWELL_OVERLAP)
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
    order, tie_strips, end_taps = [], [], []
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
    for column in tap_columns:
        tap = place(tap_template, column, pmos_y - WELL_TAP_GAP, f"XNTAP{column}")
        on_track("VDD", center(column))
        end_taps.append(tap.pins["tap"].xy)
    # LU.a wants every pmos within 20 um of a well tie, so a strip runs under the whole row
    strip_left, strip_right = center(tap_columns[0]) - TAP_WIDTH // 2, center(tap_columns[1]) + TAP_WIDTH // 2
    strip_y = pmos_y - WELL_TAP_GAP - TAP_WIDTH
    strip_variant = ("ntap1", {"w": microns((strip_right - strip_left) * 1e-9), "l": microns(TAP_WIDTH * 1e-9)})
    strip = kit.templates([strip_variant], cache)[kit.variant_key(*strip_variant)].generate(name="XNTAPROW")
    strip.xy = np.array([strip_left, strip_y])
    drawing.add(strip)
    strip_top = int(strip.pins["tap"].xy[1, 1])
    for tap in end_taps:
        drawing.add(rect([[tap[0, 0], strip_top - 200], [tap[1, 0], tap[0, 1] + 200]], "Metal1"))
    for x0, x1 in tie_strips:
        drawing.add(rect([[x0, strip_top - 200], [x1, pmos_y]], "Metal1"))
    drawing.add(rect([[strip_left - 240, strip_y - 240], [strip_right + 240, pmos_y + pmos_height + NWELL_OVERLAP]], "NWell"))

    # Guard ring
    left, right = center(ring_left) - RING_WIDTH // 2, center(ring_right) + RING_WIDTH // 2
    pieces = [(end_piece, left, 0, "XRINGB"), (end_piece, left, ring_top, "XRINGT"),
              (side_piece, left, RING_WIDTH, "XRINGL"), (side_piece, right - RING_WIDTH, RING_WIDTH, "XRINGR")]
    ring_templates = kit.templates([end_piece, side_piece], cache)
    for (pcell, params), x, y, name in pieces:
        instance = ring_templates[kit.variant_key(pcell, params)].generate(name=name)
        instance.xy = np.array([x, y])
        drawing.add(instance)
    inset = 80
    for box in ([[left, 0], [right, RING_WIDTH]], [[left, ring_top], [right, height]],
                [[left, 0], [left + RING_WIDTH, height]], [[right - RING_WIDTH, 0], [right, height]]):
        drawing.add(rect([[box[0][0] + inset, box[0][1] + inset], [box[1][0] - inset, box[1][1] - inset]], "Metal1"))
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
