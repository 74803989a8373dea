import argparse
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

from . import reader, spice
from .reader import Element, NetlistError

ROOT = Path(__file__).resolve().parent.parent
KPEX = ROOT / ".venv-kpex" / "bin" / "kpex"
KIT = "ihp-sg13g2"
SCHEMATIC = ROOT / "netlist" / "rxfe.spice"
TIMEOUT_SECONDS = 1800

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
TIE_MODELS = {"ptap1", "ntap1"}
SUBSTRATE = "sub!"
PLAIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class PexError(RuntimeError):
    pass


# SPICE READING

def subcircuit_ports(text, cell):
    try:
        found, _ = reader.read(text, "the schematic")
    except NetlistError as error:
        raise PexError(str(error)) from None
    if cell.lower() not in found:
        raise PexError(f"no subcircuit {cell} in the schematic")
    return found[cell.lower()].ports


def value(element):
    try:
        return reader.number(element.value)
    except NetlistError:
        raise PexError(f"unreadable value {element.value!r} of {element.name}") from None


def read_netlist(text, cell):
    try:
        found, outside = reader.read(text, "the extracted netlist")
    except NetlistError as error:
        raise PexError(str(error)) from None
    if outside:
        raise PexError(f"{outside[0].name} lies outside any subcircuit")
    if cell.lower() not in found:
        raise PexError(f"no subcircuit {cell} in the extracted netlist")
    circuit = found[cell.lower()]
    for element in circuit.elements:
        if element.letter not in "CRX":
            raise PexError(f"unexpected element {element.name!r} in the extracted netlist")
        if element.letter in "CR":
            value(element)
        elif element.model.lower() in found:
            raise PexError(f"{element.name} calls {element.model}, a subcircuit of the layout: flatten it first")
    return circuit


# CLEANING

def plain_name(net, taken):
    name = net.replace("\\", "")
    if not PLAIN_NAME.fullmatch(name):
        name = "net_" + re.sub(r"[^A-Za-z0-9_]+", "_", name).strip("_")
    base, count = name, 1
    while name.lower() in taken:
        count += 1
        name = f"{base}_{count}"
    taken.add(name.lower())
    return name


def device_name(name):
    # kpex names devices X$1, X$2 and so on, after their number in its database
    return "X" + re.sub(r"[^A-Za-z0-9_]", "", name[1:])


def clean(text, cell, ports, diffusion=None):
    """The kpex netlist with ports in the schematic's order, taps as wires and capacitors summed per net pair.

    With diffusion, the Activ region of each MOS finger, the fingers of one kit device become one instance."""
    circuit = read_netlist(text, cell)
    wanted = {port.lower(): port for port in ports}

    # Tap ties
    # The kit's deck draws ptap1 and ntap1 as resistors to the substrate and well, which the
    # schematic treats as wires, so their two nets become one.
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def rank(net):
        return (net.lower() in wanted, net != SUBSTRATE, net)

    devices = []
    for element in circuit.elements:
        if element.model.lower() in TIE_MODELS:
            first, second = (find(node) for node in element.nodes[:2])
            if first != second:
                if first.lower() in wanted and second.lower() in wanted:
                    raise PexError(f"{element.model} {element.name} joins ports {first} and {second}")
                keep, drop = sorted((first, second), key=rank, reverse=True)
                parent[drop] = keep
        else:
            devices.append(element)
    for port in circuit.ports:
        find(port)

    # Net names
    taken = set(wanted)
    names = {find(net): wanted[net.lower()] for net in list(parent) if net.lower() in wanted}

    def renamed(node):
        root = find(node)
        if root not in names:
            names[root] = plain_name(root, taken)
        return names[root]

    # Ports
    # KLayout names a net that carries several labels by joining them with '|'
    for net in circuit.ports:
        labels = [label for label in net.split("|") if label.lower() in wanted]
        if len(labels) > 1:
            raise PexError(f"{cell}: ports {' '.join(labels)} are one net in the layout")
    extracted = {renamed(port) for port in circuit.ports}
    missing = [port for port in ports if port not in extracted]
    extra = sorted(extracted - set(ports))
    if missing:
        raise PexError(f"{cell}: ports {' '.join(missing)} missing from the extracted netlist"
                       " (kpex leaves out the ports of nets that reach no device)")
    if extra:
        raise PexError(f"{cell}: extracted ports {' '.join(extra)} are not in the schematic"
                       + (" (the substrate reaches no ptap1)" if names.get(find(SUBSTRATE)) in extra else ""))

    # Devices and capacitances
    lines = [f".subckt {cell} {' '.join(ports)}"]
    capacitance = {}
    resistors = 0
    device_names = set()
    elements = [Element(element.name, [renamed(node) for node in element.nodes], element.model, element.value,
                        dict(element.params)) for element in devices]
    groups = merge_fingers(elements, diffusion) if diffusion is not None else [(element, []) for element in elements]
    for element, fingers in groups:
        nodes = element.nodes
        letter = element.name[0].upper()
        if letter in "CR" and nodes[0] == nodes[1]:
            continue
        if letter == "C":
            pair = tuple(sorted(nodes))
            capacitance[pair] = capacitance.get(pair, 0.0) + value(element)
            continue
        if letter == "R":
            resistors += 1
            lines.append(f"R{resistors} {' '.join(nodes)} {value(element):.6g}")
            continue
        params = dict(element.params)
        # pre_layout=0, as Magic writes it, drops the model's own estimate of the fringe
        # capacitance around the gate, which the extraction already holds.
        if element.model.lower() in MOS_MODELS:
            params.setdefault("pre_layout", "0")
        if fingers:
            lines.append(f"* fingers {' '.join(map(device_name, fingers))}")
        name = device_name(element.name)
        if name.lower() in device_names:
            raise PexError(f"two devices become {name}")
        device_names.add(name.lower())
        lines.append(" ".join([name, *nodes, element.model, *(f"{key}={text}" for key, text in params.items())]))
    for number, ((first, second), farads) in enumerate(sorted(capacitance.items()), 1):
        lines.append(f"C{number} {first} {second} {farads * 1e15:.6g}f")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", sum(capacitance.values())


