import os
from pathlib import Path

from . import design as design_module
from . import noise_sources, plan as plan_module, spec as spec_module
from .plan import EDGE, PAD_FARADS

PORTS = "RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD VSS"
LNTA_PORTS = "GNI GNQ PGI PGQ OUTI OUTQ VDD VSS"
BASEBAND_PORTS = "OUTI OUTQ LOIP LOIN LOQP LOQN XIP XIN XQP XQN IOUTP IOUTN QOUTP QOUTN VCG VBN VDD VSS"
BIAS_PORTS = "VBP VBN VCG VDD VSS"
CAPACITOR_PORTS = "RFIN GNI GNQ PGI PGQ XIP XIN XQP XQN VCG VBN VBP VDD VSS"
BRANCHES = (("IP", "OUTI", "LOIP", "IOUTP"), ("IN", "OUTI", "LOIN", "IOUTN"),
            ("QP", "OUTQ", "LOQP", "QOUTP"), ("QN", "OUTQ", "LOQN", "QOUTN"))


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


def baseband(point):
    lines = [f".subckt baseband {BASEBAND_PORTS}"]
    for branch, source, lo, out in BRANCHES:
        lines += mos(f"MS{branch}", source, lo, f"X{branch}", "VSS", point["mixer.switch"])
        lines += mos(f"MCG{branch}", out, "VCG", f"X{branch}", "VSS", point["tia.cg"])
        lines += mos(f"MB{branch}", f"X{branch}", "VBN", "VSS", "VSS", point["tia.sink"])
        lines += resistor(f"RL{branch}", "VDD", out, point["tia.rl"], series=True)
    return lines + [".ends baseband"]


def bias(point):
    lines = [f".subckt bias {BIAS_PORTS}"]
    # REFERENCE
    # The core runs in weak inversion, so its current is kT/q ln(K) over RS: gm of the
    # weak-inversion devices then tracks 1/RS and the gain tracks RL/RS over process and temperature.
    device = lambda name: point[f"bias.{name}"]
    lines += mos("MR1", "VBR", "VBR", "VSS", "VSS", device("reference"))
    lines += mos("MR2", "P1", "VBR", "NS", "VSS", device("degenerated"))
    lines += resistor("RS", "NS", "VSS", device("rs"), series=True)
    lines += mos("MR3", "P1", "P1", "VDD", "VDD", device("mirror"))
    lines += mos("MR4", "VBR", "P1", "VDD", "VDD", device("mirror"))
    # START-UP
    lines += mos("MSU1", "SX", "VSS", "VDD", "VDD", device("startup_load"))
    lines += mos("MSU2", "SX", "VBR", "VSS", "VSS", device("startup_sense"))
    lines += mos("MSU3", "P1", "SX", "VBR", "VSS", device("startup_kick"))
    # SINK GATE VOLTAGE
    lines += mos("MRS", "VBN", "P1", "VDD", "VDD", device("mirror"))
    lines += mos("MBD", "VBN", "VBN", "VSS", "VSS", device("sink_diode"))
    # LNTA PMOS BIAS
    lines += mos("MBF", "VBP", "VBN", "VSS", "VSS", device("lnta_feed"))
    lines += mos("MPB", "VBP", "VBP", "VDD", "VDD", device("lnta_diode"))
    # COMMON-GATE GATE VOLTAGE
    lines += mos("MRF", "VCG", "P1", "VDD", "VDD", device("replica_feed"))
    lines += mos("MRC", "VCG", "VCG", "VCMR", "VSS", device("replica_cg"))
    lines += mos("MRL", "VCMR", "VCMR", "VSS", "VSS", device("replica_lnta"))
    return lines + [".ends bias"]


def capacitor_arrays(point):
    lines = [f".subckt capacitor_arrays {CAPACITOR_PORTS}"]
    for path in ("I", "Q"):
        lines += capacitor(f"CCN{path}", f"GN{path}", "RFIN", point["lnta.ccn"])
        lines += capacitor(f"CCP{path}", f"PG{path}", "RFIN", point["lnta.ccp"])
    lines += capacitor("CIN", "RFIN", "VSS", point["lnta.cin"])
    for branch, _, _, _ in BRANCHES:
        lines += capacitor(f"CM{branch}", f"X{branch}", "VSS", point["tia.cm"])
    lines += capacitor("C1I", "XIP", "XIN", point["tia.c1"])
    lines += capacitor("C1Q", "XQP", "XQN", point["tia.c1"])
    lines += capacitor("CDG", "VCG", "VSS", point["bias.decouple"])
    lines += capacitor("CDN", "VBN", "VSS", point["bias.decouple"])
    lines += capacitor("CDP", "VDD", "VBP", point["bias.decouple"])
    return lines + [".ends capacitor_arrays"]


