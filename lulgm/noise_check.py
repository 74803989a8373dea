import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import Help, netlist, noise_sources, rx, spice, waveform
from . import plan as plan_module

# Bands and records. Each record gives about 700 independent bins in its band, so its own
# one-sigma error is near 0.16 dB against the 0.5 dB that the check allows.
RF_BAND = (1.94e9, 2.94e9)
RF_RECORD = (20e-9, 0.37e-6)
BASEBAND = (1e6, 3e6)
BASEBAND_RECORD = (2e-6, 177e-6)
# The baseband run holds only the TIA and bias sources, each with its staircase held 5 ns instead of
# 10 ps, flat within 0.004 dB at 3 MHz. A 250 us record at the bench's own sample time would cost hours.
BASEBAND_SECONDS = 5e-9
LIMIT_DB = 0.5
SWITCH_PROBE_VOLTS = 1e-3


class CheckError(RuntimeError):
    pass


@dataclass
class Comparison:
    name: str
    ratio_db: float
    error_db: float
    bins: int

    @property
    def passed(self):
        return abs(self.ratio_db) <= LIMIT_DB

    def line(self):
        verdict = "agrees" if self.passed else "DISAGREES"
        return (f"{self.name}: transient over .noise {self.ratio_db:+.3f} dB, one-sigma error {self.error_db:.3f} dB "
                f"over {self.bins} bins, {verdict} within {LIMIT_DB} dB")


# ON-RESISTANCE
def on_resistances(block, voltages, header, vdd, folder):
    """Each switch with its gate at VDD and 1 mV across its channel, centred on its node voltages."""
    lines = ["* switch on-resistance, written by lulgm.noise_check", f".include {Path(header).resolve()}"]
    control = [".control", "set num_threads=1", "op"]
    switches = [device for device in block.noisy if device.role == "switch"]
    for index, device in enumerate(switches):
        middle = (voltages[device.nodes[0]] + voltages[device.nodes[2]]) / 2
        copy = noise_sources.Device(f"X{index}", device.kind, device.model, [f"d{index}", f"g{index}", f"s{index}", f"b{index}"],
                                    dict(device.params))
        lines += [f"Vd{index} d{index} 0 {middle + SWITCH_PROBE_VOLTS / 2:.9g}", f"Vg{index} g{index} 0 {vdd:.6g}",
                  f"Vs{index} s{index} 0 {middle - SWITCH_PROBE_VOLTS / 2:.9g}",
                  f"Vb{index} b{index} 0 {voltages.get(device.nodes[3], 0.0):.9g}", copy.line()]
        control += [f"let ron_{index} = {SWITCH_PROBE_VOLTS:g}/(-i(vd{index}))", f"print ron_{index}"]
    log = spice.run("\n".join(lines + control + [".endc", ".end", ""]), folder, "ron")
    found = spice.values(log)
    resistances = {}
    for index, device in enumerate(switches):
        value = found.get(f"ron_{index}")
        if value is None or not 1 < value < 1e5:
            raise CheckError(f"no on-resistance for {device.name} ({value})")
        resistances[device.name] = value
    return resistances


# LTI CIRCUIT
def lti_text(block, densities, resistances, roles, seconds=noise_sources.SAMPLE_SECONDS):
    """The rx bench's noisy copy, each switch turned into its on-resistance, keeping the sources of the given roles."""
    switches = {device.name: device for device in block.noisy if device.role == "switch"}
    role_of = {device.name.lower(): device.role for device in block.noisy}
    lines = []
    for line in noise_sources.insert(block, densities, seconds=seconds).split("\n"):
        words = line.split()
        if words and words[0] in switches:
            device = switches[words[0]]
            # Drain as written in the copy, which is the series source's inner net
            lines.append(f"RON{noise_sources.JOIN}{device.name} {words[1]} {words[3]} {resistances[device.name]:.6g}")
            continue
        match = noise_sources.SOURCE_NAME.match(words[0]) if words else None
        if match and role_of[match[2].lower()] not in roles:
            if match[1].upper() == "VNS":
                # A dropped series source becomes a short
                lines.append(f"VNS{noise_sources.JOIN}{match[2]} {words[1]} {words[2]} dc 0")
            continue
        lines.append(line)
    return "\n".join(lines)


