import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import plan as plan_module
from . import Help, spice, waveform

ROOT = Path(__file__).resolve().parent.parent
# Static LO levels as a fraction of VDD, one switch of each pair on
STATIC = {"LOIP": 1, "LOIN": 0, "LOQP": 1, "LOQN": 0}


class RfinError(RuntimeError):
    pass


@dataclass(frozen=True)
class Admittance:
    corner: str
    lo: str
    resistance: float
    capacitance: float


def deck(bench_text, block, lo_running=True):
    """The conv bench with its own source network and LO, recording V(RFIN) and the current into RFIN."""
    text = re.sub(r"(?m)^\.include\s+\S*rxfe\.spice\s*$", f".include {Path(block).resolve()}", bench_text)
    text, count = re.subn(r"(?m)^wrdata conv\.dat .*$", "wrdata rfin.dat v(RFIN) i(LBW)", text)
    if count != 1:
        raise RfinError("the conv bench has no wrdata line to take over")
    if not lo_running:
        text, count = re.subn(r"(?m)^[BV](LO\w+) (\w+) 0 (?:v=|pulse\().*$",
                              lambda match: f"V{match[1]} {match[2]} 0 {{{STATIC[match[2]]}*vdd}}", text)
        if count != 4:
            raise RfinError(f"the conv bench has {count} LO sources where four were expected")
    return text


def tone(time, signal, frequency, start, stop):
    """Complex amplitude of one tone over [start, stop] by the trapezoid rule on the simulator's own time points."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise RfinError(f"the record runs from {time[0]:.3g} s to {time[-1]:.3g} s and does not cover {start:.3g} s to {stop:.3g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20 * frequency * (stop - start):
        raise RfinError(f"{np.count_nonzero(inside)} time points are too few for a tone at {frequency:.4g} Hz")
    time, signal = time[inside], signal[inside]
    return 2 / (time[-1] - time[0]) * np.trapezoid(signal * np.exp(-2j * np.pi * frequency * time), time)


def reflections(path, frequencies, start, stop):
    """S11 in dB at each tone, from a record of the source's EMF and the 50 ohm port after its resistance.

    With the EMF E behind 50 ohm, the port's V + 50 I is E, so the reflection is (V - 50 I) / E = 2 V / E - 1."""
    try:
        data = waveform.read_wrdata(path, 4)
    except waveform.WaveformError as error:
        raise RfinError(str(error)) from None
    time = data[:, 0]
    found = []
    for frequency in frequencies:
        emf = tone(time, data[:, 1], frequency, start, stop)
        if abs(emf) == 0:
            raise RfinError(f"{path}: the source has no tone at {frequency:.5g} Hz")
        found.append(20 * math.log10(abs(2 * tone(time, data[:, 3], frequency, start, stop) / emf - 1)))
    return found


def measure(path, frequency, start, stop):
    """Parallel resistance and capacitance at RFIN from a record of V(RFIN) and the current into it."""
    try:
        data = waveform.read_wrdata(path, 4)
    except waveform.WaveformError as error:
        raise RfinError(str(error)) from None
    time = data[:, 0]
    admittance = tone(time, data[:, 3], frequency, start, stop) / tone(time, data[:, 1], frequency, start, stop)
    if admittance.real <= 0:
        raise RfinError(f"{path}: RFIN gives power back at {frequency:.4g} Hz (G = {admittance.real:.3g} S)")
    return float(1 / admittance.real), float(admittance.imag / (2 * math.pi * frequency))


def simulate(block, corner, build, lo_running=True, bench=ROOT / "benches" / "conv.sp"):
    lo = "running" if lo_running else "static"
    folder = Path(build) / f"{corner.name}_{lo}"
    plan = plan_module.load(Path(bench).parent)
    spice.run(spice.prepare(deck(Path(bench).read_text(), block, lo_running), corner), folder, "rfin",
              label=f"RFIN admittance at {corner.name}, LO {lo}")
    return Admittance(corner.name, lo, *measure(folder / "rfin.dat", plan.radio, plan.conv.settle, plan.conv.stop))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lulgm rfin", description="resistance and capacitance at RFIN at fLO + IF",
                                     formatter_class=Help)
    parser.add_argument("--netlist", default="netlist/rxfe.spice", help="the schematic")
    parser.add_argument("--benches", default=str(ROOT / "benches"), help="folder of the conv bench and its plan")
    parser.add_argument("--corner", action="append", help="a corner of the locked limits; all of them if none is given")
    parser.add_argument("--build", default="build/rfin", help="folder of the runs")
    parser.add_argument("--jobs", type=int, default=spice.CORES, help="ngspice runs at once")
    arguments = parser.parse_args(argv)
    try:
        corners = [spice.corner(name) for name in arguments.corner] if arguments.corner else spice.locked_corners()
        jobs = [(corner, running) for corner in corners for running in (True, False)]
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            found = list(pool.map(lambda job: simulate(arguments.netlist, job[0], arguments.build, job[1],
                                                       Path(arguments.benches) / "conv.sp"), jobs))
    except (RfinError, spice.SpiceError, plan_module.PlanError) as error:
        print(f"lulgm rfin: {error}", file=sys.stderr)
        return 2
    print(f"{'corner':<9} {'LO':<8} {'R, ohm':>8} {'C, pF':>7}")
    for row in found:
        print(f"{row.corner:<9} {row.lo:<8} {row.resistance:>8.0f} {row.capacitance * 1e12:>7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
