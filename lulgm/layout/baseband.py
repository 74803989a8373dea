import math

import numpy as np

from . import kit
from .lnta_pair import (COLUMN_SPACE, GATE_TRACKS, GRID, RING_CLEARANCE, RING_WIDTH, TRACK_WIDTH, VIA2, VIA_PAD,
                        Drawing, draw_ring, gate_strap, microns, natural, pcell_params, rect, ring_pieces, ring_sides,
                        routing_grid, snap)
from .netlist import LayoutError, read_subcircuit

CELL = "baseband"
BRANCHES = ("IP", "IN", "QP", "QN")
MIXER = {"IP": "OUTI", "IN": "OUTI", "QP": "OUTQ", "QN": "OUTQ"}
LO = {branch: f"LO{branch}" for branch in BRANCHES}
SOURCE = {branch: f"X{branch}" for branch in BRANCHES}
OUTPUT = {"IP": "IOUTP", "IN": "IOUTN", "QP": "QOUTP", "QN": "QOUTN"}
PORTS = ["OUTI", "OUTQ", *LO.values(), *SOURCE.values(), *OUTPUT.values(), "VCG", "VBN", "VDD", "VSS"]
ROLES = {"switch": "mixer switch", "cg": "common-gate device", "sink": "sink"}
NMOS = "sg13_lv_nmos"
RESISTOR = "rppd"
DUMMY = "D"

# Rules of thumb in nm, all above the kit's minimum
ROW_GAP = 500             # a row's outer track to the Activ of the row below
METAL_SPACE = 210         # M2.b and M3.b
LOAD_TRACK_PITCH = 560
HEAD_GAP = 700            # resistor head to its first track, room for the stacked via pad
HEAD_PAD = 400            # Metal2 under a via stack on a resistor head, M2.d
LINK_SPACE = 600          # ends of two links on one track


def expected_nodes(role, branch):
    return {"switch": (MIXER[branch], LO[branch], SOURCE[branch], "VSS"),
            "cg": (OUTPUT[branch], "VCG", SOURCE[branch], "VSS"),
            "sink": (SOURCE[branch], "VBN", "VSS", "VSS")}[role]


def described(role, branch):
    drain, gate, source, bulk = expected_nodes(role, branch)
    return f"the {ROLES[role]} of {branch}: d={drain} g={gate} s={source} b={bulk}"


# NETLIST
def classify(device):
    """(role, branch) of an nmos of the cell, from the expected nodes that it matches best."""
    if len(device.nodes) != 4:
        raise LayoutError(f"{device.name}: expected d g s b, got {' '.join(device.nodes)}")
    scores = {}
    for role in ROLES:
        for branch in BRANCHES:
            scores[role, branch] = sum(a == b for a, b in zip(device.nodes, expected_nodes(role, branch)))
    best = max(scores.values())
    nearest = [key for key, score in scores.items() if score == best]
    got = " ".join(device.nodes)
    if len(nearest) > 1:
        raise LayoutError(f"{device.name}: {got} is none of " + "; ".join(described(*key) for key in nearest))
    role, branch = nearest[0]
    if tuple(device.nodes) != expected_nodes(role, branch):
        raise LayoutError(f"{device.name}: expected {described(role, branch)}, got {got}")
    return role, branch


def load_strings(resistors, ports):
    """Each branch's rppd units in series from VDD to its output, VDD end first."""
    for device in resistors:
        if len(device.nodes) != 3 or device.nodes[2] != "VSS":
            raise LayoutError(f"{device.name}: expected an rppd of a load string over VSS, got {' '.join(device.nodes)}")
    remaining = list(resistors)
    strings = {}
    for branch in BRANCHES:
        net, chain = OUTPUT[branch], []
        while net != "VDD":
            touching = [device for device in remaining if net in device.nodes[:2]]
            after = f" after {chain[-1].name}" if chain else ""
            if not touching:
                raise LayoutError(f"the load string of {branch} ends at {net}{after}; expected it to reach VDD")
            if len(touching) > 1:
                raise LayoutError(f"the load string of {branch} forks at {net}{after} into "
                                  + " ".join(device.name for device in touching))
            device = touching[0]
            remaining.remove(device)
            chain.append(device)
            first, second = device.nodes[:2]
            net = second if first == net else first
            if net in ports and net != "VDD":
                raise LayoutError(f"{device.name}: the load string of {branch} runs to port {net}; "
                                  f"expected it to end on VDD")
        strings[branch] = chain[::-1]
    if remaining:
        raise LayoutError(" ".join(device.name for device in remaining)
                          + ": rppd outside the load strings from VDD to " + ", ".join(OUTPUT.values()))
    return strings


