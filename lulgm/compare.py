import math
import re
from pathlib import Path

from . import plan as plan_module
from . import rfin, spice, waveform

# Nodes of the node-by-node comparison: RFIN and the LNTA-I output at fLO + IF, the I TIA input and output at the IF
NODES = ("rfin", "vx", "vy", "vout")
VECTORS = "v(RFIN) v(xdut.outi) v(xdut.xip,xdut.xin) v(IOUTP,IOUTN)"


class CompareError(RuntimeError):
    pass


def deck(bench_text, block):
    """The conv bench on the given block, which also records RFIN, the LNTA output and the TIA input."""
    text = re.sub(r"(?m)^\.include\s+\S*rxfe\.spice\s*$", f".include {Path(block).resolve()}", bench_text)
    text, count = re.subn(r"(?m)^(wrdata conv\.dat .*)$", rf"\1\nwrdata nodes.dat {VECTORS}", text)
    if count != 1:
        raise CompareError("the conv bench has no wrdata line to add to")
    return text


def measure(path, plan):
    """Each node's tone over the available source voltage, in dB."""
    available = waveform.available_voltage(plan.conv.dbm)
    try:
        data = waveform.read_wrdata(path, 8)
        time = data[:, 0]
        start, stop = plan.conv.settle, plan.conv.stop
        found = {"rfin": abs(rfin.tone(time, data[:, 1], plan.radio, start, stop)),
                 "vx": abs(rfin.tone(time, data[:, 3], plan.radio, start, stop)),
                 "vy": waveform.tone_amplitude(time, data[:, 5], plan.f_if, start, stop),
                 "vout": waveform.tone_amplitude(time, data[:, 7], plan.f_if, start, stop)}
    except (waveform.WaveformError, rfin.RfinError) as error:
        raise CompareError(str(error)) from None
    if min(found.values()) <= 0:
        raise CompareError(f"{path}: a node carries no tone")
    return {name: 20 * math.log10(value / available) for name, value in found.items()}


def simulate(block, corner, folder, bench=None):
    """Node gains of a block from one run of its conv bench, and the folder holding conv.dat beside them."""
    bench = Path(bench or Path(__file__).resolve().parent.parent / "benches" / "conv.sp")
    spice.run(spice.prepare(deck(bench.read_text(), block), corner), folder, "conv", label=f"conv at {corner.name}")
    return measure(Path(folder) / "nodes.dat", plan_module.load(bench.parent))


def table(figures, simulated):
    """Lines of predicted, paper's form and corrected, beside simulated gains from the available voltage."""
    paper = {"rfin": 20 * math.log10(figures.pre_gain_paper), **figures.nodes_paper}
    corrected = {"rfin": 20 * math.log10(figures.pre_gain), **figures.nodes}
    lines = [f"{'node':<6} {'paper dB':>9} {'corrected':>9} {'ngspice':>9} {'corrected - ngspice':>20}"]
    for name in NODES:
        lines.append(f"{name:<6} {paper[name]:>9.2f} {corrected[name]:>9.2f} {simulated[name]:>9.2f} "
                     f"{corrected[name] - simulated[name]:>20.2f}")
    return lines