def rxfe(point):
    lines = [f".subckt rxfe {PORTS}",
             f"XLNTA {LNTA_PORTS} lnta_pair",
             f"XBASEBAND {BASEBAND_PORTS} baseband",
             f"XBIAS {BIAS_PORTS} bias",
             f"XCAPACITORS {CAPACITOR_PORTS} capacitor_arrays"]
    for path in ("I", "Q"):
        # Each inverter biases itself through its own RF, so a trip-point mismatch between the
        # two does not reach the outputs multiplied by their gain, as it would on a shared gate.
        # The pmos sets the current from VBP through RB, so no header sits in series with the inverter.
        lines += resistor(f"RB{path}", "VBP", f"PG{path}", point["lnta.rb"], series=True)
    lines += resistor("RDC", "RFIN", "VSS", point["lnta.rdc"], series=True)
    return lines + [".ends rxfe"]


CELLS = (lnta_pair, baseband, bias, capacitor_arrays, rxfe)


def write_netlist(point, path):
    text = [f"* rxfe schematic, written by lulgm netlist from {point.source}"]
    for cell in CELLS:
        text += [""] + cell(point)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")


# BENCHES
MODELS = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ"]


def _source(point, plan, dbm, offsets=None):
    # Several tones are sources in series, from src down to ground
    offsets = (plan.f_if,) if offsets is None else offsets
    nodes = ["src"] + [f"src{k}" for k in range(1, len(offsets))] + ["0"]
    names = ["VRF"] + [f"VRF{k}" for k in range(1, len(offsets))]
    return [
        f".param prf={dbm:g}",
        ".param vemf={2*sqrt(2*50*pwr(10,(prf-30)/10))}",
        *[f"{name} {plus} {minus} dc 0 sin(0 {{vemf}} {plan.f_lo + offset:.10g})"
          for name, plus, minus, offset in zip(names, nodes, nodes[1:], offsets)],
        "RS src rs_out 50",
        # Board coupling capacitor and bondwire: ideal, bench only.
        "CBLOCK rs_out blk 100p",
        f"LBW blk RFIN {point.bench['lbw_nh']:g}n",
    ]


# LO SOURCES
# Delays of the four LO phases, as fractions of the LO period
LO_PHASES = (("LOIP", 0.0), ("LOIN", 0.5), ("LOQP", 0.25), ("LOQN", 0.75))
# Pulse sources give ngspice a breakpoint at every LO edge. A trapezoid built from floor() of the time has no
# corner that the step can land on, and the error that leaves is not periodic, so the rx decks, whose figures sit
# near the simulator's floor, take pulse sources. The other benches keep what their own accuracy and CPU favour.
LO_FORMS = {"conv": "trapezoid", "supply": "trapezoid", "s11": "trapezoid", "rx": "pulse"}


MIN_BREAK = 1e-13


def _exact(value):
    return f"{value:.15g}"


def lo_sources(plan, form):
    period = 1 / plan.f_lo
    if form == "pulse":
        return [f"V{name} {name} 0 pulse(0 {{vdd}} {_exact(fraction * period)} {EDGE:g} {EDGE:g} "
                f"{_exact(period / 2 - EDGE)} {_exact(period)})" for name, fraction in LO_PHASES]
    if form != "trapezoid":
        raise ValueError(f"no LO form {form!r}")
    lines = []
    for name, fraction in LO_PHASES:
        shifted = f"(time+{period * (1 - fraction):.6e})"
        phase = f"({shifted}-{period:.6e}*floor({shifted}/{period:.6e}))"
        lines.append(f"B{name} {name} 0 v={{vdd}}*min(1,max(0,min({phase}/{EDGE:g},({period / 2 + EDGE:.6e}-{phase})/{EDGE:g})))")
    return lines


def _dut():
    return ["VDD VDD 0 {vdd}", f"XDUT RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD 0 rxfe"] + [
        f"CL{name} {name} 0 1p" for name in ("IOUTP", "IOUTN", "QOUTP", "QOUTN")]


def _title(point, plan, what):
    return f"* {what}, written by lulgm netlist from {point.source} at fLO {plan.f_lo / 1e9:.6g} GHz and IF {plan.f_if / 1e6:.6g} MHz"


def conv_bench(point, netlist, plan):
    record = plan.conv
    return "\n".join([
        _title(point, plan, "conv bench of rxfe"),
        *MODELS, f".include {netlist}", ".param vdd=1.2", "",
        *_source(point, plan, record.dbm), *lo_sources(plan, LO_FORMS["conv"]), *_dut(), "",
        ".option method=gear",
        f".tran 5p {record.stop:.6g} 0 {record.step:.6g}",
        ".control",
        "set num_threads=1",
        "run",
        "wrdata conv.dat v(IOUTP,IOUTN) v(QOUTP,QOUTN)",
        ".endc",
        ".end", ""])


SAVED = "v(IOUTP) v(IOUTN) v(QOUTP) v(QOUTN)"


