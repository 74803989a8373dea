import os
from dataclasses import dataclass
from pathlib import Path

from . import design as design_module
from . import noise_sources

PORTS = "RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD VSS"
LNTA_PORTS = "GNI GNQ PGI PGQ OUTI OUTQ VDD VSS"
BRANCHES = (("IP", "OUTI", "LOIP", "IOUTP"), ("IN", "OUTI", "LOIN", "IOUTN"),
            ("QP", "OUTQ", "LOQP", "QOUTP"), ("QN", "OUTQ", "LOQN", "QOUTN"))
FLO = 2.44e9
FIF = 2e6
EDGE = 25e-12


@dataclass(frozen=True)
class Record:
    dbm: float
    settle: float
    window: float
    step: float

    @property
    def stop(self):
        return self.settle + self.window


# Conversion gain record, read by the bench writer and the post script alike. The window is one
# IF period. A 5 ps step limit keeps the I/Q difference of the time discretisation near 0.01 dB.
CONV = Record(dbm=-60.0, settle=50e-9, window=0.5e-6, step=5e-12)

# The rx bench's runs. The gain tones sit at 1, 2 and 3 MHz, so their window is a whole
# period of 1 MHz. The two-tone products are all multiples of 2 MHz, one IF period holds them.
# A 0.7 us noise window holds two bins in 1 to 3 MHz, as many as 0.95 us would. It opens at
# 150 ns because the ss_hot start-up still holds a few percent of the source's noise at 100 ns.
RX_GAIN = Record(dbm=-60.0, settle=50e-9, window=1e-6, step=5e-12)
RX_TONES = Record(dbm=-30.0, settle=50e-9, window=0.5e-6, step=5e-12)
RX_NOISE = Record(dbm=-200.0, settle=150e-9, window=0.7e-6, step=5e-12)
# Input match with the LO running. The tones sit on a 4 MHz grid near 2.40, 2.44 and 2.48 GHz, and
# none lands on another's image about fLO (2.476, 2.436 and 2.400 GHz), so each reads its own reflection.
# Gear at 5 ps damps the bondwire network enough to read a -28 dB match 0.6 dB low, hence 2.5 ps.
S11 = Record(dbm=-50.0, settle=50e-9, window=0.25e-6, step=2.5e-12)
S11_TONES = (2.404e9, 2.444e9, 2.480e9)
PAD_FARADS = 60e-15
GAIN_OFFSETS = (1e6, 2e6, 3e6)
BLOCKER_OFFSETS = (10e6, 22e6)


def _um(value):
    return f"{value:g}u"


def mos(name, d, g, s, b, device):
    return [f"X{name}_{k} {d} {g} {s} {b} sg13_lv_{device.kind} w={_um(device.w)} l={_um(device.l)} ng={device.ng}"
            for k in range(1, device.count + 1)]


def resistor(name, a, b, device, series=False):
    if not series or device.count == 1:
        return [f"X{name}_{k} {a} {b} VSS rppd w={_um(device.w)} l={_um(device.l)}" for k in range(1, device.count + 1)]
    nodes = [a] + [f"{name}_{k}" for k in range(1, device.count)] + [b]
    return [f"X{name}_{k} {nodes[k - 1]} {nodes[k]} VSS rppd w={_um(device.w)} l={_um(device.l)}" for k in range(1, device.count + 1)]


def capacitor(name, plus, minus, device):
    return [f"X{name}_{k} {plus} {minus} cap_cmim w={_um(device.w)} l={_um(device.l)}" for k in range(1, device.count + 1)]


def lnta_pair(point):
    lines = [f".subckt lnta_pair {LNTA_PORTS}"]
    for path, out, nmos_gate, pmos_gate in (("1", "OUTI", "GNI", "PGI"), ("2", "OUTQ", "GNQ", "PGQ")):
        lines += mos(f"MN{path}", out, nmos_gate, "VSS", "VSS", point["lnta.nmos"])
        lines += mos(f"MP{path}", out, pmos_gate, "VDD", "VDD", point["lnta.pmos"])
        lines += resistor(f"RF{path}", out, nmos_gate, point["lnta.rf"], series=True)
    return lines + [".ends lnta_pair"]


