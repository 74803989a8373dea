import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import warnings
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import UnivariateSpline

from . import Help, spice

FOLDER = Path("build/tables")
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, 27.0, 85.0)
MODEL_FILES = ("models/cornerMOSlv.lib", "models/sg13g2_moslv_mod.lib", "models/sg13g2_moslv_parm.lib", "osdi/psp103.osdi")


def steps(start, stop, step):
    return [round(start + index * step, 6) for index in range(round((stop - start) / step) + 1)]


SETTINGS = {
    "format": 1,
    "finger": {"w_um": 5.0, "ng": 1},
    "lengths_um": [0.13, 0.15, 0.18, 0.22, 0.26, 0.34, 0.5, 0.75, 1.0, 2.0],
    "vgs": {"start": 0.0, "stop": 1.26, "step": 0.005},
    "vds": [0.025, 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.26],
    "vsb": [0.0, 0.1, 0.2, 0.3, 0.4, 0.45, 0.5, 0.6],
    "output": {"vgs": steps(0.2, 1.2, 0.05), "vds": {"start": 0.0, "stop": 1.26, "step": 0.005}},
    "switch": {"gate": {"start": 0.0, "stop": 1.26, "step": 0.01}, "node": steps(0.0, 1.26, 0.02), "vds": 0.01},
    "spline": {"degree": 5, "relative": 1e-8, "floor_a": 1e-18},
}

# PSP 103 operating-point outputs read from each instance
GRID_OUTPUTS = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cdd", "cjs", "cjd", "vth", "vdss",
                "sid", "sfl")
OUTPUT_OUTPUTS = ("ids", "gds")
SWITCH_OUTPUTS = ("ids", "cgg", "cgsol", "cgdol", "cjs", "cjd")

UNITS = {
    "id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um", "gm2": "A/V^2/um", "gm3": "A/V^3/um",
    "cgg": "F/um", "cgs": "F/um", "cgd": "F/um", "cgb": "F/um", "cdd": "F/um", "cjs": "F/um", "cjd": "F/um",
    "vth": "V", "vdss": "V", "sid": "A^2/Hz/um", "sfl": "A^2/Hz/um at 1 Hz",
    "go2": "A/V^2/um", "go3": "A/V^3/um", "conductance": "S/um",
}
MEANING = {
    "id": "drain current, PSP ids",
    "gm": "PSP gm", "gds": "PSP gds", "gmb": "PSP gmb",
    "gm2": "second Taylor coefficient of id in vgs, d2id/dvgs2 / 2, from the spline",
    "gm3": "third Taylor coefficient of id in vgs, d3id/dvgs3 / 6, from the spline",
    "cgg": "gate capacitance with overlap, cgg + cgsol + cgdol",
    "cgs": "cgs + cgsol", "cgd": "cgd + cgdol", "cgb": "PSP cgb",
    "cdd": "drain node capacitance, cdd + cgdol + cjd",
    "cjs": "source junction, PSP cjs", "cjd": "drain junction, PSP cjd",
    "vth": "PSP vth", "vdss": "saturation voltage, PSP vdss",
    "sid": "drain thermal noise current density, PSP sid", "sfl": "flicker noise current density at 1 Hz, PSP sfl",
    "go2": "second Taylor coefficient of id in vds, from the spline",
    "go3": "third Taylor coefficient of id in vds, d3id/dvds3 / 6, from the spline",
    "conductance": "switch id / vds",
}


class TableError(spice.SpiceError):
    pass


# SETTINGS AND KIT

def axis(entry):
    return np.array(steps(entry["start"], entry["stop"], entry["step"]) if isinstance(entry, dict) else entry, dtype=float)


def stem(corner, temperature):
    return f"{corner}_{'m' if temperature < 0 else ''}{abs(temperature):g}C"


def model_folder():
    return spice.kit_root() / "libs.tech/ngspice"


def kit_corners():
    """Process corners of cornerMOSlv.lib. Its mismatch and statistical sections draw random devices and are left out."""
    library = model_folder() / MODEL_FILES[0]
    sections = re.findall(r"(?im)^\s*\.lib\s+mos_(\w+)\s*$", library.read_text())
    return sorted({name for name in sections if not name.endswith(("_mismatch", "_stat"))})


