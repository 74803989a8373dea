import math
import re
from dataclasses import dataclass, field

from . import reader, spice

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd"}
QUIET_MODELS = {"cap_cmim"}
LO_PORTS = ("LOIP", "LOIN", "LOQP", "LOQN")
BOLTZMANN = 1.380649e-23
# The source is counted at 290 K whatever the corner's temperature
SOURCE_KELVIN = 290.0
# Sample time of the trrandom staircase, which keeps the density within 0.21 dB up to the fifth LO
# harmonic (sinc squared at 12.2 GHz). Every source takes the same one: two sample times put pairs of
# breakpoints a rounding error apart, and ngspice then stopped on a time step too small or ran six times slower.
SAMPLE_SECONDS = 10e-12
RF_BAND = (2.40e9, 2.48e9)
IF_BAND = (1e6, 3e6)
JOIN = "__"


class NoiseSourceError(RuntimeError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    model: str
    nodes: list
    params: dict = field(default_factory=dict)
    value: str = ""
    role: str = ""

    @property
    def noisy(self):
        return self.kind in ("mos", "resistor")

    @property
    def across(self):
        """The two nets that a current source across the device joins: drain and source, or the two ends."""
        return [self.nodes[0], self.nodes[2]] if self.kind == "mos" else self.nodes[:2]

    def line(self, nodes=None):
        nodes = nodes or self.nodes
        words = [self.name, *nodes]
        words += [self.model] if self.name[0].upper() == "X" else [self.value]
        words += [f"{key}={value}" for key, value in self.params.items()]
        return " ".join(words)


@dataclass
class Block:
    name: str
    ports: list
    devices: list

    def text(self, extra=()):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        lines += [device.line() for device in self.devices] + list(extra)
        return "\n".join(lines + [f".ends {self.name}", ""])

    @property
    def noisy(self):
        return [device for device in self.devices if device.noisy]


# FLATTENING
def _kind(element, defined):
    letter = element.letter
    if letter == "X":
        model = element.model.lower()
        if model in defined:
            return "subcircuit"
        if model in MOS_MODELS:
            return "mos"
        if model in RESISTOR_MODELS:
            return "resistor"
        if model in QUIET_MODELS:
            return "quiet"
        raise NoiseSourceError(f"{element.name} is a {element.model}, a device kind that the noise sources do not know")
    if letter == "C":
        return "quiet"
    if letter == "R":
        return "resistor"
    raise NoiseSourceError(f"{element.name} is a device kind that the noise sources do not know")


def flatten(text, top="rxfe", where="netlist"):
    """The top subcircuit with every own subcircuit written out, as ngspice reads it."""
    try:
        found, _ = reader.read(text, where)
    except reader.NetlistError as error:
        raise NoiseSourceError(str(error)) from None
    if top.lower() not in found:
        raise NoiseSourceError(f"{where} has no subcircuit {top}")
    devices, names = [], set()

    def walk(subcircuit, path, nets, depth):
        if depth > 20:
            raise NoiseSourceError(f"subcircuit {subcircuit.name} calls itself")
        for element in subcircuit.elements:
            kind = _kind(element, found)
            mapped = [nets.get(node, node if node == "0" else f"{path}{node}") for node in element.nodes]
            if kind == "subcircuit":
                inner = found[element.model.lower()]
                if len(inner.ports) != len(mapped):
                    raise NoiseSourceError(f"{path}{element.name} gives {len(mapped)} nodes to {inner.name}, which has {len(inner.ports)} ports")
                if element.params:
                    raise NoiseSourceError(f"{path}{element.name} passes parameters to {inner.name}, which the noise sources do not follow")
                walk(inner, f"{path}{element.name}{JOIN}", dict(zip(inner.ports, mapped)), depth + 1)
                continue
            # A flattened name keeps the element's own letter in front, which ngspice reads as its kind
            name = f"{path}{element.name}" if not path or element.letter == "X" else f"{element.letter}{JOIN}{path}{element.name}"
            if name.lower() in names:
                raise NoiseSourceError(f"two devices flatten to the name {name}")
            names.add(name.lower())
            model = element.model if element.letter == "X" else ""
            devices.append(Device(name, kind, model, mapped, dict(element.params), element.value))

    block = found[top.lower()]
    walk(block, "", {port: port for port in block.ports}, 0)
    return Block(block.name, list(block.ports), devices)


# ROLES
def classify(block):
    """Switch, RF or baseband for every noisy device, from the connections alone."""
    ports = {port.upper(): port for port in block.ports}
    missing = [port for port in LO_PORTS + ("RFIN",) if port not in ports]
    if missing:
        raise NoiseSourceError(f"{block.name} has no port {', '.join(missing)}")
    gates = {ports[port] for port in LO_PORTS}
    switches = [device for device in block.devices if device.kind == "mos" and device.nodes[1] in gates]
    for port in LO_PORTS:
        if not any(device.nodes[1] == ports[port] for device in switches):
            raise NoiseSourceError(f"no switch has its gate on {port}")
    channel = {}
    for device in switches:
        for node in (device.nodes[0], device.nodes[2]):
            channel[node] = channel.get(node, 0) + 1
    # The LNTA outputs are the channel nets that two switches share
    rf_nets = {node for node, count in channel.items() if count >= 2}
    if not rf_nets:
        raise NoiseSourceError("no two switches share a net, so the LNTA outputs can't be found")
    lnta = [device for device in block.devices
            if device.kind == "mos" and device not in switches and (device.nodes[0] in rf_nets or device.nodes[2] in rf_nets)]
    rf_nets |= {device.nodes[1] for device in lnta} | {ports["RFIN"]}
    for device in block.noisy:
        if device in switches:
            device.role = "switch"
        elif device in lnta or device.kind == "resistor" and set(device.nodes[:2]) & rf_nets:
            device.role = "rf"
        else:
            device.role = "baseband"
    return block


# SIZING
def _isolated(device, index, voltages, vdd):
    """An isolated copy of one device at its operating point, and the node whose noise is its source."""
    def level(node):
        if node == "0":
            return 0.0
        if node not in voltages:
            raise NoiseSourceError(f"the operating point has no voltage for {node} of {device.name}")
        return voltages[node]

    tag = f"n{index}"
    copy = Device(f"{device.name[0]}{tag}", device.kind, device.model, [], dict(device.params), device.value)
    if device.role == "switch":
        # On state: gate at VDD and both channel ends at their mean level. The drain floats on a zero
        # current source, so its noise is the open-circuit voltage, the series source of the switch.
        middle = (level(device.nodes[0]) + level(device.nodes[2])) / 2
        copy.nodes = [f"{tag}d", f"{tag}g", f"{tag}s", f"{tag}b"]
        lines = [f"I{tag}d 0 {tag}d dc 0", f"V{tag}g {tag}g 0 {vdd:.6g}", f"V{tag}s {tag}s 0 {middle:.9g} ac 1",
                 f"V{tag}b {tag}b 0 {level(device.nodes[3]):.9g}", copy.line()]
        return lines, f"{tag}d", f"V{tag}s"
    copy.nodes = [f"{tag}t{number}" for number in range(len(device.nodes))]
    lines = [f"V{tag}t{number} {tag}t{number} 0 {level(node):.9g}" + " ac 1" * (number == 0)
             for number, node in enumerate(device.nodes)]
    # The short-circuit current of the first terminal, as a voltage
    lines += [copy.line(), f"H{tag} {tag}o 0 V{tag}t0 1"]
    return lines, f"{tag}o", f"V{tag}t0"


def sizing_deck(block, voltages, header, vdd, source_ohms=50.0, temperature=27.0, rf_band=RF_BAND, if_band=IF_BAND):
    lines = ["* noise source sizing, written by lulgm.noise_sources", header, ""]
    control = [".control", "set num_threads=1"]
    analyses = 0
    for index, device in enumerate(block.noisy):
        circuit, output, source = _isolated(device, index, voltages, vdd)
        lines += circuit
        low, high = rf_band if device.role == "rf" else if_band
        points = 5 if device.role == "rf" else 11
        analyses += 1
        control += [f"noise v({output}) {source} lin {points} {low:g} {high:g}",
                    f"let density_{index} = mean(noise{2 * analyses - 1}.onoise_spectrum^2)", f"print density_{index}"]
    # Source resistance at 290 K, as a series voltage
    lines += [f"Rsource source 0 {source_ohms:g} dtemp={SOURCE_KELVIN - 273.15 - temperature:.6g}", "Vsource_in source_in 0 dc 0 ac 1",
              "Rsource_in source_in 0 1"]
    analyses += 1
    control += [f"noise v(source) Vsource_in lin 5 {rf_band[0]:g} {rf_band[1]:g}",
                f"let density_source = mean(noise{2 * analyses - 1}.onoise_spectrum^2)", "print density_source"]
    return "\n".join(lines + [""] + control + [".endc", ".end", ""])


def read_densities(log, block):
    found = spice.values(log)
    densities = {}
    for index, device in enumerate(block.noisy):
        value = found.get(f"density_{index}")
        if value is None or not math.isfinite(value) or value <= 0:
            raise NoiseSourceError(f"the sizing run gave no density for {device.name} (density_{index} = {value})")
        densities[device.name] = value
    source = found.get("density_source")
    if source is None or not math.isfinite(source) or source <= 0:
        raise NoiseSourceError(f"the sizing run gave no density for the source resistance ({source})")
    return densities, source


def sigma(density, seconds):
    """Standard deviation of a staircase held for the given time whose one-sided density is the given one."""
    return math.sqrt(density / (2 * seconds))


def source_function(density, form="trrandom", seconds=SAMPLE_SECONDS):
    """A source of the given one-sided density."""
    if form == "trrandom":
        return f"trrandom(2 {seconds:g} 0 {sigma(density, seconds):.6e} 0)"
    if form == "trnoise":
        return f"trnoise({sigma(density, seconds):.6e} {seconds:g} 0 0)"
    raise NoiseSourceError(f"no noise source form {form!r}")


# INSERTION
def insert(block, densities, form="trrandom", seconds=SAMPLE_SECONDS):
    """The block's text with one source for each noisy device.

    A current source across a device is a trrandom voltage driving a unit transconductance. ngspice 45
    held a trrandom current source at its first values once a trrandom voltage source shared the run."""
    devices, extra = [], []
    for device in block.devices:
        if not device.noisy:
            devices.append(device)
            continue
        if device.name not in densities:
            raise NoiseSourceError(f"{device.name} has no density")
        function = source_function(densities[device.name], form, seconds)
        if device.role == "switch":
            inner = f"{device.name}{JOIN}NS"
            moved = Device(device.name, device.kind, device.model, [inner, *device.nodes[1:]], device.params, device.value, device.role)
            devices.append(moved)
            extra.append(f"VNS{JOIN}{device.name} {device.nodes[0]} {inner} dc 0 {function}")
        else:
            devices.append(device)
            control = f"{device.name}{JOIN}NC"
            extra += [f"GNS{JOIN}{device.name} {' '.join(device.across)} {control} 0 1",
                      f"VNC{JOIN}{device.name} {control} 0 dc 0 {function}"]
    return Block(block.name, block.ports, devices).text(extra)


SOURCE_NAME = re.compile(rf"(?i)(GNS|VNC|VNS){JOIN}(\S+)$")


def verify(text, top="rxfe"):
    """Every noisy device of a written copy has its one source, across it or in series with it."""
    lines = [line for _, line in reader.logical_lines(text)]
    sources = {}
    for line in lines:
        words = line.split()
        match = SOURCE_NAME.match(words[0])
        if match:
            sources.setdefault(match[2].lower(), []).append((match[1].upper(), words[1:]))
    plain = "\n".join(line for line in lines if not SOURCE_NAME.match(line.split()[0]))
    block = flatten(plain, top, "the noisy copy")
    # Each series source sits between a switch's own drain net and the net that the switch had
    for found in sources.values():
        for letter, nodes in found:
            users = [device for device in block.devices if nodes[1] in device.nodes]
            if letter == "VNS" and len(users) == 1 and users[0].kind == "mos" and users[0].nodes[0] == nodes[1]:
                users[0].nodes[0] = nodes[0]
    classify(block)
    for device in block.noisy:
        found = sorted(sources.pop(device.name.lower(), []))
        letters = [letter for letter, _ in found]
        if device.role == "switch":
            if letters != ["VNS"] or found[0][1][:2] != [device.nodes[0], f"{device.name}{JOIN}NS"]:
                raise NoiseSourceError(f"{device.name} has no one noise source in series with its drain ({', '.join(letters) or 'none'})")
            continue
        if letters != ["GNS", "VNC"]:
            raise NoiseSourceError(f"{device.name} has noise sources {', '.join(letters) or 'none'}, where one GNS and its VNC were expected")
        current, control = found[0][1], found[1][1]
        inner = f"{device.name}{JOIN}NC"
        if current[:2] != device.across:
            raise NoiseSourceError(f"the source of {device.name} is not across {' and '.join(device.across)}")
        if current[2:5] != [inner, "0", "1"] or control[:2] != [inner, "0"]:
            raise NoiseSourceError(f"the source of {device.name} is not a unit transconductance from its own control voltage")
    if sources:
        raise NoiseSourceError(f"noise sources with no device: {', '.join(sorted(sources))}")
    return block