def devices(netlist):
    """{"switch": {branch: [...]}, "cg": ..., "sink": ..., "load": {branch: [units from VDD to the output]}}."""
    ports, found = read_subcircuit(netlist, CELL)
    if missing := [port for port in PORTS if port not in ports]:
        raise LayoutError(f"{CELL} in {netlist} lacks the ports {' '.join(missing)}")
    kinds = {role: {branch: [] for branch in BRANCHES} for role in ROLES}
    resistors = []
    for device in found:
        if device.model == RESISTOR:
            resistors.append(device)
        elif device.model == NMOS:
            role, branch = classify(device)
            kinds[role][branch].append(device)
        else:
            raise LayoutError(f"{device.name}: no layout for model {device.model} in {CELL}")
    for role, branches in kinds.items():
        for branch, members in branches.items():
            members.sort(key=lambda device: natural(device.name))
            if not members:
                raise LayoutError(f"{CELL} has no {ROLES[role]} on branch {branch}; expected {described(role, branch)}")
    for role in ("switch", "sink"):
        for branch, members in kinds[role].items():
            if len(members) != 1:
                raise LayoutError(f"{CELL} has {len(members)} {ROLES[role]}s on branch {branch} "
                                  f"({' '.join(device.name for device in members)}); the layout places one")
    kinds["load"] = load_strings(resistors, ports)
    return kinds