# FINGERS

FINGER_KEYS = {"w", "l", "as", "ad", "ps", "pd"}


def finger_parameters(element):
    try:
        return {key: element.number(key) for key in element.params}
    except NetlistError as error:
        raise PexError(str(error)) from None


def merge_fingers(elements, diffusion):
    """Fingers in one diffusion with the same model, four nets, L and W become one instance.

    kpex writes one device per finger, and every device costs a model evaluation at each time point.
    Junction areas and perimeters are summed per net, so the merged device keeps them whichever
    way round each finger was written. A device whose terminals are all one net, a MOS or a
    resistor, is a shorted dummy and is dropped. Returns (element, names of the fingers merged)
    in netlist order."""
    groups = {}
    for element in elements:
        key = element.name
        if element.model.lower() in MOS_MODELS:
            if element.name not in diffusion:
                raise PexError(f"{element.name} has no position in the extraction database")
            values = finger_parameters(element)
            drain, gate, source, bulk = element.nodes
            if set(values) == FINGER_KEYS:
                key = (diffusion[element.name], element.model.lower(), values["l"], values["w"], gate, bulk,
                       frozenset((drain, source)))
        groups.setdefault(key, []).append(element)
    merged = []
    for key, members in groups.items():
        first = members[0]
        if len(set(first.nodes)) == 1:
            continue
        if isinstance(key, str):
            merged.append((first, []))
            continue
        drain, gate, source, bulk = first.nodes
        total = {"w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
        for element in members:
            values = finger_parameters(element)
            flipped = element.nodes[0] != drain
            total["w"] += values["w"]
            total["as"] += values["ad" if flipped else "as"]
            total["ad"] += values["as" if flipped else "ad"]
            total["ps"] += values["pd" if flipped else "ps"]
            total["pd"] += values["ps" if flipped else "pd"]
        length = finger_parameters(first)["l"]
        params = {"w": f"{total['w']:.6g}", "l": f"{length:.6g}", "ng": str(len(members)),
                  **{key: f"{total[key]:.6g}" for key in ("as", "ad", "ps", "pd")}}
        merged.append((Element(first.name, [drain, gate, source, bulk], first.model, params=params),
                       [element.name for element in members]))
    return merged


def diffusions(lvsdb, gds, cell):
    """The Activ region that holds each MOS device of a kpex run, keyed by its netlist name."""
    import klayout.db as db

    from .layout.kit import LAYERS

    if not Path(lvsdb).is_file():
        raise PexError(f"kpex left no extraction database {lvsdb}")
    database = db.LayoutVsSchematic()
    try:
        database.read(str(lvsdb))
    except RuntimeError as error:
        raise PexError(f"KLayout can't read {lvsdb}: {error}") from None
    circuit = database.netlist().circuit_by_name(cell)
    if circuit is None:
        raise PexError(f"{lvsdb} has no circuit {cell}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise PexError(f"{gds} has no cell {cell}")
    activ = layout.layer(*LAYERS[("Activ", "drawing")])
    regions = [polygon.to_dtype(layout.dbu) for polygon in db.Region(top.begin_shapes_rec(activ)).merged().each()]
    found = {}
    for device in circuit.each_device():
        if device.device_class().name.lower() not in MOS_MODELS:
            continue
        point = db.DPoint(device.trans.disp.x, device.trans.disp.y)
        holders = [number for number, region in enumerate(regions) if region.inside(point)]
        if len(holders) != 1:
            raise PexError(f"device {device.expanded_name()} at {point} lies in {len(holders)} Activ regions")
        found["X" + device.expanded_name()] = holders[0]
    return found


# LAYOUT AND KPEX

def flatten(gds, cell, flat_gds):
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PexError(f"KLayout can't read {gds}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise PexError(f"{gds} has no cell {cell}")
    # Labels inside subcells would become ports once flattened, so only the top cell keeps its
    # net labels (datatype 25). Device marker texts on other layers stay for the deck.
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            if layout.get_info(layer).datatype == 25:
                layout.cell(index).shapes(layer).clear()
    top.flatten(-1, True)
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(top.cell_index())
    flat_gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(flat_gds), options)


def kpex_command(flat_gds, cell, run_dir, raw_netlist):
    return [str(KPEX), "extract", "--pdk", KIT, "--gds", str(flat_gds), "--cell", cell,
            "--2.5D", "--mode", "CC", "--blackbox", "true", "--cache-lvs", "false",
            "--out-dir", str(run_dir), "--out-netlist", str(raw_netlist)]


def run_kpex(flat_gds, cell, run_dir, raw_netlist):
    if not KPEX.exists():
        raise PexError(f"kpex is not installed at {KPEX}: run scripts/setup-kpex")
    raw_netlist.unlink(missing_ok=True)
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(spice.kit_root().parent), COLUMNS="160")
    except spice.SpiceError as error:
        raise PexError(str(error)) from None
    log = run_dir.parent / f"{cell}_kpex.log"
    command = kpex_command(flat_gds, cell, run_dir, raw_netlist)
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment,
                                    timeout=TIMEOUT_SECONDS)
    except subprocess.TimeoutExpired:
        raise PexError(f"kpex ran over {TIMEOUT_SECONDS} s on {cell}, log {log}") from None
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise PexError(f"kpex failed on {cell} (exit {result.returncode}), log {log}:\n{tail}")
    if not raw_netlist.exists() or raw_netlist.stat().st_size == 0:
        raise PexError(f"kpex wrote no netlist for {cell}, log {log}")