def rxfe(point):
    lines = [f".subckt rxfe {PORTS}"]
    # LNTA PAIR
    lines += [f"XLNTA {LNTA_PORTS} lnta_pair"]
    for path in ("I", "Q"):
        # Each inverter biases itself through its own RF, so a trip-point mismatch between the
        # two does not reach the outputs multiplied by their gain, as it would on a shared gate.
        lines += capacitor(f"CCN{path}", f"GN{path}", "RFIN", point["lnta.ccn"])
        # The pmos sets the current from VBP, so no header sits in series with the inverter.
        lines += capacitor(f"CCP{path}", f"PG{path}", "RFIN", point["lnta.ccp"])
        lines += resistor(f"RB{path}", "VBP", f"PG{path}", point["lnta.rb"], series=True)
    lines += capacitor("CIN", "RFIN", "VSS", point["lnta.cin"])
    lines += resistor("RDC", "RFIN", "VSS", point["lnta.rdc"], series=True)
    # MIXER AND TIA
    for branch, source, lo, out in BRANCHES:
        lines += mos(f"MS{branch}", source, lo, f"X{branch}", "VSS", point["mixer.switch"])
        lines += mos(f"MCG{branch}", out, "VCG", f"X{branch}", "VSS", point["tia.cg"])
        lines += mos(f"MB{branch}", f"X{branch}", "VBN", "VSS", "VSS", point["tia.sink"])
        lines += resistor(f"RL{branch}", "VDD", out, point["tia.rl"], series=True)
        lines += capacitor(f"CM{branch}", f"X{branch}", "VSS", point["tia.cm"])
    lines += capacitor("C1I", "XIP", "XIN", point["tia.c1"])
    lines += capacitor("C1Q", "XQP", "XQN", point["tia.c1"])
    # REFERENCE
    # The core runs in weak inversion, so its current is kT/q ln(K) over RS: gm of the
    # weak-inversion devices then tracks 1/RS and the gain tracks RL/RS over process and temperature.
    bias = lambda name: point[f"bias.{name}"]
    lines += mos("MR1", "VBR", "VBR", "VSS", "VSS", bias("reference"))
    lines += mos("MR2", "P1", "VBR", "NS", "VSS", bias("degenerated"))
    lines += resistor("RS", "NS", "VSS", bias("rs"), series=True)
    lines += mos("MR3", "P1", "P1", "VDD", "VDD", bias("mirror"))
    lines += mos("MR4", "VBR", "P1", "VDD", "VDD", bias("mirror"))
    # START-UP
    lines += mos("MSU1", "SX", "VSS", "VDD", "VDD", bias("startup_load"))
    lines += mos("MSU2", "SX", "VBR", "VSS", "VSS", bias("startup_sense"))
    lines += mos("MSU3", "P1", "SX", "VBR", "VSS", bias("startup_kick"))
    # SINK GATE VOLTAGE
    lines += mos("MRS", "VBN", "P1", "VDD", "VDD", bias("mirror"))
    lines += mos("MBD", "VBN", "VBN", "VSS", "VSS", bias("sink_diode"))
    # LNTA PMOS BIAS
    lines += mos("MBF", "VBP", "VBN", "VSS", "VSS", bias("lnta_feed"))
    lines += mos("MPB", "VBP", "VBP", "VDD", "VDD", bias("lnta_diode"))
    # COMMON-GATE GATE VOLTAGE
    lines += mos("MRF", "VCG", "P1", "VDD", "VDD", bias("replica_feed"))
    lines += mos("MRC", "VCG", "VCG", "VCMR", "VSS", bias("replica_cg"))
    lines += mos("MRL", "VCMR", "VCMR", "VSS", "VSS", bias("replica_lnta"))
    lines += capacitor("CDG", "VCG", "VSS", bias("decouple"))
    lines += capacitor("CDN", "VBN", "VSS", bias("decouple"))
    lines += capacitor("CDP", "VDD", "VBP", bias("decouple"))
    return lines + [".ends rxfe"]


def write_netlist(point, path):
    text = [f"* rxfe schematic, written by lulgm netlist from {point.source}", ""]
    text += lnta_pair(point) + [""] + rxfe(point)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")


# BENCHES
MODELS = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]


