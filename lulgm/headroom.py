import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import Help, reader, spice

ROOT = Path(__file__).resolve().parent.parent
MARGIN_MIN = 0.050
SWITCH_MAX = 5e-6

# Devices that must stay saturated, by instance group. Diode-connected devices, the LNTA nmos
# among them through RF, hold VDS at VGS by themselves and are left out.
STACKED = {
    "MP1": "LNTA-I pmos source", "MP2": "LNTA-Q pmos source",
    "MCGIP": "common gate IP", "MCGIN": "common gate IN", "MCGQP": "common gate QP", "MCGQN": "common gate QN",
    "MBIP": "sink IP", "MBIN": "sink IN", "MBQP": "sink QP", "MBQN": "sink QN",
    "MR2": "reference degenerated", "MR4": "reference mirror", "MRS": "sink bias feed",
    "MBF": "LNTA bias feed", "MRF": "replica feed",
}
SWITCHES = ("MSIP", "MSIN", "MSQP", "MSQN")
# The LO is static at an operating point, so each phase turns on one switch of each pair.
PHASES = {"I+Q+": {"LOIP": 1, "LOIN": 0, "LOQP": 1, "LOQN": 0}, "I-Q-": {"LOIP": 0, "LOIN": 1, "LOQP": 0, "LOQN": 1}}

# Crossings the operating range allows, run beside the locked corners
CROSSINGS = [
    spice.Corner("ss_cold_low", "ss", 1.14, -40),
    spice.Corner("ff_hot_low", "ff", 1.14, 85),
    spice.Corner("ff_hot", "ff", 1.2, 85),
    spice.Corner("ss_hot_bcs", "ss", 1.14, 85, "bcs", "bcs"),
    spice.Corner("ff_cold_wcs", "ff", 1.26, -40, "wcs", "wcs"),
    spice.Corner("sf_cold", "sf", 1.14, -40),
    spice.Corner("sf_hot", "sf", 1.14, 85),
    spice.Corner("fs_cold", "fs", 1.14, -40),
    spice.Corner("fs_hot", "fs", 1.14, 85),
]


class HeadroomError(RuntimeError):
    pass


@dataclass(frozen=True)
class Margin:
    corner: str
    phase: str
    group: str
    instance: str
    vds: float
    vdsat: float

    @property
    def margin(self):
        return self.vds - self.vdsat


@dataclass(frozen=True)
class SwitchCurrent:
    corner: str
    phase: str
    switch: str
    current: float


# Kit devices other than MOS that the block instantiates; every other call is one of its own cells
KIT_DEVICES = ("rppd", "cap_cmim")


def instances(netlist):
    """{path in ngspice's naming: (group, model)} of the stacked MOS and switch instances of rxfe, its cells walked."""
    found = {}

    def walk(cell, prefix, depth):
        if depth > 10:
            raise HeadroomError(f"{netlist}: subcircuit {cell} calls itself")
        try:
            circuit = reader.subcircuit(netlist, cell)
        except reader.NetlistError as error:
            raise HeadroomError(str(error)) from None
        for element in circuit.elements:
            model = element.model.lower()
            if element.letter != "X":
                continue
            if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                if model not in KIT_DEVICES:
                    walk(model, f"{prefix}.{element.name.lower()}", depth + 1)
                continue
            group = element.name[1:].rsplit("_", 1)[0].upper()
            if group in STACKED or group in SWITCHES:
                found[f"{prefix}.{element.name.lower()}"] = (group, model)

    walk("rxfe", "xdut", 0)
    missing = [group for group in (*STACKED, *SWITCHES) if group not in {value[0] for value in found.values()}]
    if missing:
        raise HeadroomError(f"{netlist}: no instance of {', '.join(missing)}")
    return found


def deck(netlist, found, phase):
    levels = PHASES[phase]
    lines = ["* headroom operating point", f".include {Path(netlist).resolve()}", "VDD VDD 0 {vdd}",
             "XDUT RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD 0 rxfe",
             *(f"V{name} {name} 0 {{{level}*vdd}}" for name, level in levels.items()), ".control", "op"]
    for path, (group, model) in found.items():
        device = f"@n.{path}.n{model}"
        if group in SWITCHES:
            lines.append(f"print {device}[ids]")
        else:
            lines.append(f"print {device}[vds] {device}[vdss]")
    return "\n".join(lines + [".endc", ".end", ""])