def check_corners(corners):
    known = kit_corners()
    for corner in corners:
        if corner not in known:
            raise TableError(f"the kit has no MOS corner {corner!r}: cornerMOSlv.lib holds {', '.join(known)}")


def model_hashes():
    hashes = {}
    for name in MODEL_FILES:
        path = model_folder() / name
        if not path.is_file():
            raise TableError(f"the model file {path} is missing")
        hashes[name] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def combined(hashes):
    return hashlib.sha256("".join(f"{name} {digest}\n" for name, digest in sorted(hashes.items())).encode()).hexdigest()


def ngspice_version():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout)
    return found[0] if found else "unknown"


# DECKS

def vector(index, device, name):
    return f"@n.x{index}.n{DEVICES[device]}[{name}]"


def listing(values):
    return " ".join(f"{value:.6g}" for value in values)


def sweep(entry, sign):
    return f"{sign * entry['start']:g} {sign * entry['stop']:g} {sign * entry['step']:g}"


def header(title, corner, temperature):
    return [f"* {title}", f".lib {model_folder() / MODEL_FILES[0]} mos_{corner}", f".temp {temperature:g}"]


def device_deck(device, corner, temperature, settings):
    """DC sweeps of one device at every length. pmos biases are negated so that its axes read as magnitudes."""
    sign = 1 if device == "nmos" else -1
    finger = settings["finger"]
    lines = header(f"lulgm table sweep of {DEVICES[device]}", corner, temperature)
    for index, length in enumerate(settings["lengths_um"], 1):
        lines.append(f"X{index} d g 0 b {DEVICES[device]} w={finger['w_um']:g}u l={length:g}u ng={finger['ng']}")
    lines += ["VD d 0 0", "VG g 0 0", "VB b 0 0", ".control", "option numdgt=10", "set wr_singlescale", "set appendwrite"]
    count = len(settings["lengths_um"])
    grid = " ".join(vector(index, device, name) for index in range(1, count + 1) for name in GRID_OUTPUTS)
    output = " ".join(vector(index, device, name) for index in range(1, count + 1) for name in OUTPUT_OUTPUTS)
    lines += [f"save {grid}",
              f"foreach vsb {listing(-sign * axis(settings['vsb']))}",
              "  alter VB dc = $vsb",
              f"  foreach vds {listing(sign * axis(settings['vds']))}",
              "    alter VD dc = $vds",
              f"    dc VG {sweep(settings['vgs'], sign)}",
              f"    wrdata grid.txt {grid}",
              "    destroy all",
              "  end",
              "end",
              f"save {output}",
              f"foreach vsb {listing(-sign * axis(settings['vsb']))}",
              "  alter VB dc = $vsb",
              f"  foreach vgs {listing(sign * axis(settings['output']['vgs']))}",
              "    alter VG dc = $vgs",
              f"    dc VD {sweep(settings['output']['vds'], sign)}",
              f"    wrdata output.txt {output}",
              "    destroy all",
              "  end",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def switch_deck(corner, temperature, settings):
    """nmos switches with drain and source half the test vds either side of the node and the bulk at VSS."""
    finger = settings["finger"]
    vds = settings["switch"]["vds"]
    lines = header("lulgm switch sweep of sg13_lv_nmos", corner, temperature)
    for index, length in enumerate(settings["lengths_um"], 1):
        lines.append(f"X{index} d g s 0 sg13_lv_nmos w={finger['w_um']:g}u l={length:g}u ng={finger['ng']}")
    count = len(settings["lengths_um"])
    saved = " ".join(vector(index, "nmos", name) for index in range(1, count + 1) for name in SWITCH_OUTPUTS)
    lines += ["VS s 0 0", f"VX d s {vds:g}", "VG g 0 0", ".control", "option numdgt=10", "set wr_singlescale",
              "set appendwrite",
              f"save {saved}",
              f"foreach source {listing(axis(settings['switch']['node']) - vds / 2)}",
              "  alter VS dc = $source",
              f"  dc VG {sweep(settings['switch']['gate'], 1)}",
              f"  wrdata switch.txt {saved}",
              "  destroy all",
              "end",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# SWEEPS

def read_sweep(path, outer, scale, columns):
    """Columns of a wrdata file as an array (outer..., scale, columns), checked against the swept axis."""
    if not path.is_file():
        raise spice.SpiceError(f"ngspice printed no data into {path}")
    data = np.fromfile(path, sep=" ")
    expected = math.prod(outer) * len(scale) * (1 + columns)
    if data.size != expected:
        raise spice.SpiceError(f"{path} holds {data.size} numbers where the sweep makes {expected}")
    if not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"{path} holds values that are not finite")
    data = data.reshape(*outer, len(scale), 1 + columns)
    if np.max(np.abs(np.abs(data[..., 0]) - scale)) > 1e-6:
        raise spice.SpiceError(f"the swept voltage in {path} is not the axis asked for")
    return data[..., 1:]


def taylor(x, y, spline):
    """y', y''/2 and y'''/6 of y(x) from a weighted smoothing spline.

    The weights hold each point to a relative tolerance, so that microamps in strong inversion
    do not swamp picoamps in weak inversion."""
    weights = 1 / (spline["relative"] * np.abs(y) + spline["floor_a"])
    # FITPACK now and then cannot land exactly on s and warns. The fit it returns is kept only while
    # its residual stays near the one asked for.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        fit = UnivariateSpline(x, y, w=weights, k=spline["degree"], s=len(x))
    if not fit.get_residual() <= 10 * len(x):
        raise spice.SpiceError(f"the smoothing spline misses its data by a weighted residual of {fit.get_residual():.3g}")
    return fit.derivative(1)(x), fit.derivative(2)(x) / 2, fit.derivative(3)(x) / 6


def taylor_along(values, x, spline):
    """taylor() along the last axis of an array."""
    flat = values.reshape(-1, values.shape[-1])
    parts = [np.empty_like(flat) for _ in range(3)]
    for row in range(flat.shape[0]):
        for part, found in zip(parts, taylor(x, flat[row], spline)):
            part[row] = found
    return [part.reshape(values.shape) for part in parts]


def run_device(device, corner, temperature, settings, folder):
    lengths = len(settings["lengths_um"])
    width = settings["finger"]["w_um"]
    vgs, vds, vsb = axis(settings["vgs"]), axis(settings["vds"]), axis(settings["vsb"])
    output_vgs, output_vds = axis(settings["output"]["vgs"]), axis(settings["output"]["vds"])
    spice.run(device_deck(device, corner, temperature, settings), folder, device)

    raw = read_sweep(folder / "grid.txt", (len(vsb), len(vds)), vgs, lengths * len(GRID_OUTPUTS))
    raw = raw.reshape(len(vsb), len(vds), len(vgs), lengths, len(GRID_OUTPUTS))
    found = {name: np.moveaxis(raw[..., index], 3, 0) for index, name in enumerate(GRID_OUTPUTS)}
    _, second, third = taylor_along(found["ids"], vgs, settings["spline"])
    table = {
        "id": found["ids"], "gm": found["gm"], "gds": found["gds"], "gmb": found["gmb"], "gm2": second, "gm3": third,
        "cgg": found["cgg"] + found["cgsol"] + found["cgdol"], "cgs": found["cgs"] + found["cgsol"],
        "cgd": found["cgd"] + found["cgdol"], "cgb": found["cgb"], "cdd": found["cdd"] + found["cgdol"] + found["cjd"],
        "cjs": found["cjs"], "cjd": found["cjd"], "sid": found["sid"], "sfl": found["sfl"]}
    table = {name: values / width for name, values in table.items()}
    table |= {"vth": found["vth"], "vdss": found["vdss"]}

    raw = read_sweep(folder / "output.txt", (len(vsb), len(output_vgs)), output_vds, lengths * len(OUTPUT_OUTPUTS))
    raw = raw.reshape(len(vsb), len(output_vgs), len(output_vds), lengths, len(OUTPUT_OUTPUTS))
    current, conductance = (np.moveaxis(raw[..., index], 3, 0) for index in range(2))
    _, second, third = taylor_along(current, output_vds, settings["spline"])
    for name, values in (("id", current), ("gds", conductance), ("go2", second), ("go3", third)):
        table[f"output.{name}"] = values / width
    for path in (folder / "grid.txt", folder / "output.txt"):
        path.unlink()
    return {f"{device}.{name}": values.astype(np.float32) for name, values in table.items()}


def run_switch(corner, temperature, settings, folder):
    lengths = len(settings["lengths_um"])
    width = settings["finger"]["w_um"]
    gate, node = axis(settings["switch"]["gate"]), axis(settings["switch"]["node"])
    spice.run(switch_deck(corner, temperature, settings), folder, "switch")
    raw = read_sweep(folder / "switch.txt", (len(node),), gate, lengths * len(SWITCH_OUTPUTS))
    raw = raw.reshape(len(node), len(gate), lengths, len(SWITCH_OUTPUTS))
    found = {name: np.moveaxis(raw[..., index], 2, 0) for index, name in enumerate(SWITCH_OUTPUTS)}
    table = {"conductance": found["ids"] / settings["switch"]["vds"], "cgg": found["cgg"] + found["cgsol"] + found["cgdol"],
             "cjs": found["cjs"], "cjd": found["cjd"]}
    (folder / "switch.txt").unlink()
    return {f"switch.{name}": (values / width).astype(np.float32) for name, values in table.items()}


def run_job(job, settings, folder):
    corner, temperature, kind = job
    place = folder / "runs" / stem(corner, temperature) / kind
    shutil.rmtree(place, ignore_errors=True)
    place.mkdir(parents=True)
    if kind == "switch":
        return run_switch(corner, temperature, settings, place)
    return run_device(kind, corner, temperature, settings, place)


# TABLE FILES

def stamp_path(folder, corner, temperature):
    return Path(folder) / f"{stem(corner, temperature)}.json"


def table_path(folder, corner, temperature):
    return Path(folder) / f"{stem(corner, temperature)}.npz"


def is_current(folder, corner, temperature, settings, digest):
    stamp, table = stamp_path(folder, corner, temperature), table_path(folder, corner, temperature)
    if not (stamp.is_file() and table.is_file()):
        return False
    try:
        found = json.loads(stamp.read_text())
    except json.JSONDecodeError:
        return False
    return found.get("settings") == settings and found.get("model_hash") == digest


def write_table(folder, corner, temperature, settings, hashes, arrays):
    """The npz goes first and the stamp last, each under a temporary name renamed into place."""
    folder = Path(folder)
    arrays = dict(arrays)
    arrays |= {"lengths": np.array(settings["lengths_um"]), "vgs": axis(settings["vgs"]), "vds": axis(settings["vds"]),
               "vsb": axis(settings["vsb"]), "output.vgs": axis(settings["output"]["vgs"]),
               "output.vds": axis(settings["output"]["vds"]), "switch.gate": axis(settings["switch"]["gate"]),
               "switch.node": axis(settings["switch"]["node"])}
    table = table_path(folder, corner, temperature)
    partial = table.with_name(table.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(handle, **arrays)
    os.replace(partial, table)
    stamp = {
        "corner": corner, "temperature_c": temperature, "settings": settings, "model_hash": combined(hashes),
        "model_files": {name: {"path": str(model_folder() / name), "sha256": digest} for name, digest in hashes.items()},
        "reference": (f"one finger of w = {settings['finger']['w_um']:g} um, ng = {settings['finger']['ng']}, per length; "
                      "quantities marked /um are divided by that width, so the fixed perimeter ends of the junctions "
                      "are spread over it"),
        "pmos": "voltages and currents are magnitudes, the bulk sits vsb above the source",
        "grid_axes": ["lengths", "vsb", "vds", "vgs"], "output_axes": ["lengths", "vsb", "output.vgs", "output.vds"],
        "switch_axes": ["lengths", "switch.node", "switch.gate"],
        "switch": (f"sg13_lv_nmos with drain and source {settings['switch']['vds'] / 2:g} V either side of the node, "
                   "bulk at VSS"),
        "units": UNITS, "meaning": MEANING, "psp_outputs": {"grid": GRID_OUTPUTS, "output": OUTPUT_OUTPUTS, "switch": SWITCH_OUTPUTS},
        "ngspice": ngspice_version(),
    }
    path = stamp_path(folder, corner, temperature)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(stamp, indent=1) + "\n")
    os.replace(partial, path)


# BUILD

def build(corners=CORNERS, temperatures=TEMPERATURES, folder=FOLDER, jobs=None, settings=None, force=False, report=print,
          pairs=None):
    """Tables for each corner and temperature that is missing or stale, or for each (corner, temperature) of pairs.

    Returns the pairs built."""
    settings = json.loads(json.dumps(settings or SETTINGS))
    if pairs is None:
        pairs = [(corner, temperature) for corner in corners for temperature in temperatures]
    pairs = list(dict.fromkeys((corner, float(temperature)) for corner, temperature in pairs))
    check_corners(sorted({corner for corner, _ in pairs}))
    hashes = model_hashes()
    digest = combined(hashes)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stale = [(corner, temperature) for corner, temperature in pairs
             if force or not is_current(folder, corner, temperature, settings, digest)]
    number = {pair: index for index, pair in enumerate(pairs, 1)}
    for pair in pairs:
        if pair not in stale:
            report(f"table {number[pair]} of {len(pairs)}: {stem(*pair)} is current")
    if not stale:
        return []
    # a stale table goes before its sweeps run, so that a failed sweep leaves none to be read
    for corner, temperature in stale:
        for path in (stamp_path(folder, corner, temperature), table_path(folder, corner, temperature)):
            path.unlink(missing_ok=True)
    work = [(corner, temperature, kind) for corner, temperature in stale for kind in (*DEVICES, "switch")]
    started = time.monotonic()
    built, failures = [], []
    with ProcessPoolExecutor(max_workers=max(1, jobs or spice.CORES)) as pool:
        futures = {job: pool.submit(run_job, job, settings, folder) for job in work}
        for corner, temperature in stale:
            arrays, failed = {}, None
            for kind in (*DEVICES, "switch"):
                try:
                    arrays |= futures[(corner, temperature, kind)].result()
                except spice.SpiceError as error:
                    failed = failed or error
            if failed:
                failures.append(f"{stem(corner, temperature)}: {failed}")
                continue
            write_table(folder, corner, temperature, settings, hashes, arrays)
            built.append((corner, temperature))
            report(f"table {number[(corner, temperature)]} of {len(pairs)}: {stem(corner, temperature)} built at "
                   f"{time.monotonic() - started:.0f} s")
    if failures:
        raise TableError("no table for " + "; ".join(failures))
    return built


# LOOKUP

@dataclass(frozen=True)
class Operating:
    """A device of the given width at one bias, from the table.

    The table holds for fingers of its reference width. sg13_lv_nmos carries a strong finger-width
    effect (ID/W near threshold rises by about a quarter from 5 um to 10 um fingers), so the device
    is drawn with `fingers` fingers of about that width."""
    device: str
    width_um: float
    finger_um: float
    length_um: float
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmb: float
    gm3: float
    cgg: float
    vdss: float
    cgd: float = 0.0
    cdd: float = 0.0
    go3: float = 0.0
    sid: float = 0.0

    @property
    def fingers(self):
        return max(1, math.ceil(self.width_um / self.finger_um - 1e-9))

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def ft(self):
        return self.gm / (2 * math.pi * self.cgg)

    @property
    def gain(self):
        return self.gm / self.gds


def bracket(values, x, name):
    """Index and weight for linear interpolation. Points off the axis are refused, never extrapolated."""
    if not values[0] - 1e-9 <= x <= values[-1] + 1e-9:
        raise TableError(f"{name} = {x:g} lies outside the table's {values[0]:g} to {values[-1]:g}")
    if len(values) == 1:
        return 0, 0.0
    index = min(max(int(np.searchsorted(values, x)) - 1, 0), len(values) - 2)
    low, high = float(values[index]), float(values[index + 1])
    return index, min(max((x - low) / (high - low), 0.0), 1.0)


def blend(values, axis_values, x, name):
    index, weight = bracket(axis_values, x, name)
    if weight == 0:
        return values[index].astype(float)
    return values[index] * (1 - weight) + values[index + 1] * weight


class Table:
    def __init__(self, path):
        path = Path(path)
        stamp = path.with_suffix(".json")
        if not (path.is_file() and stamp.is_file()):
            raise TableError(f"there is no device table {path}: run lulgm tables")
        with np.load(path) as data:
            self.data = {name: data[name] for name in data.files}
        self.stamp = json.loads(stamp.read_text())
        if self.stamp.get("model_hash") != combined(model_hashes()):
            raise TableError(f"the device table {path} was built from other model files: run lulgm tables")
        self.corner = self.stamp["corner"]
        self.temperature = self.stamp["temperature_c"]

    @classmethod
    def load(cls, corner="tt", temperature=27, folder=FOLDER):
        return cls(table_path(folder, corner, float(temperature)))

    def length_index(self, length):
        lengths = self.data["lengths"]
        matches = np.flatnonzero(np.abs(lengths - length) < 1e-6)
        if not matches.size:
            raise TableError(f"L = {length:g} um is not in the table: it has {', '.join(f'{value:g}' for value in lengths)}")
        return int(matches[0])

    def base(self, key):
        if key not in self.data:
            raise TableError(f"the table has no {key}")
        return self.data[key]

    def curve(self, device, quantity, length, vds, vsb):
        """A quantity against the vgs axis. Besides the stored ones: gm_id, id_w, ft and gain (gm/gds)."""
        derived = {"gm_id": lambda get: get("gm") / get("id"), "id_w": lambda get: get("id"),
                   "ft": lambda get: get("gm") / (2 * math.pi * get("cgg")), "gain": lambda get: get("gm") / get("gds")}
        index = self.length_index(length)

        def get(name):
            values = self.base(f"{device}.{name}")[index]
            return blend(blend(values, self.data["vsb"], vsb, "vsb"), self.data["vds"], vds, "vds")

        values = derived[quantity](get) if quantity in derived else get(quantity)
        return self.data["vgs"], values

    def at(self, device, quantity, length, vgs, vds, vsb):
        grid, values = self.curve(device, quantity, length, vds, vsb)
        index, weight = bracket(grid, vgs, "vgs")
        return float(values[index] * (1 - weight) + values[min(index + 1, len(grid) - 1)] * weight)

    def point(self, device, names, length, vgs, vds, vsb):
        """Several stored quantities at one bias, each interpolated in vsb, vds and vgs."""
        index = self.length_index(length)
        weights = [bracket(self.data[axis], value, axis) for axis, value in (("vsb", vsb), ("vds", vds), ("vgs", vgs))]
        found = {}
        for name in names:
            values = self.base(f"{device}.{name}")[index]
            total = 0.0
            for corner in range(8):
                weight, at = 1.0, []
                for bit, (start, fraction) in enumerate(weights):
                    step = (corner >> bit) & 1
                    weight *= fraction if step else 1 - fraction
                    at.append(min(start + step, values.shape[bit] - 1))
                if weight:
                    total += weight * float(values[tuple(at)])
            found[name] = total
        return found

    def output(self, device, quantity, length, vgs, vds, vsb):
        """id, gds, go2 or go3 per um from the dense vds sweep."""
        values = self.base(f"{device}.output.{quantity}")[self.length_index(length)]
        values = blend(values, self.data["vsb"], vsb, "vsb")
        values = blend(values, self.data["output.vgs"], vgs, "vgs")
        return float(blend(values, self.data["output.vds"], vds, "vds"))

    def vgs_for(self, device, gm_id, length, vds, vsb):
        """The vgs on the strong-inversion side of the gm/ID peak at which gm/ID takes the given value."""
        grid, values = self.curve(device, "gm_id", length, vds, vsb)
        peak = int(np.argmax(values))
        falling, axis_values = values[peak:], grid[peak:]
        if not falling[-1] <= gm_id <= falling[0]:
            raise TableError(f"gm/ID = {gm_id:g} /V lies outside {falling[-1]:.3g} to {falling[0]:.3g} for {device} "
                             f"at L = {length:g} um, vds = {vds:g} V, vsb = {vsb:g} V")
        # gm/ID falls monotonically past its peak, but np.interp wants a rising axis
        return float(np.interp(-gm_id, -falling, axis_values))

    def size(self, device, gm, gm_id, length, vds, vsb):
        """Width and operating point that give the gm at the gm/ID."""
        vgs = self.vgs_for(device, gm_id, length, vds, vsb)
        per_um = {name: self.at(device, name, length, vgs, vds, vsb) for name in ("id", "gm", "gds", "gmb", "gm3", "cgg", "vdss")}
        width = gm / gm_id / per_um["id"]
        scaled = {name: value * width for name, value in per_um.items() if name != "vdss"}
        finger = self.stamp["settings"]["finger"]["w_um"] / self.stamp["settings"]["finger"]["ng"]
        return Operating(device, width, finger, length, vgs, vds, vsb, vdss=per_um["vdss"], **scaled)

    def width(self, device, gm, gm_id, length, vds, vsb):
        return self.size(device, gm, gm_id, length, vds, vsb).width_um

    def switch(self, quantity, width, node, gate, length=0.13):
        values = self.base(f"switch.{quantity}")[self.length_index(length)]
        values = blend(values, self.data["switch.node"], node, "node voltage")
        return float(blend(values, self.data["switch.gate"], gate, "gate voltage")) * width

    def on_resistance(self, width, node, gate, length=0.13):
        """Triode resistance of an nmos switch of the given width (um), bulk at VSS."""
        conductance = self.switch("conductance", width, node, gate, length)
        return 1 / conductance if conductance > 0 else math.inf


# PLOTS

def plot(table, folder, vds=0.6, vsb=0.0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for device in DEVICES:
        figure, panels = plt.subplots(2, 2, figsize=(11, 8.5))
        for length in table.data["lengths"]:
            vgs, gm_id = table.curve(device, "gm_id", length, vds, vsb)
            label = f"L = {length:g} um"
            panels[0, 0].plot(vgs, gm_id, label=label)
            # weak inversion below the gm/ID peak folds the other charts back on themselves
            strong = slice(int(np.argmax(gm_id)), None)
            for panel, quantity in ((panels[0, 1], "id_w"), (panels[1, 0], "ft"), (panels[1, 1], "gain")):
                panel.plot(gm_id[strong], table.curve(device, quantity, length, vds, vsb)[1][strong], label=label)
        panels[0, 0].set(xlabel="VGS (V)", ylabel="gm/ID (1/V)")
        panels[0, 1].set(xlabel="gm/ID (1/V)", ylabel="ID/W (A/um)", yscale="log")
        panels[1, 0].set(xlabel="gm/ID (1/V)", ylabel="fT (Hz)", yscale="log")
        panels[1, 1].set(xlabel="gm/ID (1/V)", ylabel="gm/gds", yscale="log")
        for panel in panels.flat:
            panel.grid(True, which="both", alpha=0.3)
        panels[0, 0].legend(fontsize=7)
        figure.suptitle(f"{DEVICES[device]} {table.corner} {table.temperature:g} C, VDS = {vds:g} V, VSB = {vsb:g} V")
        figure.tight_layout()
        path = folder / f"{stem(table.corner, table.temperature)}_{device}.png"
        figure.savefig(path, dpi=110)
        plt.close(figure)
        written.append(path)
    return written


# COMMAND

def add_arguments(parser):
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="MOS corners of cornerMOSlv.lib")
    parser.add_argument("--temperatures", nargs="+", type=float, default=list(TEMPERATURES), help="degrees C")
    parser.add_argument("--folder", default=str(FOLDER), help="folder of the tables")
    parser.add_argument("--jobs", type=int, default=spice.CORES, help="parallel ngspice runs")
    parser.add_argument("--force", action="store_true", help="rebuild tables that are current")
    parser.add_argument("--plot", action="store_true", help="gm/ID charts under FOLDER/plots")


def command(arguments):
    os.environ["PDK"] = spice.KIT
    started = time.monotonic()
    corners = [name for entry in arguments.corners for name in entry.split(",") if name]
    built = build(corners, arguments.temperatures, arguments.folder, arguments.jobs, force=arguments.force)
    print(f"built {len(built)} tables in {time.monotonic() - started:.0f} s with {arguments.jobs} jobs on {spice.CORES} cores")
    if arguments.plot:
        for corner in corners:
            for temperature in arguments.temperatures:
                for path in plot(Table.load(corner, temperature, arguments.folder), Path(arguments.folder) / "plots"):
                    print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lulgm tables", description="device tables of sg13_lv_nmos and sg13_lv_pmos",
                                     formatter_class=Help)
    add_arguments(parser)
    arguments = parser.parse_args(argv)
    try:
        return command(arguments)
    except spice.SpiceError as error:
        print(f"lulgm tables: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