# INSTANCE COUNTS

def instance_sizes(text, cell, where):
    """How many instances of each model, W and L in um the cell holds, its subcircuits flattened."""
    try:
        found, _ = reader.read(text, where)
    except NetlistError as error:
        raise PexError(str(error)) from None
    counts = Counter()

    def walk(name, depth):
        if name not in found:
            raise PexError(f"no subcircuit {name} in {where}")
        if depth > 20:
            raise PexError(f"{where}: subcircuit {name} calls itself")
        for element in found[name].elements:
            if element.letter != "X":
                continue
            model = element.model.lower()
            if model in found:
                walk(model, depth + 1)
            elif "w" not in element.params and "l" not in element.params:
                raise PexError(f"{element.name} calls {element.model}, no subcircuit of {where} and no sized device")
            elif model not in TIE_MODELS:
                try:
                    size = tuple(round(element.number(key) * 1e6, 3) for key in ("w", "l"))
                except NetlistError as error:
                    raise PexError(str(error)) from None
                counts[(model, *size)] += 1

    walk(cell.lower(), 0)
    return counts


def check_instances(schematic, extracted, cell):
    """Every model and size keeps its instance count through the extraction and the finger merge."""
    drawn = instance_sizes(schematic, cell, "the schematic")
    found = instance_sizes(extracted, cell, "the extracted netlist")
    wrong = [f"{model} w={w:g}u l={l:g}u: {found[key]} extracted against {drawn[key]}"
             for key in sorted(set(drawn) | set(found)) for model, w, l in [key] if drawn[key] != found[key]]
    if wrong:
        raise PexError(f"{cell}: instance counts differ from the schematic's: " + "; ".join(wrong))
    return drawn


def extract(cell, gds, schematic, out_dir):
    out_dir = Path(out_dir)
    netlist = out_dir / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    ports = subcircuit_ports(Path(schematic).read_text(), cell)
    if not Path(gds).exists():
        raise PexError(f"no layout {gds}")
    flat_gds = out_dir / f"{cell}_flat.gds"
    raw_netlist = out_dir / f"{cell}_kpex.spice"
    flatten(gds, cell, flat_gds)
    run_dir = out_dir / f"{cell}_kpex"
    run_kpex(flat_gds, cell, run_dir, raw_netlist)
    raw = raw_netlist.read_text(errors="replace")
    # One device per finger, as kpex wrote it, for the comparison with the merged netlist
    fingers, _ = clean(raw, cell, ports)
    (out_dir / f"{cell}_fingers.spice").write_text(f"* {cell}, extracted by klayout-pex 2.5D, one device per finger\n" + fingers)
    diffusion = diffusions(run_dir / f"{flat_gds.stem}__{cell}" / f"{cell}.lvsdb.gz", flat_gds, cell)
    text, farads = clean(raw, cell, ports, diffusion)
    check_instances(Path(schematic).read_text(), text, cell)
    netlist.write_text(f"* {cell}, extracted by klayout-pex 2.5D, capacitance only, fingers merged\n" + text)
    return netlist, farads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lulgm.pex")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--schematic", type=Path, default=SCHEMATIC)
    parser.add_argument("--out-dir", type=Path, default=ROOT / "build" / "pex")
    args = parser.parse_args(argv)
    gds = args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds"
    try:
        netlist, farads = extract(args.cell, gds, args.schematic, args.out_dir)
    except (PexError, OSError) as error:
        print(f"pex: {error}", file=sys.stderr)
        return 1
    print(f"pex: wrote {netlist}, {farads * 1e15:.2f} fF of wiring")
    return 0


if __name__ == "__main__":
    sys.exit(main())