def parse(log, found, corner, phase):
    values = {}
    for match in re.finditer(r"(?m)^@n\.(\S+?)\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)\s*$", log):
        try:
            values[(match[1], match[2])] = float(match[3])
        except ValueError:
            raise HeadroomError(f"{corner.name} {phase}: unreadable value {match[0]!r}") from None
    margins, currents = [], {}
    for path, (group, _) in found.items():
        keys = [(path, "ids")] if group in SWITCHES else [(path, "vds"), (path, "vdss")]
        if missing := [key for key in keys if key not in values]:
            raise HeadroomError(f"{corner.name} {phase}: ngspice printed no {missing[0][1]} for {path}")
        if group in SWITCHES:
            currents[group] = currents.get(group, 0.0) + values[(path, "ids")]
        else:
            margins.append(Margin(corner.name, phase, group, path, abs(values[(path, "vds")]), abs(values[(path, "vdss")])))
    # PSP gives ids in the device's own effective orientation, so only its size says anything
    return margins, [SwitchCurrent(corner.name, phase, group, abs(current)) for group, current in currents.items()]


def measure(netlist, corner, phase, build):
    found = instances(netlist)
    folder = Path(build) / f"{corner.name}_{phase.replace('+', 'p').replace('-', 'n')}"
    log = spice.run(spice.prepare(deck(netlist, found, phase), corner), folder, "headroom")
    return parse(log, found, corner, phase)


def worst(margins, switches):
    """The least margin of each group and the largest switch current of each switch, over all runs."""
    least, largest = {}, {}
    for row in margins:
        if row.group not in least or row.margin < least[row.group].margin:
            least[row.group] = row
    for row in switches:
        if row.switch not in largest or abs(row.current) > abs(largest[row.switch].current):
            largest[row.switch] = row
    return least, largest


def failures(least, largest):
    bad = [f"{row.group} {row.margin * 1e3:.1f} mV at {row.corner}" for row in least.values() if not row.margin > MARGIN_MIN]
    bad += [f"{row.switch} {abs(row.current) * 1e6:.2f} uA at {row.corner}" for row in largest.values() if not abs(row.current) < SWITCH_MAX]
    return bad


def report(margins, switches, corners):
    lines = [f"{'group':<7} {'role':<24} " + " ".join(f"{corner.name:>12}" for corner in corners) + f" {'worst':>8}"]
    least, largest = worst(margins, switches)
    for group in STACKED:
        row = []
        for corner in corners:
            values = [item.margin for item in margins if item.group == group and item.corner == corner.name]
            row.append(f"{min(values) * 1e3:>12.0f}" if values else f"{'-':>12}")
        flag = "" if least[group].margin > MARGIN_MIN else "  50 mV or less"
        lines.append(f"{group:<7} {STACKED[group]:<24} " + " ".join(row) + f" {least[group].margin * 1e3:>8.0f}{flag}")
    lines.append("")
    lines.append(f"{'switch':<7} {'dc current, uA':<24} " + " ".join(f"{corner.name:>12}" for corner in corners) + f" {'worst':>8}")
    for switch in SWITCHES:
        row = []
        for corner in corners:
            values = [abs(item.current) for item in switches if item.switch == switch and item.corner == corner.name]
            row.append(f"{max(values) * 1e6:>12.2f}" if values else f"{'-':>12}")
        flag = "" if abs(largest[switch].current) < SWITCH_MAX else "  5 uA or more"
        lines.append(f"{switch:<7} {'':<24} " + " ".join(row) + f" {abs(largest[switch].current) * 1e6:>8.2f}{flag}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lulgm headroom", formatter_class=Help,
                                     description="VDS - Vdsat of every stacked device and the dc current of every mixer "
                                                 "switch at each locked corner and crossing, in both LO phases")
    parser.add_argument("--netlist", default="netlist/rxfe.spice", help="the schematic")
    parser.add_argument("--limits", default=str(spice.LIMITS), help="the locked limits that name the corners")
    parser.add_argument("--build", default="build/headroom", help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=spice.CORES, help="ngspice runs at once")
    parser.add_argument("--no-crossings", dest="crossings", action="store_false", help="the locked corners only")
    arguments = parser.parse_args(argv)
    try:
        corners = spice.locked_corners(arguments.limits) + (CROSSINGS if arguments.crossings else [])
        jobs = [(corner, phase) for corner in corners for phase in PHASES]
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            results = list(pool.map(lambda job: measure(arguments.netlist, *job, arguments.build), jobs))
    except (HeadroomError, spice.SpiceError) as error:
        print(f"lulgm headroom: {error}", file=sys.stderr)
        return 2
    margins = [row for found, _ in results for row in found]
    switches = [row for _, found in results for row in found]
    print("VDS - Vdsat in mV, least over both LO phases, and switch dc current with the LO static")
    print(report(margins, switches, corners))
    bad = failures(*worst(margins, switches))
    for line in bad:
        print(f"below limit: {line}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