def _rx_bench(point, netlist, plan, title, source, record, record_file):
    return "\n".join([
        _title(point, plan, title),
        *MODELS, f".include {netlist}", ".param vdd=1.2", "",
        *source, *lo_sources(plan, LO_FORMS["rx"]), *_dut(), "",
        # An edge of the P phase and one of the N phase fall at one time, and after about 0.95 us rounding parts the
        # two breakpoints. The 1 fs steps between them then left a step of a few uV on the baseband outputs, near
        # the IM3 product at small drive, so breakpoints closer than 0.1 ps are merged.
        f".option method=gear minbreak={MIN_BREAK:g}",
        f".tran 5p {record.stop:.6g} 0 {record.step:.6g}",
        ".control",
        "set num_threads=1",
        # Every vector of a 6 us noise run took 4.3 GB, and the full form ran out of memory
        f"save {SAVED}",
        "run",
        f"wrdata {record_file} v(IOUTP,IOUTN) v(QOUTP,QOUTN)",
        ".endc",
        ".end", ""])


def _offsets(values):
    words = [f"{value / 1e6:g}" for value in values]
    return ", ".join(words[:-1]) + f" and {words[-1]}"


def rx_gain_bench(point, netlist, plan):
    # Each offset above and below the LO, for the source's noise in both sidebands
    offsets = [sign * offset for offset in plan.gain_offsets for sign in (1, -1)]
    return _rx_bench(point, netlist, plan, f"rx gain run of rxfe, tones at fLO +- {_offsets(plan.gain_offsets)} MHz",
                     _source(point, plan, plan.rx_gain.dbm, offsets), plan.rx_gain, "gain.dat")


def rx_tones_bench(point, netlist, plan):
    return _rx_bench(point, netlist, plan, f"rx two-tone run of rxfe, tones at fLO + {_offsets(plan.blocker_offsets)} MHz",
                     _source(point, plan, plan.rx_tones.dbm, plan.blocker_offsets), plan.rx_tones, "tones.dat")


def rx_noise_bench(point, netlist, plan):
    # The source resistance's noise is a series source whose size lulgm.rx sets at each corner.
    source = _source(point, plan, plan.rx_noise.dbm)[2:]
    source[0] = "VRF src 0 dc 0"
    source[1:2] = [".param sigma_source=0",
                   f"VNRS src rs_in dc 0 trrandom(2 {noise_sources.SAMPLE_SECONDS:g} 0 {{sigma_source}} 0)",
                   "RS rs_in rs_out 50"]
    return _rx_bench(point, netlist, plan, "rx noise run of rxfe, transient noise sources", source, plan.rx_noise,
                     "noise.dat")


def s11_bench(point, netlist, plan):
    record = plan.s11
    source = _source(point, plan, record.dbm, [frequency - plan.f_lo for frequency in plan.s11_tones])
    tones = _offsets([frequency * 1e-3 for frequency in plan.s11_tones])
    return "\n".join([
        _title(point, plan, f"s11 bench of rxfe, tones at {tones} GHz with the LO running"),
        *MODELS, f".include {netlist}", ".param vdd=1.2", "",
        *source,
        # A pad and its ESD diodes stand in as a capacitor at RFIN, in the second run only
        ".param cpad=0", "CPAD RFIN 0 {cpad}",
        *lo_sources(plan, LO_FORMS["s11"]), *_dut(), "",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        f"tran 5p {record.stop:.6g} 0 {record.step:.6g}",
        "wrdata s11.dat v(src) v(rs_out)",
        f"alterparam cpad={PAD_FARADS:g}",
        "reset",
        f"tran 5p {record.stop:.6g} 0 {record.step:.6g}",
        "wrdata s11_pad.dat v(src) v(rs_out)",
        ".endc",
        ".end", ""])


def supply_bench(point, netlist, plan):
    period = 1 / plan.f_lo
    stop = 20e-9
    return "\n".join([
        _title(point, plan, "supply bench of rxfe"),
        *MODELS, f".include {netlist}", ".param vdd=1.2", "",
        *_source(point, plan, -200), *lo_sources(plan, LO_FORMS["supply"]), *_dut(), "",
        f".tran 5p {stop:.6e} 0 20p",
        ".control",
        "set num_threads=1",
        "run",
        f"meas tran idd_avg avg i(VDD) from={stop - 10 * period:.6e} to={stop:.6e}",
        "let idd_ma = -idd_avg*1000",
        "print idd_ma",
        ".endc",
        ".end", ""])
def startup_bench(point, netlist, plan):
    # Every node starts at 0 V (uic) and VDD ramps, so a reference that can rest at zero current shows it here.
    lines = [
        _title(point, plan, "startup bench of rxfe"),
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


def plan_of(point, plan=None):
    """The given plan, or that of the specification the design point records, or the default one."""
    if plan is not None:
        return plan
    if point.specification:
        path = design_module.ROOT / point.specification
        return plan_module.for_spec(spec_module.load(path), source=point.specification)
    return plan_module.default()


def write_all(design_path, netlist_path, bench_folder, plan=None):
    point = design_module.load(design_path)
    plan = plan_of(point, plan)
    write_netlist(point, netlist_path)
    folder = Path(bench_folder)
    folder.mkdir(parents=True, exist_ok=True)
    include = Path(os.path.relpath(Path(netlist_path).resolve(), folder.resolve()))
    for name, maker in BENCHES.items():
        (folder / f"{name}.sp").write_text(maker(point, include.as_posix(), plan))
    plan_module.write(plan, folder)
    return point, plan
