import argparse
import importlib
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import (benches, compare, design, netlist, noise_sources, optimise, predict, rfin, rx, rxpost, sizing, spec, spice,
               tables)


def command_netlist(arguments):
    point = netlist.write_all(arguments.design, arguments.netlist, arguments.benches)
    print(f"wrote {arguments.netlist} and {', '.join(f'{arguments.benches}/{name}.sp' for name in netlist.BENCHES)} from {point.source}")
    return 0


def sized(arguments, out):
    """Size the specification and write its design point to out, or exit through OptimiseError."""
    started = time.monotonic()
    found_spec = spec.load(arguments.spec)
    build = Path(arguments.build)
    problem = optimise.problem_for(found_spec, arguments.hand, build, arguments.tables)
    storage = arguments.storage or f"sqlite:///{(build / 'study.db').resolve()}"
    print(f"sizing {found_spec.source_file}: {len(problem.corners)} conditions, seed {arguments.seed}, "
          f"{arguments.trials} trials, study in {storage}")
    best, nearest = optimise.run(problem, arguments.seed, arguments.trials, storage)
    if best is None:
        binding = nearest.binding if nearest and nearest.constraints else None
        where = (f"{binding.name} misses by {-binding.margin:.3g} {binding.unit} at {binding.corner or 'every corner'}"
                 if binding else f"no point could be evaluated ({nearest.error if nearest else 'none tried'})")
        raise optimise.OptimiseError(f"{found_spec.source_file} is out of reach: {where}")
    sizes = best.sizes
    text = sizing.point_text(sizes, problem.hand, found_spec.source_file)
    # The written point rounds capacitors to whole units, so it is evaluated again as written
    draft = build / "point" / "design.toml"
    draft.parent.mkdir(parents=True, exist_ok=True)
    draft.write_text(text)
    written = point_figures(problem, draft, build / "point")
    for line in report(best.variables, written):
        print(line)
    if written.error:
        raise optimise.OptimiseError(f"the design point as written cannot be predicted: {written.error}; nothing written")
    if not written.feasible:
        raise optimise.OptimiseError(f"the design point as written misses {written.binding.name} by "
                                     f"{-written.binding.margin:.3g} {written.binding.unit}; nothing written")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    print(f"wrote {out}; sized in {time.monotonic() - started:.1f} s of wall time, {spice.CORES} of the machine's cores allowed")
    return problem, written


def point_figures(problem, point_path, folder):
    """The prediction of a design point from its own netlist's currents at tt."""
    point = design.load(point_path)
    netlist_path = Path(folder) / "rxfe.spice"
    netlist.write_netlist(point, netlist_path)
    found = sizing.currents(netlist_path, spice.corner("tt"), Path(folder) / "currents")
    return problem.evaluate_sizes(sizing.sizes_of(point, found))


def report(variables, evaluation):
    lines = []
    if variables is not None:
        lines += ["", f"{'variable':<8} {'value':>10}"]
        for name, (unit, scale) in sizing.UNITS.items():
            lines.append(f"{name:<8} {getattr(variables, name) * scale:>10.4g} {unit}")
    if evaluation.error:
        return lines + [f"not evaluated: {evaluation.error}"]
    lines += ["", f"{'constraint':<10} {'predicted':>11} {'target':>9} {'margin':>9}  worst at",
              f"{'nf':<10} {evaluation.nf_db:>8.2f} dB {'least':>9} {'':>9}  {evaluation.nf_corner}"]
    for constraint in evaluation.constraints:
        scale, unit = {"F": (1e12, "pF"), "s": (1e9, "ns")}.get(constraint.unit, (1.0, constraint.unit))
        sign = ">=" if constraint.bound == "min" else "<="
        lines.append(f"{constraint.name:<10} {constraint.value * scale:>8.4g} {unit:<3}{sign}{constraint.target * scale:>7.4g} "
                     f"{constraint.margin * scale:>9.3g}  {constraint.corner or 'the layout'}")
    lines.append(f"margins on the rows: gain +{optimise.MARGINS['gain']:g} dB, iip3 +{optimise.MARGINS['iip3']:g} dB, "
                 f"idd -{optimise.MARGINS['idd']:g} mA; headroom {optimise.HEADROOM_V * 1e3:g} mV; match is C at most "
                 f"the largest C that a series inductor matches; settle is R_TIA (CM + 2 C1) at most "
                 f"{optimise.BASEBAND_TAU * 1e9:g} ns")
    return lines


