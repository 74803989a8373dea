import hashlib
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from . import design, headroom, predict, spice, tables

ROOT = Path(__file__).resolve().parent.parent

# The tool's own sizing choices. The LNTA pmos keeps the hand point's width over the nmos width, the
# common-gate device runs at the hand point's gm/ID, and fingers stay near the 5 um the tables hold for.
SETTINGS = {
    "pmos_over_nmos": 0.75,
    "cg_gm_id": 24.0,
    "cg_gmb_over_gm": 0.10,
    "finger_um": 5.0,
    "sink_finger_um": 2.0,
    "rppd_w": 1.0,
    "rl_segments": 4,
    "cap_unit_um": 20.0,
}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Variables:
    """The paper's design variables at tt, with the nmos gm/ID that turns gm into a current."""
    gm: float
    gm_id: float
    rf: float
    rsw: float
    r_tia: float
    rl: float
    c1: float
    cm: float
    lbw: float


UNITS = {"gm": ("mS", 1e3), "gm_id": ("1/V", 1.0), "rf": ("ohm", 1.0), "rsw": ("ohm", 1.0), "r_tia": ("ohm", 1.0),
         "rl": ("kohm", 1e-3), "c1": ("pF", 1e12), "cm": ("pF", 1e12), "lbw": ("nH", 1e9)}


@dataclass(frozen=True)
class Reference:
    """A design point as built: its sizes with the currents that an operating point at tt found in it."""
    point: design.Design
    sizes: predict.Sizes


# OPERATING POINT OF A NETLIST

def currents_deck(netlist):
    found = headroom.instances(netlist)
    groups = {"MP1": "lnta", "MBIP": "tia", "MRF": "feed"}
    lines = ["* bias currents", f".include {Path(netlist).resolve()}", "VDD VDD 0 {vdd}",
             "XDUT RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD 0 rxfe",
             *(f"V{name} {name} 0 {{{level}*vdd}}" for name, level in headroom.PHASES["I+Q+"].items()), ".control", "op"]
    sums = {name: [] for name in groups.values()}
    for path, (group, model) in found.items():
        if group in groups:
            variable = f"current_{len(sums[groups[group]])}_{groups[group]}"
            lines.append(f"let {variable} = abs(@n.{path}.n{model}[ids])")
            sums[groups[group]].append(variable)
    lines += [f"let {name} = {' + '.join(parts)}" for name, parts in sums.items()]
    lines += ["let supply = -i(VDD)", f"print {' '.join(sums)} supply", ".endc", ".end", ""]
    return "\n".join(lines)


def currents(netlist, corner, folder, vdd=None):
    """The LNTA, TIA branch, replica feed and supply currents of a netlist at one corner."""
    at = f" and {vdd:g} V" if vdd is not None else ""
    values = spice.values(spice.run(spice.prepare(currents_deck(netlist), corner, vdd), folder, "currents",
                                    label=f"bias currents at {corner.name}{at}"))
    if missing := [name for name in ("lnta", "tia", "feed", "supply") if name not in values]:
        raise SizingError(f"the operating point at {corner.name} printed no {', '.join(missing)}")
    return values


def calibrate(netlist, corners, build, jobs=spice.CORES):
    """Each corner's LNTA, TIA and bias currents, and its supply current at 1.2 V, over those at tt.

    The bias generator's core is no design variable, so the spread of its currents over the corners is
    measured once on a netlist and applied to any sizing of the mirrors. The result is cached."""
    netlist = Path(netlist)
    key = hashlib.sha256((netlist.read_text() + json.dumps([asdict(corner) for corner in corners])).encode()).hexdigest()
    cache = Path(build) / "spread.json"
    if cache.is_file():
        stored = json.loads(cache.read_text())
        if stored.get("key") == key:
            return stored["spread"]
    reference = spice.corner("tt")
    jobs_list = [(reference, None)] + [(corner, vdd) for corner in corners for vdd in (None, 1.2)]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda job: currents(netlist, job[0], Path(build) / f"spread_{job[0].name}_{job[1]}",
                                                     job[1]), jobs_list))
    base = results[0]
    spread = {}
    for index, corner in enumerate(corners):
        own, nominal = results[1 + 2 * index], results[2 + 2 * index]
        spread[corner.name] = {"lnta": own["lnta"] / base["lnta"], "tia": own["tia"] / base["tia"],
                               "bias": own["feed"] / base["feed"], "idd": nominal["supply"] / base["supply"]}
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"key": key, "spread": spread}, indent=1) + "\n")
    return spread