# ROW ORDERS
def centroid_order(members, row):
    """IP IN QP QN QN QP IN IP, once for each pair of instances a branch, between two dummies."""
    counts = {branch: len(members[branch]) for branch in BRANCHES}
    if len(set(counts.values())) != 1 or counts["IP"] % 2:
        raise LayoutError(f"the {row} row needs the same even count on each branch for its common centroid; got "
                          + ", ".join(f"{branch} {count}" for branch, count in counts.items()))
    pattern = list(BRANCHES) + list(BRANCHES[::-1])
    queues = {branch: list(members[branch]) for branch in BRANCHES}
    order = [(branch, queues[branch].pop(0)) for branch in pattern * (counts["IP"] // 2)]
    return [(DUMMY, None), *order, (DUMMY, None)]


def mirrored_order(members):
    """I on the left and Q on the right, each branch at the mirror place of its partner: IP IN QN QP."""
    return [(branch, members[branch][0]) for branch in ("IP", "IN", "QN", "QP")]


def row_variant(row, members):
    variants = {(device.model, tuple(sorted(pcell_params(device).items()))) for device in members}
    if len(variants) != 1:
        raise LayoutError(f"the {row} devices of {CELL} differ in size; one row needs one size: "
                          + ", ".join(f"{device.name} {device.params}" for device in members))
    model, params = variants.pop()
    return ("nmos" if model == NMOS else "rppd"), dict(params)


def labels(order):
    return [branch for branch, _ in order]


# DRAWING HELPERS
def pack(intervals):
    """Track index of each (x0, x1, key), lowest first, so that no two on one track come closer than LINK_SPACE."""
    ends, found = [], {}
    for x0, x1, key in sorted(intervals):
        for index, end in enumerate(ends):
            if x0 - end >= LINK_SPACE:
                ends[index] = x1
                found[key] = index
                break
        else:
            ends.append(x1)
            found[key] = len(ends) - 1
    return found, len(ends)


def pitch_of(template):
    return 20 * math.ceil((int(np.ptp(template.bbox()[:, 0])) + COLUMN_SPACE) / 20)


def strips_of(instance):
    return sorted((pin for key, pin in instance.pins.items() if key.startswith("sd")), key=lambda pin: pin.xy[0, 0])


def middle(box):
    return int(np.asarray(box)[:, 0].mean())


# GENERATOR
def build_baseband(netlist, cache):
    """The laygo2 design of baseband, each row's order from the lnta_pair edge up, and its bounding box in nm."""
    kinds = devices(netlist)
    orders = {"switch": mirrored_order(kinds["switch"]),
              "sink": [(DUMMY, None), *mirrored_order(kinds["sink"]), (DUMMY, None)],
              "cg": centroid_order(kinds["cg"], "common-gate"),
              "rl": centroid_order(kinds["load"], "load")}
    variants = {row: row_variant(row, [device for _, device in order if device is not None])
                for row, order in orders.items()}
    found = kit.templates(list(variants.values()), cache)
    template = {row: found[kit.variant_key(*variant)] for row, variant in variants.items()}
    activ = {row: template[row].pins()["activ"].xy for row in ("switch", "sink", "cg")}
    tall = {row: int(np.ptp(box[:, 1])) for row, box in activ.items()}

    # Columns, about the cell's axis
    pitch = {row: pitch_of(template[row]) for row in ("sink", "cg", "rl")}
    offsets = {row: [int((index - (len(orders[row]) - 1) / 2) * pitch[row]) for index in range(len(orders[row]))]
               for row in pitch}
    half_widths = {row: offsets[row][-1] + int(np.ptp(template[row].bbox()[:, 0])) // 2 for row in pitch}
    half = snap(max(half_widths.values()) + RING_CLEARANCE + RING_WIDTH)
    width = 2 * half
    x_of = {row: [half + offset for offset in offsets[row]] for row in offsets}
    # Each switch stands under its own sink, so one Metal3 lane joins switch, sink and common-gate sources
    sink_x = {branch: x for (branch, _), x in zip(orders["sink"], x_of["sink"]) if branch != DUMMY}
    x_of["switch"] = [sink_x[branch] for branch, _ in orders["switch"]]

    # Rows, from the bottom of the ring
    tracks = {}
    switch_y = snap(RING_WIDTH + RING_CLEARANCE + TRACK_WIDTH // 2 + GATE_TRACKS[1])
    # LO tracks, P inner and N outer
    for branch in BRANCHES:
        tracks[LO[branch]] = switch_y - GATE_TRACKS[0 if branch.endswith("P") else 1]
    tracks["switch drain"] = snap(switch_y + tall["switch"] / 4)
    tracks["switch source"] = snap(switch_y + 3 * tall["switch"] / 4)
    sink_y = switch_y + tall["switch"] + ROW_GAP + TRACK_WIDTH // 2 + GATE_TRACKS[0]
    tracks["VBN"] = sink_y - GATE_TRACKS[0]
    tracks["sink VSS"] = snap(sink_y + tall["sink"] / 4)
    tracks["sink drain"] = snap(sink_y + 3 * tall["sink"] / 4)
    cg_y = sink_y + tall["sink"] + ROW_GAP + TRACK_WIDTH // 2 + GATE_TRACKS[0]
    tracks["VCG"] = cg_y - GATE_TRACKS[0]
    # Sources lie below the row's VSS track and outputs above it, so lanes from below and above never meet
    cg_nets = [*SOURCE.values(), "VSS", *OUTPUT.values()]
    cg_pitch = tall["cg"] / len(cg_nets)
    if cg_pitch < TRACK_WIDTH + METAL_SPACE:
        raise LayoutError(f"the common-gate fingers of {tall['cg']} nm hold no {len(cg_nets)} tracks; "
                          f"they need {len(cg_nets) * (TRACK_WIDTH + METAL_SPACE)} nm")
    for index, net in enumerate(cg_nets):
        tracks[f"cg {net}"] = snap(cg_y + cg_pitch * (index + 0.5))
    cg_top = cg_y + tall["cg"]

    # Load strings: chain units alternate their linked heads, top and bottom, from VDD to the output
    rl_positions = {branch: [] for branch in BRANCHES}
    for (branch, _), x in zip(orders["rl"], x_of["rl"]):
        if branch != DUMMY:
            rl_positions[branch].append(x)
    links = {"top": [], "bottom": [(x_of["rl"][0], x_of["rl"][-1], "VDD")]}
    for branch, places in rl_positions.items():
        for step in range(len(places) - 1):
            side = "top" if step % 2 == 0 else "bottom"
            links[side].append((places[step], places[step + 1], f"{branch}{step + 1}"))
    packed = {side: pack(intervals) for side, intervals in links.items()}
    load = template["rl"]
    minus = int(load.pins()["minus"].xy[:, 1].mean())
    plus = int(load.pins()["plus"].xy[:, 1].mean())
    bottom_count = packed["bottom"][1]
    rl_y = snap(cg_top + ROW_GAP + TRACK_WIDTH // 2 + (bottom_count - 1) * LOAD_TRACK_PITCH + HEAD_GAP - minus)
    heads = {"bottom": rl_y + minus, "top": rl_y + plus}
    link_y = {}
    for side, (found_tracks, _) in packed.items():
        sign = 1 if side == "top" else -1
        for key, index in found_tracks.items():
            link_y[side, key] = heads[side] + sign * (HEAD_GAP + index * LOAD_TRACK_PITCH)
    inner_top = max(max(y for (side, _), y in link_y.items() if side == "top") + TRACK_WIDTH // 2,
                    rl_y + int(load.bbox()[1, 1]))
    end_piece = ("ptap1", {"w": microns(width * 1e-9), "l": microns(RING_WIDTH * 1e-9)})
    ring_top, side_piece = ring_sides(snap(inner_top + RING_CLEARANCE), end_piece, cache)
    height = ring_top + RING_WIDTH

    heights = sorted({*tracks.values(), *link_y.values(), heads["bottom"]})
    row = {y: index for index, y in enumerate(heights)}
    grid = routing_grid("metal23", heights, GRID, height, VIA2, lane=0)
    drawing = Drawing(CELL)

    def place(kind, x, y, name):
        instance = template[kind].generate(name=name)
        box = template[kind].pins()["activ"].xy if kind != "rl" else template[kind].bbox()
        instance.xy = np.array([snap(x - box[:, 0].mean()), y - int(box[0, 1]) if kind != "rl" else y])
        drawing.add(instance)
        return instance

    def wire(y, x0, x1):
        drawing.add(grid.route(mn=[[x0 // GRID, row[y]], [x1 // GRID, row[y]]], via_tag=[False, False]))

    def lane(x, *ys):
        drawing.add(grid.route(mn=[[x // GRID, row[y]] for y in ys], via_tag=[True] * len(ys)))

    def gate_to(bar, y):
        x = middle(bar)
        drawing.add(rect([[x - VIA_PAD[0] // 2, y - VIA_PAD[1] // 2], [x + VIA_PAD[0] // 2, bar[1, 1]]], "Metal1"))
        drawing.via1(x, y)

    def mos_row(kind, y, nets):
        """Each device of the row with its gate strap below, its strips on the tracks that nets(branch, index) names."""
        placed = []
        for column, ((branch, device), x) in enumerate(zip(orders[kind], x_of[kind])):
            instance = place(kind, x, y, device.name if device else f"XDUMMY{kind.upper()}{column}")
            strips = strips_of(instance)
            bar = gate_strap(drawing, instance.pins, False, strips[0] if branch == DUMMY else None)
            for index, strip in enumerate(strips):
                drawing.via1(middle(strip.xy), tracks[nets(branch, index)])
            placed.append((branch, x, strips, bar))
        return placed

    # Switches
    switches = mos_row("switch", switch_y, lambda branch, index: "switch source" if index % 2 == 0 else "switch drain")
    drains = {"OUTI": [], "OUTQ": []}
    for branch, x, strips, bar in switches:
        wire(tracks["switch source"], middle(strips[0].xy), middle(strips[-1].xy))
        drains[MIXER[branch]] += [middle(strip.xy) for strip in strips[1::2]]
        gate_to(bar, tracks[LO[branch]])
        edge = TRACK_WIDTH // 2 if MIXER[branch] == "OUTI" else width - TRACK_WIDTH // 2
        wire(tracks[LO[branch]], min(edge, middle(bar)), max(edge, middle(bar)))
    for net, xs in drains.items():
        wire(tracks["switch drain"], min(xs), max(xs))

    # Sinks
    sinks = mos_row("sink", sink_y, lambda branch, index: "sink drain" if branch != DUMMY and index % 2 else "sink VSS")
    for branch, x, strips, bar in sinks:
        if branch != DUMMY:
            wire(tracks["sink drain"], middle(strips[1].xy), middle(strips[-2].xy))
            gate_to(bar, tracks["VBN"])
    wire(tracks["VBN"], x_of["sink"][0], x_of["sink"][-1])

    # Common-gate devices
    def cg_net(branch, index):
        if branch == DUMMY:
            return "cg VSS"
        return f"cg {SOURCE[branch] if index % 2 == 0 else OUTPUT[branch]}"

    cgs = mos_row("cg", cg_y, cg_net)
    for branch, x, strips, bar in cgs:
        if branch != DUMMY:
            gate_to(bar, tracks["VCG"])
    wire(tracks["VCG"], x_of["cg"][0], x_of["cg"][-1])

    # Loads
    ends = {}
    for column, ((branch, device), x) in enumerate(zip(orders["rl"], x_of["rl"])):
        instance = place("rl", x, rl_y, device.name if device else f"XDUMMYRL{column}")
        ends[column] = {side: instance.pins[pin].xy for side, pin in (("bottom", "minus"), ("top", "plus"))}
    ring_metal = (RING_WIDTH // 2, width - RING_WIDTH // 2)
    for column in (0, len(orders["rl"]) - 1):
        # Both heads of an end dummy run to the ring, so that all three of its terminals are VSS
        for head in ends[column].values():
            left, right = (ring_metal[0], head[1, 0]) if column == 0 else (head[0, 0], ring_metal[1])
            drawing.add(rect([[left, head[0, 1]], [right, head[1, 1]]], "Metal1"))

    def head_to(x, side, y):
        head = heads[side]
        low, high = (y - VIA_PAD[1] // 2, head) if side == "bottom" else (head, y + VIA_PAD[1] // 2)
        drawing.add(rect([[x - VIA_PAD[0] // 2, low], [x + VIA_PAD[0] // 2, high]], "Metal1"))
        drawing.via1(x, y)

    for side, intervals in links.items():
        for x0, x1, key in intervals:
            y = link_y[side, key]
            wire(y, x0, x1)
            for x in ([x0, x1] if key != "VDD" else [places[0] for places in rl_positions.values()]):
                head_to(x, side, y)
    cg_span = [min(middle(strip.xy) for _, _, strips, _ in cgs for strip in strips),
               max(middle(strip.xy) for _, _, strips, _ in cgs for strip in strips)]
    for branch, places in rl_positions.items():
        x = places[-1]
        drawing.via1(x, heads["bottom"])
        drawing.add(rect([[x - HEAD_PAD // 2, heads["bottom"] - HEAD_PAD // 2],
                          [x + HEAD_PAD // 2, heads["bottom"] + HEAD_PAD // 2]], "Metal2"))
        lane(x, heads["bottom"], tracks[f"cg {OUTPUT[branch]}"])
        cg_span = [min(cg_span[0], x), max(cg_span[1], x)]

    # Branch sources, from the switch through the sink to the common-gate track
    for branch, x in sink_x.items():
        lane(x, tracks["switch source"], tracks["sink drain"], tracks[f"cg {SOURCE[branch]}"])
        cg_span = [min(cg_span[0], x), max(cg_span[1], x)]
    for net in [*SOURCE.values(), *OUTPUT.values()]:
        wire(tracks[f"cg {net}"], *cg_span)

    # Guard ring
    ring_box = (0, 0, width, height)
    pieces = ring_pieces(end_piece, side_piece, ring_box, RING_WIDTH, "XRING")
    draw_ring(drawing, pieces, ring_box, RING_WIDTH, cache)
    for name in ("sink VSS", "cg VSS"):
        wire(tracks[name], RING_WIDTH // 2, width - RING_WIDTH // 2)
        for x in (RING_WIDTH // 2, width - RING_WIDTH // 2):
            drawing.via1(x, tracks[name])

    # Ports
    half_track = TRACK_WIDTH // 2

    def label(port, x, y):
        drawing.label(port, [[x - 500, y - half_track], [x + 500, y + half_track]])

    for net, xs in drains.items():
        label(net, (min(xs) + max(xs)) // 2, tracks["switch drain"])
    for branch in BRANCHES:
        x = RING_WIDTH + 1000 if MIXER[branch] == "OUTI" else width - RING_WIDTH - 1000
        label(LO[branch], x, tracks[LO[branch]])
    for net in [*SOURCE.values(), *OUTPUT.values()]:
        label(net, half, tracks[f"cg {net}"])
    label("VSS", half, tracks["cg VSS"])
    label("VCG", half, tracks["VCG"])
    label("VBN", half, tracks["VBN"])
    label("VDD", half, link_y["bottom", "VDD"])
    rows = {row: labels(orders[row]) for row in ("switch", "sink", "cg", "rl")}
    return drawing.design, rows, (0, 0, width, height)