def command_size(arguments):
    sized(arguments, arguments.out)
    return 0


def command_run(arguments):
    build = Path(arguments.build)
    if arguments.design:
        point_path = Path(arguments.design)
        problem = optimise.problem_for(spec.load(arguments.spec), arguments.hand, build, arguments.tables)
    else:
        point_path = build / "design.toml"
        problem, _ = sized(arguments, point_path)
    netlist_path, bench_folder = build / "netlist" / "rxfe.spice", build / "benches"
    netlist.write_all(point_path, netlist_path, bench_folder)
    evaluation = point_figures(problem, point_path, build / "predicted")
    if evaluation.error:
        raise optimise.OptimiseError(f"{point_path} cannot be predicted: {evaluation.error}")
    tt = spice.corner("tt")
    figures = evaluation.figures["tt"]
    corners = spice.locked_corners()
    with ThreadPoolExecutor(max_workers=spice.CORES) as pool:
        nodes = pool.submit(compare.simulate, netlist_path, tt, build / "conv_tt", bench_folder / "conv.sp")
        supply = pool.submit(benches.simulate, "supply", tt, netlist_path, build, bench_folder)
        match = pool.submit(benches.simulate, "s11", tt, netlist_path, build, bench_folder)
        admittances = [pool.submit(rfin.simulate, netlist_path, corner, build / "rfin", True, bench_folder / "conv.sp")
                       for corner in corners]
        simulated_nodes, simulated_supply, simulated_match = nodes.result(), supply.result(), match.result()
        simulated_admittances = [admittance.result() for admittance in admittances]
    simulated_rfin = simulated_admittances[[corner.name for corner in corners].index("tt")]
    simulated_rx = None if arguments.no_rx else rx.simulate(netlist_path, tt, build / "rx_tt", 3, bench_folder)
    conv = benches.post("conv", build / "conv_tt")
    print(f"\n{point_path} at tt on the schematic, predicted beside ngspice")
    print(f"{'figure':<16} {'paper':>9} {'corrected':>9} {'ngspice':>9} {'difference':>10}")
    rows = [("gain_db", figures.gain_paper_db, figures.gain_db, conv["gain_db"]),
            ("idd_ma", figures.idd_ma, figures.idd_ma, simulated_supply["idd_ma"]),
            ("rfin_r_ohm", None, figures.rfin_r, simulated_rfin.resistance),
            ("rfin_c_pf", None, figures.rfin_c * 1e12, simulated_rfin.capacitance * 1e12)]
    for name, paper, corrected, simulated in rows:
        paper_text = f"{paper:>9.3f}" if paper is not None else f"{'-':>9}"
        print(f"{name:<16} {paper_text} {corrected:>9.3f} {simulated:>9.3f} {corrected - simulated:>10.3f}")
    if simulated_rx is None:
        print(f"{'nf_dsb_db':<16} {figures.nf_paper_db:>9.3f} {figures.nf_db:>9.3f} {'not simulated (--no-rx)':>26}")
        print(f"{'iip3_oob_dbm':<16} {'-':>9} {figures.iip3_dbm:>9.3f} {'not simulated (--no-rx)':>26}")
    else:
        print(f"{'nf_dsb_db':<16} {figures.nf_paper_db:>9.3f} {figures.nf_db:>9.3f} {simulated_rx['nf_dsb_db']:>9.3f} "
              f"{figures.nf_db - simulated_rx['nf_dsb_db']:>10.3f}  the rx bench's one-sigma error is "
              f"{simulated_rx['nf_error_db']:.2f} dB")
        print(f"{'iip3_oob_dbm':<16} {'-':>9} {figures.iip3_dbm:>9.3f} {simulated_rx['iip3_oob_dbm']:>9.3f} "
              f"{figures.iip3_dbm - simulated_rx['iip3_oob_dbm']:>10.3f}")
    print(f"iq_mismatch_db {conv['iq_mismatch_db']:.4f} on ngspice, with no mismatch drawn")
    print(f"s11_worst_db {simulated_match['s11_worst_db']:.3f} on ngspice, {simulated_match['s11_worst_pad_db']:.3f} with "
          f"{netlist.PAD_FARADS * 1e15:g} fF of pad at RFIN")
    print("\nRFIN with the LO running, predicted beside the transient; C max is the largest C that a series inductor "
          "matches at that R")
    print(f"{'corner':<10} {'predicted R, C, C max':>28} {'ngspice R, C, C max':>28}")
    omega = 2 * math.pi * (netlist.FLO + netlist.FIF)
    for corner, admittance in zip(corners, simulated_admittances):
        predicted = evaluation.figures[corner.name]
        limit = predict.match_capacitance(admittance.resistance, omega)
        print(f"{corner.name:<10} {predicted.rfin_r:>6.0f} ohm {predicted.rfin_c * 1e12:>6.3f} {predicted.match_c_max * 1e12:>6.3f} pF "
              f"{admittance.resistance:>6.0f} ohm {admittance.capacitance * 1e12:>6.3f} {limit * 1e12:>6.3f} pF")
    print(f"\n{point_path}, predicted at the worst of {len(problem.corners)} conditions")
    for line in report(None, evaluation)[1:]:
        print(line)
    print("\nnode by node, gain from the available source voltage")
    for line in compare.table(figures, simulated_nodes):
        print(line)
    return 0