def noise_deck(template, header, block_path, temperature, analyses):
    deck = rx.bench_deck(template, header, block_path, replace=[("VRF src 0 dc 0", "VRF src 0 dc 0 ac 1")])
    # The source resistance at 290 K, as the transient's source is sized
    deck = re.sub(r"(?m)^RS rs_in rs_out 50$", f"RS rs_in rs_out 50 dtemp={noise_sources.SOURCE_KELVIN - 273.15 - temperature:.6g}", deck)
    control = [".control", "set num_threads=1"]
    for index, (output, low, high, points, name) in enumerate(analyses, 1):
        control += [f"noise {output} VRF lin {points} {low:g} {high:g}",
                    f"wrdata {name} noise{2 * index - 1}.onoise_spectrum"]
    deck = re.sub(r"(?ms)^\.option method=gear\b[^\n]*\n\.tran\b.*?^\.endc\s*$", "\n".join(control + [".endc"]), deck)
    if "noise v(" not in deck:
        raise CheckError("the rx noise deck has no .tran and .control to replace")
    return deck


def transient_deck(template, header, block_path, source_density, record, step, probes, seed):
    deck = rx.noise_deck(template, header, block_path, source_density, "trrandom", seed, record[1])
    # No switch is left to drive, so the LO is held at 0 V. A pulse source would put a breakpoint at every LO
    # edge of the 177 us baseband record.
    deck, count = re.subn(r"(?m)^[BV](LO\w+) (LO\w+) 0 .*$", r"V\1 \2 0 dc 0", deck)
    if count != 4:
        raise CheckError(f"the rx noise deck has {count} LO sources where four were expected")
    deck = re.sub(r"(?m)^\.tran\b.*$", f".tran {step:g} {record[1]:.6g} 0 {step:g}", deck)
    nodes = " ".join(probe for probe in probes if "," not in probe)
    deck = deck.replace(f"save {netlist.SAVED}", f"save {netlist.SAVED} {nodes}".rstrip())
    return re.sub(r"(?m)^wrdata .*$", f"wrdata record.dat {' '.join(probes)}", deck)


# SPECTRA
def read_density(path):
    rows = waveform.read_wrdata(path, 2)
    return rows[:, 0], rows[:, 1] ** 2


def band_spectrum(time, signal, start, stop, band, step):
    """One-sided periodogram of a uniform resampling over [start, stop], at the bins inside the band."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise CheckError(f"the record runs from {time[0]:.3g} s to {time[-1]:.3g} s, short of {stop:.3g} s")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()
    spectrum = np.fft.rfft(samples)
    frequencies = np.fft.rfftfreq(count, step)
    density = 2 * step / count * np.abs(spectrum) ** 2
    inside = (frequencies >= band[0]) & (frequencies <= band[1])
    return frequencies[inside], density[inside]


def compare(name, records, predicted):
    """Sum of the transient's bins over the sum of .noise at the same bins, and its statistical error."""
    measured, expected = 0.0, 0.0
    weights = []
    for (frequencies, density), (noise_frequencies, noise_density) in zip(records, predicted):
        at = np.interp(frequencies, noise_frequencies, noise_density)
        measured += float(np.sum(density))
        expected += float(np.sum(at))
        weights += list(at)
    weights = np.array(weights)
    if expected <= 0 or measured <= 0 or len(weights) == 0:
        raise CheckError(f"{name}: no noise to compare")
    bins = float(np.sum(weights) ** 2 / np.sum(weights ** 2))
    return Comparison(name, 10 * math.log10(measured / expected), 10 * math.log10(1 + 1 / math.sqrt(bins)), len(weights))