# DESIGN POINT TO SIZES

def total(device):
    return device.w * device.count


def resistance(device, series=False):
    one = predict.rppd_ohms(device.w, device.l)
    return one * device.count if series else one / device.count


def capacitance(device):
    return device.count * predict.cmim_farads(device.w, device.l)


def sizes_of(point, found):
    """The sizes of a design point, with its currents as an operating point found them."""
    return predict.Sizes(
        nmos_w=total(point["lnta.nmos"]), pmos_w=total(point["lnta.pmos"]), lnta_l=point["lnta.nmos"].l,
        lnta_current=found["lnta"], rf=resistance(point["lnta.rf"], series=True),
        switch_w=total(point["mixer.switch"]), switch_l=point["mixer.switch"].l, cg_w=total(point["tia.cg"]),
        cg_l=point["tia.cg"].l, tia_current=found["tia"], rl=resistance(point["tia.rl"], series=True),
        c1=capacitance(point["tia.c1"]), cm=capacitance(point["tia.cm"]), ccn=capacitance(point["lnta.ccn"]),
        ccp=capacitance(point["lnta.ccp"]), rb=resistance(point["lnta.rb"], series=True), cin=capacitance(point["lnta.cin"]),
        rdc=resistance(point["lnta.rdc"], series=True), lbw=point.bench["lbw_nh"] * 1e-9,
        bias_current=found["supply"] - 2 * found["lnta"] - 4 * found["tia"],
        sink_w=total(point["tia.sink"]), sink_l=point["tia.sink"].l, feed_w=total(point["bias.replica_feed"]),
        feed_l=point["bias.replica_feed"].l, feed_current=found["feed"], replica_cg_w=total(point["bias.replica_cg"]),
        decouple=capacitance(point["bias.decouple"]), cmim_w=point["tia.c1"].w, cmim_l=point["tia.c1"].l)


def reference(point_path, netlist, folder):
    point = design.load(point_path)
    return Reference(point, sizes_of(point, currents(netlist, spice.corner("tt"), folder)))


# VARIABLES TO SIZES

def fingers(width, finger):
    count = max(1, math.ceil(width / finger - 1e-9))
    return round(width / count, 2) * count, count


def size(variables, table, switch_worst, hand):
    """Sizes from the paper's variables: the LNTA and the common-gate device through the tt table, and the
    switch through switch_worst, its on-resistance per um against its source voltage at the worst corner."""
    length, cg_length = hand.sizes.lnta_l, hand.sizes.cg_l
    try:
        vgs = table.vgs_for("nmos", variables.gm_id, length, 0.45, 0.0)
    except tables.TableError as error:
        raise SizingError(f"the LNTA nmos: {error}") from None
    density_n = table.at("nmos", "id", length, vgs, 0.45, 0.0)
    # The LNTA output, and with it the mixer's source, sits at the nmos VGS
    node = vgs
    grid, density = table.curve("pmos", "id", length, 0.75, 0.0)
    density_p = density_n / SETTINGS["pmos_over_nmos"]
    if not density[0] < density_p < density[-1]:
        raise SizingError(f"the LNTA pmos would carry {density_p * 1e6:.3g} uA/um, off its table")
    vgs_p = float(np.interp(density_p, density, grid))
    current = variables.gm / (variables.gm_id + table.at("pmos", "gm_id", length, vgs_p, 0.75, 0.0))
    nmos_w = current / density_n

    gm_cg = 1 / (variables.r_tia * (1 + SETTINGS["cg_gmb_over_gm"]))
    tia_current = gm_cg / SETTINGS["cg_gm_id"]
    vgs_cg = table.vgs_for("nmos", SETTINGS["cg_gm_id"], cg_length, 0.3, 0.44)
    cg_w = tia_current / table.at("nmos", "id", cg_length, vgs_cg, 0.3, 0.44)

    base = hand.sizes
    return replace(
        base, nmos_w=nmos_w, pmos_w=nmos_w * SETTINGS["pmos_over_nmos"], lnta_current=current, rf=variables.rf,
        switch_w=switch_worst(node) / variables.rsw, cg_w=cg_w, tia_current=tia_current, rl=variables.rl, c1=variables.c1,
        cm=variables.cm, cin=0.0, lbw=variables.lbw, sink_w=base.sink_w * tia_current / base.tia_current,
        replica_cg_w=base.replica_cg_w * (cg_w / base.cg_w) * (base.tia_current / tia_current),
        cmim_w=SETTINGS["cap_unit_um"], cmim_l=SETTINGS["cap_unit_um"])