# Commands with parsers of their own
DELEGATED = {"headroom": "lulgm.headroom", "tables": "lulgm.tables", "paper": "lulgm.paper", "rfin": "lulgm.rfin",
             "rx": "lulgm.rx", "noise-check": "lulgm.noise_check"}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in DELEGATED:
        return importlib.import_module(DELEGATED[argv[0]]).main(argv[1:])
    parser = argparse.ArgumentParser(prog="lulgm", description="sizing tool for the split-LNTA + 50% LO front end",
                                     epilog=f"also: {', '.join(DELEGATED)} (each takes --help)")
    commands = parser.add_subparsers(dest="command", required=True)
    sub = commands.add_parser("netlist", help="write the schematic and the benches from a design point")
    sub.add_argument("--design", default="designs/rxfe.toml")
    sub.add_argument("--netlist", default="netlist/rxfe.spice")
    sub.add_argument("--benches", default="benches")
    sub.set_defaults(function=command_netlist)
    for name, function, about in (("size", command_size, "size a front-end specification into a design point"),
                                  ("run", command_run, "size the specification, or take --design, then simulate at tt "
                                                       "and print the prediction beside ngspice")):
        sub = commands.add_parser(name, help=about)
        sub.add_argument("--spec", default="specs/zigbee.toml")
        sub.add_argument("--hand", default="designs/rxfe.toml", help="the point whose bias generator is scaled")
        sub.add_argument("--tables", default=str(tables.FOLDER))
        sub.add_argument("--seed", type=int, default=1)
        sub.add_argument("--trials", type=int, default=120)
        sub.add_argument("--storage", help="an optuna storage URL; an SQLite file under the build folder if none")
        sub.set_defaults(function=function)
        if name == "size":
            sub.add_argument("--out", default="designs/zigbee.toml")
            sub.add_argument("--build", default="build/size")
        else:
            sub.add_argument("--design", help="a design point to simulate in place of sizing the specification")
            sub.add_argument("--no-rx", action="store_true", help="leave out the rx bench, about 9 CPU-minutes at tt")
            sub.add_argument("--build", default="build/run")
    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except optimise.OptimiseError as error:
        print(f"lulgm: {error}", file=sys.stderr)
        return 1
    except (design.DesignError, spec.SpecError, spice.SpiceError, sizing.SizingError, compare.CompareError,
            rfin.RfinError, rx.RxError, rxpost.RxPostError, noise_sources.NoiseSourceError) as error:
        print(f"lulgm: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