def _source(point, dbm, offsets=(FIF,)):
    # Several tones are sources in series, from src down to ground
    nodes = ["src"] + [f"src{k}" for k in range(1, len(offsets))] + ["0"]
    names = ["VRF"] + [f"VRF{k}" for k in range(1, len(offsets))]
    return [
        f".param prf={dbm:g}",
        ".param vemf={2*sqrt(2*50*pwr(10,(prf-30)/10))}",
        *[f"{name} {plus} {minus} dc 0 sin(0 {{vemf}} {FLO + offset:.6g})"
          for name, plus, minus, offset in zip(names, nodes, nodes[1:], offsets)],
        "RS src rs_out 50",
        # Board coupling capacitor and bondwire: ideal, bench only.
        "CBLOCK rs_out blk 100p",
        f"LBW blk RFIN {point.bench['lbw_nh']:g}n",
    ]


def _lo():
    # Trapezoids from the time variable: a pulse source's eight breakpoints a period cut
    # ngspice's step to 2.5 ps, which made the conv bench four times slower for the same waveform.
    period = 1 / FLO
    lines = []
    for name, delay in (("LOIP", 0), ("LOIN", period / 2), ("LOQP", period / 4), ("LOQN", 3 * period / 4)):
        shifted = f"(time+{period - delay:.6e})"
        phase = f"({shifted}-{period:.6e}*floor({shifted}/{period:.6e}))"
        lines.append(f"B{name} {name} 0 v={{vdd}}*min(1,max(0,min({phase}/{EDGE:g},({period / 2 + EDGE:.6e}-{phase})/{EDGE:g})))")
    return lines


def _dut():
    return ["VDD VDD 0 {vdd}", f"XDUT RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD 0 rxfe"] + [
        f"CL{name} {name} 0 1p" for name in ("IOUTP", "IOUTN", "QOUTP", "QOUTN")]


def conv_bench(point, netlist):
    return "\n".join([
        f"* conv bench of rxfe, written by lulgm netlist from {point.source}",
        *MODELS, f".include {netlist}", ".param vdd=1.2", "",
        *_source(point, CONV.dbm), *_lo(), *_dut(), "",
        ".option method=gear",
        f".tran 5p {CONV.stop:.6g} 0 {CONV.step:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata conv.dat v(IOUTP,IOUTN) v(QOUTP,QOUTN)",
        ".endc",
        ".end", ""])


SAVED = "v(IOUTP) v(IOUTN) v(QOUTP) v(QOUTN)"


def _rx_bench(point, netlist, title, source, record, record_file):
    return "\n".join([
        f"* {title}, written by lulgm netlist from {point.source}",
        *MODELS, f".include {netlist}", ".param vdd=1.2", "",
        *source, *_lo(), *_dut(), "",
        ".option method=gear",
        f".tran 5p {record.stop:.6g} 0 {record.step:.6g}",
        ".control",
        "set num_threads=1",
        # Every vector of a 6 us noise run took 4.3 GB, and the full form ran out of memory
        f"save {SAVED}",
        "run",
        f"wrdata {record_file} v(IOUTP,IOUTN) v(QOUTP,QOUTN)",
        ".endc",
        ".end", ""])


def rx_gain_bench(point, netlist):
    return _rx_bench(point, netlist, "rx gain run of rxfe, tones at fLO + 1, 2 and 3 MHz",
                     _source(point, RX_GAIN.dbm, GAIN_OFFSETS), RX_GAIN, "gain.dat")


def rx_tones_bench(point, netlist):
    return _rx_bench(point, netlist, "rx two-tone run of rxfe, tones at fLO + 10 and 22 MHz",
                     _source(point, RX_TONES.dbm, BLOCKER_OFFSETS), RX_TONES, "tones.dat")


def rx_noise_bench(point, netlist):
    # The source resistance's noise is a series source whose size lulgm.rx sets at each corner.
    source = _source(point, RX_NOISE.dbm)[2:]
    source[0] = "VRF src 0 dc 0"
    source[1:2] = [".param sigma_source=0",
                   f"VNRS src rs_in dc 0 trrandom(2 {noise_sources.SAMPLE_SECONDS:g} 0 {{sigma_source}} 0)",
                   "RS rs_in rs_out 50"]
    return _rx_bench(point, netlist, "rx noise run of rxfe, transient noise sources", source, RX_NOISE, "noise.dat")