# SIZES TO A DESIGN POINT

def mos(width, length, count, finger):
    each, ng = fingers(width / count, finger)
    entry = {"w": round(each, 2), "l": length, "ng": ng}
    return entry | ({"count": count} if count > 1 else {})


def point_text(sizes, hand, source):
    """The design point of the sizes in the format of designs/rxfe.toml, the rest taken from the hand point."""
    base, finger = hand.sizes, SETTINGS["finger_um"]
    unit = SETTINGS["cap_unit_um"]
    unit_farads = predict.cmim_farads(unit, unit)
    segment = predict.rppd_length(sizes.rl / SETTINGS["rl_segments"], SETTINGS["rppd_w"])
    if segment < 0.4:
        raise SizingError(f"RL = {sizes.rl:.0f} ohm needs segments of {segment:.2f} um, below the rppd's 0.4 um")
    entries = {
        "lnta.nmos": mos(sizes.nmos_w, sizes.lnta_l, hand.point["lnta.nmos"].count, finger),
        "lnta.pmos": mos(sizes.pmos_w, sizes.lnta_l, hand.point["lnta.pmos"].count, finger),
        "lnta.rf": {"w": SETTINGS["rppd_w"], "l": round(predict.rppd_length(sizes.rf, SETTINGS["rppd_w"]), 2)},
        "lnta.cin": {"w": 10, "l": 10, "count": 0},
        "mixer.switch": mos(sizes.switch_w, sizes.switch_l, 1, finger),
        "tia.cg": mos(sizes.cg_w, sizes.cg_l, hand.point["tia.cg"].count, finger),
        "tia.sink": mos(sizes.sink_w, sizes.sink_l, 1, SETTINGS["sink_finger_um"]),
        "tia.rl": {"w": SETTINGS["rppd_w"], "l": round(segment, 2), "count": SETTINGS["rl_segments"]},
        # Whole units below the sized value, so that the baseband settles no slower than predicted
        "tia.c1": {"w": unit, "l": unit, "count": max(1, math.floor(sizes.c1 / unit_farads + 1e-9))},
        "tia.cm": {"w": unit, "l": unit, "count": max(1, math.floor(sizes.cm / unit_farads + 1e-9))},
        "bias.lnta_diode": mos(hand.point["bias.lnta_diode"].w * (sizes.pmos_w / base.pmos_w) * (base.lnta_current / sizes.lnta_current),
                               hand.point["bias.lnta_diode"].l, 1, finger),
        "bias.replica_lnta": mos(hand.point["bias.replica_lnta"].w * (sizes.nmos_w / base.nmos_w)
                                 * (base.lnta_current / sizes.lnta_current), hand.point["bias.replica_lnta"].l, 1, finger),
        "bias.replica_cg": mos(sizes.replica_cg_w, sizes.cg_l, 1, finger),
    }
    lines = [f"# Sizes in um, written by lulgm size from {source}", f'specification = "{source}"']
    for group, members in design.GROUPS.items():
        lines += ["", f"[{group}]"]
        for name in members:
            key = f"{group}.{name}"
            entry = entries.get(key) or asdict_device(hand.point[key])
            lines.append(f"{name} = {{{', '.join(f'{field} = {value:g}' for field, value in entry.items())}}}")
    lines += ["", "[bench]", f"lbw_nh = {sizes.lbw * 1e9:.2f}", ""]
    return "\n".join(lines)


def asdict_device(device):
    entry = {"w": device.w, "l": device.l}
    if isinstance(device, design.Mos):
        entry["ng"] = device.ng
    if device.count != 1:
        entry["count"] = device.count
    return entry