# CHECK
def check(netlist_path, corner, out, jobs=2, seed=1):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    header = rx.corner_header(corner, out / "header")
    block = rx.read_block(netlist_path)
    voltages, densities, source_density, _ = rx.size_sources(block, header, out, corner.vdd, corner.temp)
    resistances = on_resistances(block, voltages, header, corner.vdd, out / "ron")
    template = (rx.BENCHES / "rx_noise.sp").read_text()
    every = lti_text(block, densities, resistances, {"rf", "switch", "baseband"})
    slow = lti_text(block, densities, resistances, {"baseband"}, BASEBAND_SECONDS)
    quiet = lti_text(block, densities, resistances, set())
    # The baseband run has no switch sources, so its .noise takes the on-resistances as noiseless
    quiet_switches = re.sub(rf"(?m)^(RON{noise_sources.JOIN}\S+ .*)$", r"\1 noisy=0", quiet)
    paths = {}
    for name, text in (("every", every), ("slow", slow), ("quiet", quiet), ("quiet_switches", quiet_switches)):
        paths[name] = out / f"rxfe_lti_{name}.spice"
        paths[name].write_text(f"* rxfe with each switch as its on-resistance, written by lulgm.noise_check\n{text}")
    rf_points, baseband_points = 101, 21
    decks = {
        "noise_rf": noise_deck(template, header, paths["quiet"], corner.temp,
                               [("v(xdut.outi)", *RF_BAND, rf_points, "outi.dat"), ("v(xdut.outq)", *RF_BAND, rf_points, "outq.dat")]),
        "noise_baseband": noise_deck(template, header, paths["quiet_switches"], corner.temp,
                                     [("v(IOUTP,IOUTN)", *BASEBAND, baseband_points, "i.dat"),
                                      ("v(QOUTP,QOUTN)", *BASEBAND, baseband_points, "q.dat")]),
        "tran_rf": transient_deck(template, header, paths["every"], source_density, RF_RECORD, 5e-12,
                                  ["v(xdut.outi)", "v(xdut.outq)"], seed),
        # The source resistance acts through the LNTA, so the baseband run leaves it out
        "tran_baseband": re.sub(r"(?m)^VNRS src rs_in .*$", "VNRS src rs_in dc 0", transient_deck(
            template, header, paths["slow"], source_density, BASEBAND_RECORD, BASEBAND_SECONDS,
            ["v(IOUTP,IOUTN)", "v(QOUTP,QOUTN)"], seed)),
    }

    def one(name):
        return name, spice.run_timed(decks[name], out / name, name, 60)[1]

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        seconds = dict(pool.map(one, ["tran_baseband", "tran_rf", "noise_rf", "noise_baseband"]))
    rf = waveform.read_wrdata(out / "tran_rf" / "record.dat", 4)
    baseband = waveform.read_wrdata(out / "tran_baseband" / "record.dat", 4)
    results = [
        compare("LNTA outputs near 2.44 GHz, RF sources and switches",
                [band_spectrum(rf[:, 0], rf[:, column], *RF_RECORD, RF_BAND, 5e-12) for column in (1, 3)],
                [read_density(out / "noise_rf" / name) for name in ("outi.dat", "outq.dat")]),
        compare("baseband outputs at 1 to 3 MHz, TIA and bias sources",
                [band_spectrum(baseband[:, 0], baseband[:, column], *BASEBAND_RECORD, BASEBAND, 1e-9) for column in (1, 3)],
                [read_density(out / "noise_baseband" / name) for name in ("i.dat", "q.dat")]),
    ]
    return results, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lulgm noise-check",
                                     description="transient noise sources against .noise, each switch as its on-resistance",
                                     formatter_class=Help)
    parser.add_argument("--netlist", default="netlist/rxfe.spice", help="the schematic")
    parser.add_argument("--corner", default="tt", help="a corner of the locked limits")
    parser.add_argument("--build", default="build/noise_check", help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=min(2, spice.CORES), help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    try:
        results, seconds = check(arguments.netlist, spice.corner(arguments.corner), arguments.build, arguments.jobs)
    except (CheckError, rx.RxError, noise_sources.NoiseSourceError, spice.SpiceError, waveform.WaveformError,
            plan_module.PlanError) as error:
        print(f"lulgm noise-check: {error}", file=sys.stderr)
        return 1
    for name, cpu in seconds.items():
        print(f"{name}: {cpu:.1f} CPU-s")
    for result in results:
        print(result.line())
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