def s11_bench(point, netlist):
    source = _source(point, S11.dbm, [frequency - FLO for frequency in S11_TONES])
    return "\n".join([
        f"* s11 bench of rxfe, tones near 2.40, 2.44 and 2.48 GHz with the LO running, written by lulgm netlist from {point.source}",
        *MODELS, f".include {netlist}", ".param vdd=1.2", "",
        *source,
        # A pad and its ESD diodes stand in as a capacitor at RFIN, in the second run only
        ".param cpad=0", "CPAD RFIN 0 {cpad}",
        *_lo(), *_dut(), "",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        f"tran 5p {S11.stop:.6g} 0 {S11.step:.6g}",
        "wrdata s11.dat v(src) v(rs_out)",
        f"alterparam cpad={PAD_FARADS:g}",
        "reset",
        f"tran 5p {S11.stop:.6g} 0 {S11.step:.6g}",
        "wrdata s11_pad.dat v(src) v(rs_out)",
        ".endc",
        ".end", ""])


def supply_bench(point, netlist):
    period = 1 / FLO
    stop = 20e-9
    return "\n".join([
        f"* supply bench of rxfe, written by lulgm netlist from {point.source}",
        *MODELS, f".include {netlist}", ".param vdd=1.2", "",
        *_source(point, -200), *_lo(), *_dut(), "",
        f".tran 5p {stop:.6e} 0 20p",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran idd_avg avg i(VDD) from={stop - 10 * period:.6e} to={stop:.6e}",
        "let idd_ma = -idd_avg*1000",
        "print idd_ma",
        ".endc",
        ".end", ""])


def startup_bench(point, netlist):
    # Every node starts at 0 V (uic) and VDD ramps, so a reference that can rest at zero current shows it here.
    lines = [
        f"* startup bench of rxfe, written by lulgm netlist from {point.source}",
        *MODELS, f".include {netlist}", ".param vdd=1.2", "",
        "VRAMP VDD 0 pwl(0 {vstart} {tramp} {vdd})", ".param tramp=1u vstart={vdd}",
        "XDUT RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD 0 rxfe",
        "RSRC RFIN blk 50", "CBLOCK blk 0 100p",
        *[f"V{name} {name} 0 0" for name in ("LOIP", "LOIN", "LOQP", "LOQN")],
        *[f"CL{name} {name} 0 1p" for name in ("IOUTP", "IOUTN", "QOUTP", "QOUTN")],
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let idd_op = -i(vramp)",
        "let tia_op = v(vdd) - v(ioutp)",
        "set idd_op = $&idd_op",
        "set tia_op = $&tia_op",
    ]
    ratios = []
    for label, ramp in (("fast", 1e-6), ("slow", 1e-4)):
        stop = 3 * ramp + 2e-6
        window = f"from={stop - 1e-6:g} to={stop:g}"
        lines += [
            f"alterparam tramp={ramp:g}",
            "alterparam vstart=0",
            "reset",
            f"tran 1e-8 {stop:g} 0 1e-7 uic",
            f"meas tran idd_{label} avg i(vramp) {window}",
            f"meas tran out_{label} avg v(ioutp) {window}",
            f"meas tran vdd_{label} avg v(vdd) {window}",
            f"let ratio = -idd_{label}/$idd_op",
            f"set {label}_idd = $&ratio",
            f"let ratio = (vdd_{label} - out_{label})/$tia_op",
            f"set {label}_tia = $&ratio",
        ]
        ratios += [f"${label}_idd", f"${label}_tia"]
    lines += [
        f"compose ratios values {' '.join(ratios)}",
        "let ratio_min = vecmin(ratios)",
        "let ratio_max = vecmax(ratios)",
        "print ratio_min ratio_max",
        ".endc",
        ".end", ""]
    return "\n".join(lines)


BENCHES = {"conv": conv_bench, "supply": supply_bench, "startup": startup_bench,
           "rx_gain": rx_gain_bench, "rx_tones": rx_tones_bench, "rx_noise": rx_noise_bench, "s11": s11_bench}


def write_all(design_path, netlist_path, bench_folder):
    point = design_module.load(design_path)
    write_netlist(point, netlist_path)
    folder = Path(bench_folder)
    folder.mkdir(parents=True, exist_ok=True)
    include = Path(os.path.relpath(Path(netlist_path).resolve(), folder.resolve()))
    for name, maker in BENCHES.items():
        (folder / f"{name}.sp").write_text(maker(point, include.as_posix()))
    return point
