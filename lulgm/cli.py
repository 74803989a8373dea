import argparse
import importlib
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import (benches, compare, design, netlist, noise_sources, optimise, predict, rfin, rx, rxpost, sizing, spec, spice,
               tables)
from . import Help
from . import plan as plan_module


DEFAULT_SPEC = "specs/zigbee.toml"
# Exit codes, named in the README
MISSED = 3
UNDECIDED = 4
# The noise record opens this many of the design's slowest predicted baseband time constants, R_TIA (CM + 2 C1),
# after the LO starts, and the rx bench's quiet run moves it later where the block has not settled. The
# prediction errs long: the hand point's start-up decays with about 12 ns where it predicts 69 ns.
SETTLE_TAUS = 2.0


def command_netlist(arguments):
    point, plan = netlist.write_all(arguments.design, arguments.netlist, arguments.benches)
    print(f"wrote {arguments.netlist}, {', '.join(f'{arguments.benches}/{name}.sp' for name in netlist.BENCHES)} and "
          f"{arguments.benches}/{plan_module.NAME} from {point.source} at fLO {plan.f_lo / 1e9:.6g} GHz and IF "
          f"{plan.f_if / 1e6:.6g} MHz ({plan.specification})")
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
        where = (f"{binding.name} misses by {-binding.margin:.3g} {binding.unit} at {binding.corner or 'every corner'} "
                 f"({binding.describe()})" if binding
                 else f"no point could be evaluated ({nearest.error if nearest else 'none tried'})")
        raise optimise.OptimiseError(f"{found_spec.source_file} is out of reach: {where}")
    sizes = best.sizes
    text = sizing.point_text(sizes, problem.hand, design.project_path(found_spec.source_file))
    # The written point rounds capacitors to whole units, so it is evaluated again as written
    draft = build / "point" / "design.toml"
    draft.parent.mkdir(parents=True, exist_ok=True)
    draft.write_text(text)
    written = point_figures(problem, draft, build / "point")
    for line in report(best.variables, written, problem):
        print(line)
    if written.error:
        raise optimise.OptimiseError(f"the design point as written cannot be predicted: {written.error}; nothing written")
    if not written.feasible:
        raise optimise.OptimiseError(f"the design point as written misses {written.binding.name} by "
                                     f"{-written.binding.margin:.3g} {written.binding.unit} ({written.binding.describe()}); "
                                     "nothing written")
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


def report(variables, evaluation, problem):
    lines = []
    if variables is not None:
        lines += ["", f"{'variable':<8} {'value':>10}"]
        for name, (unit, scale) in sizing.UNITS.items():
            lines.append(f"{name:<8} {getattr(variables, name) * scale:>10.4g} {unit}")
    if evaluation.error:
        return lines + [f"not evaluated: {evaluation.error}"]
    lines += ["", f"{'constraint':<10} {'predicted':>11} {'target':>9} {'margin':>9}  worst at"]
    for constraint in evaluation.constraints:
        scale, unit = {"F": (1e12, "pF"), "s": (1e9, "ns")}.get(constraint.unit, (1.0, constraint.unit))
        sign = ">=" if constraint.bound == "min" else "<="
        lines.append(f"{constraint.name:<10} {constraint.value * scale:>8.4g} {unit:<3}{sign}{constraint.target * scale:>7.4g} "
                     f"{constraint.margin * scale:>9.3g}  {constraint.corner or 'the layout'}")
    margins = ", ".join(f"{name} {'+' if problem.spec.rows[name].bound == 'min' else '-'}{problem.allowances[name]:g} "
                        f"{problem.spec.rows[name].unit}" for name in optimise.MARGINS)
    lines.append(f"margins on the rows: {margins}; headroom {optimise.HEADROOM_V * 1e3:g} mV; match is C at most the "
                 f"largest C that a series inductor matches; settle is R_TIA (CM + 2 C1) at most "
                 f"{optimise.BASEBAND_TAU * 1e9:g} ns; NF is also the objective")
    return lines


def command_size(arguments):
    sized(arguments, arguments.out)
    return 0


# VERDICT

@dataclass
class Verdict:
    row: object
    predicted: float | None
    simulated: float | None
    worst: float | None
    condition: str
    error: float | None = None
    why: str = ""

    @property
    def undecided(self):
        """The ngspice figure lies within its one-sigma error of the limit, on either side."""
        return self.simulated is not None and self.error is not None and abs(self.row.margin(self.simulated)) <= self.error

    @property
    def word(self):
        if self.simulated is None:
            return "not simulated"
        met = self.row.margin(self.simulated) >= 0
        word = "undecided" if self.undecided else "met" if met else "missed"
        if self.row.stretch:
            return f"stretch, {word}"
        return word.upper() if word == "missed" else word

    @property
    def missed(self):
        return (not self.row.stretch and self.simulated is not None and not self.undecided
                and self.row.margin(self.simulated) < 0)


def records_to_decide(item, records):
    """Noise records that take the one-sigma error under the figure's distance from its limit, or None on the limit.

    The error is 10 log10(1 + 1/sqrt(bins)), and the bins grow with the records."""
    gap = abs(item.row.margin(item.simulated))
    if gap == 0:
        return None
    needed = records * ((10 ** (item.error / 10) - 1) / (10 ** (gap / 10) - 1)) ** 2
    return max(records + 1, math.ceil(needed * (1 + 1e-9)))


def simulated_rows(conv, supply, match, rx_figures, no_rx):
    """The ngspice figure of each row at tt, with its error where it has one, or the reason why there is none."""
    return {"gain": conv["gain_db"], "idd": supply["idd_ma"], "s11": match["s11_worst_db"],
            "nf": (rx_figures["nf_dsb_db"], rx_figures["nf_error_db"]) if rx_figures else no_rx,
            "iip3": rx_figures["iip3_oob_dbm"] if rx_figures else no_rx,
            "sfdr": rx_figures["sfdr_db"] if rx_figures else no_rx,
            "iq_mismatch": "the 40-sample Monte Carlo runs in signoff only", "area": "no layout of this point"}


def conclude(found, point_path, spec_path, build, rx_failure="", records=1, report=print):
    """Print and write the verdict table. Returns the exit code: an rx failure, then a missed row, then an undecided
    one."""
    heading = [f"verdict of {point_path} against {spec_path}",
               f"ngspice at tt alone on the schematic: the other corners and the crossings are predicted only, so a row "
               f"met at tt may still be missed at its worst condition"]
    lines = heading + [""] + verdict_lines(found)
    missed = [item for item in found if item.missed]
    undecided = [item for item in found if item.undecided and not item.row.stretch]
    if missed:
        lines += ["", "missed in ngspice: " + "; ".join(
            f"{item.row.name} by {-item.row.margin(item.simulated):.2f} {item.row.unit}" for item in missed)]
    for item in undecided:
        more = records_to_decide(item, records)
        how = (f"lulgm run --records {more} takes the error under the {abs(item.row.margin(item.simulated)):.2f} "
               f"{item.row.unit} to the limit" if more else "no number of noise records decides a figure on its limit")
        lines += ["", f"undecided in ngspice: {item.row.name} {item.simulated:.2f} +- {item.error:.2f} {item.row.unit} "
                      f"spans the limit of {item.row.limit:g} {item.row.unit}; {how}"]
    if rx_failure:
        lines += ["", rx_failure]
    report("\n" + "\n".join(lines))
    path = Path(build) / "verdict.txt"
    path.write_text("\n".join(lines) + "\n")
    report(f"\nwrote {path}")
    if rx_failure:
        print(f"lulgm: {rx_failure}", file=sys.stderr)
        return 2
    if missed:
        print(f"lulgm: {point_path} misses {', '.join(item.row.name for item in missed)} in ngspice at tt", file=sys.stderr)
        return MISSED
    if undecided:
        print(f"lulgm: {point_path} is undecided on {', '.join(item.row.name for item in undecided)} in ngspice at tt",
              file=sys.stderr)
        return UNDECIDED
    return 0


def verdicts(found_spec, evaluation, simulated, corner="tt"):
    """One verdict per row of the specification, each by the ngspice figure at the simulated corner.

    simulated maps a row to its ngspice figure, or to (figure, error), or to a reason why there is none."""
    figures = evaluation.figures
    predicted = {
        "gain": {name: item.gain_db for name, item in figures.items()},
        "nf": {name: item.nf_db for name, item in figures.items()},
        "iip3": {name: item.iip3_dbm for name, item in figures.items()},
        "idd": {name: item.idd_ma for name, item in figures.items()},
        "s11": {name: item.s11_db for name, item in figures.items()},
        "sfdr": {name: rxpost.sfdr(item.iip3_dbm, item.nf_db) for name, item in figures.items()},
        "area": {"the layout": predict.area_um2(evaluation.sizes)},
    }
    found = []
    for name, row in found_spec.rows.items():
        values = predicted.get(name)
        at_corner = values.get(corner, values.get("the layout")) if values else None
        condition, worst_value = optimise.worst(values, row.bound) if values else ("", None)
        entry = simulated.get(name, "not simulated")
        if isinstance(entry, str):
            found.append(Verdict(row, at_corner, None, worst_value, condition, why=entry))
        elif isinstance(entry, tuple):
            found.append(Verdict(row, at_corner, entry[0], worst_value, condition, error=entry[1]))
        else:
            found.append(Verdict(row, at_corner, entry, worst_value, condition))
    return found


def verdict_lines(found, corner="tt"):
    lines = [f"{'row':<12} {'limit':>14} {'predicted':>10} {'ngspice':>17} {'predicted worst':>24}  verdict",
             f"{'':<12} {'':>14} {'at ' + corner:>10} {'at ' + corner:>17}"]
    for item in found:
        row = item.row
        limit = f"{'>=' if row.bound == 'min' else '<='} {row.limit:g} {row.unit}"
        predicted = f"{item.predicted:.2f}" if item.predicted is not None else "-"
        if item.simulated is None:
            simulated = "-"
        elif item.error is not None:
            simulated = f"{item.simulated:.2f} +- {item.error:.2f}"
        else:
            simulated = f"{item.simulated:.2f}"
        worst = f"{item.worst:.2f} at {item.condition}" if item.worst is not None else "-"
        word = item.word + (f" ({item.why})" if item.why else "")
        lines.append(f"{row.name:<12} {limit:>14} {predicted:>10} {simulated:>17} {worst:>24}  {word}")
    return lines


def noise_settle(evaluation):
    """The noise record's start for a design, from its slowest predicted baseband time constant."""
    slowest = max(item.baseband_tau for item in evaluation.figures.values())
    return min(max(plan_module.NOISE_SETTLE, SETTLE_TAUS * slowest), plan_module.NOISE_LATEST)


def command_run(arguments):
    build = Path(arguments.build)
    if arguments.design:
        point_path = Path(arguments.design)
        recorded = design.load(point_path).specification
        arguments.spec = arguments.spec or (str(design.ROOT / recorded) if recorded else DEFAULT_SPEC)
        found_spec = spec.load(arguments.spec)
        problem = optimise.problem_for(found_spec, arguments.hand, build, arguments.tables)
    else:
        arguments.spec = arguments.spec or DEFAULT_SPEC
        point_path = build / "design.toml"
        problem, _ = sized(arguments, point_path)
        found_spec = problem.spec
    evaluation = point_figures(problem, point_path, build / "predicted")
    if evaluation.error:
        raise optimise.OptimiseError(f"{point_path} cannot be predicted: {evaluation.error}")
    plan = plan_module.for_spec(found_spec, noise_settle(evaluation), design.project_path(found_spec.source_file))
    netlist_path, bench_folder = build / "netlist" / "rxfe.spice", build / "benches"
    netlist.write_all(point_path, netlist_path, bench_folder, plan)
    print(f"\nbenches in {bench_folder} at fLO {plan.f_lo / 1e9:.6g} GHz, IF {plan.f_if / 1e6:.6g} MHz, gain tones at fLO + "
          f"{', '.join(f'{value / 1e6:g}' for value in plan.gain_offsets)} MHz, blockers at fLO + "
          f"{', '.join(f'{value / 1e6:g}' for value in plan.blocker_offsets)} MHz, s11 tones at "
          f"{', '.join(f'{value / 1e9:.6g}' for value in plan.s11_tones)} GHz, noise record from "
          f"{plan.rx_noise.settle * 1e6:.3g} us")
    tt = spice.corner("tt")
    figures = evaluation.figures["tt"]
    corners = spice.locked_corners()
    runs = 3 + len(corners) + (0 if arguments.no_rx else 5 + arguments.records)
    with spice.progress("benches at tt", runs):
        with ThreadPoolExecutor(max_workers=spice.CORES) as pool:
            nodes = pool.submit(compare.simulate, netlist_path, tt, build / "conv_tt", bench_folder / "conv.sp")
            supply = pool.submit(benches.simulate, "supply", tt, netlist_path, build, bench_folder, found_spec.idd_vdd)
            match = pool.submit(benches.simulate, "s11", tt, netlist_path, build, bench_folder)
            admittances = [pool.submit(rfin.simulate, netlist_path, corner, build / "rfin", True, bench_folder / "conv.sp")
                           for corner in corners]
            simulated_nodes, simulated_supply, simulated_match = nodes.result(), supply.result(), match.result()
            simulated_admittances = [admittance.result() for admittance in admittances]
        simulated_rfin = simulated_admittances[[corner.name for corner in corners].index("tt")]
        simulated_rx, rx_failure = None, ""
        if not arguments.no_rx:
            # A failed rx measurement still leaves the other figures worth printing, so it ends the run after them
            try:
                simulated_rx = rx.simulate(netlist_path, tt, build / "rx_tt", 3, bench_folder, arguments.records)
            except (rx.RxError, rxpost.RxPostError, noise_sources.NoiseSourceError) as error:
                rx_failure = f"the rx bench failed: {error}"
    conv = benches.post("conv", build / "conv_tt", bench_folder)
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
        why = "not measured, see below" if rx_failure else "not simulated (--no-rx)"
        print(f"{'nf_dsb_db':<16} {figures.nf_paper_db:>9.3f} {figures.nf_db:>9.3f} {why:>26}")
        print(f"{'iip3_oob_dbm':<16} {'-':>9} {figures.iip3_dbm:>9.3f} {why:>26}")
    else:
        print(f"{'nf_dsb_db':<16} {figures.nf_paper_db:>9.3f} {figures.nf_db:>9.3f} {simulated_rx['nf_dsb_db']:>9.3f} "
              f"{figures.nf_db - simulated_rx['nf_dsb_db']:>10.3f}  the rx bench's one-sigma error is "
              f"{simulated_rx['nf_error_db']:.2f} dB")
        print(f"{'iip3_oob_dbm':<16} {'-':>9} {figures.iip3_dbm:>9.3f} {simulated_rx['iip3_oob_dbm']:>9.3f} "
              f"{figures.iip3_dbm - simulated_rx['iip3_oob_dbm']:>10.3f}")
        print(f"the noise record opened at {simulated_rx['noise_start_us']:.3g} us at a {simulated_rx['noise_step_ps']:g} ps "
              "step limit")
    print(f"iq_mismatch_db {conv['iq_mismatch_db']:.4f} on ngspice, with no mismatch drawn")
    print(f"s11_worst_db {simulated_match['s11_worst_db']:.3f} on ngspice, {simulated_match['s11_worst_pad_db']:.3f} with "
          f"{plan_module.PAD_FARADS * 1e15:g} fF of pad at RFIN")
    print("\nRFIN with the LO running, predicted beside the transient; C max is the largest C that a series inductor "
          "matches at that R")
    print(f"{'corner':<10} {'predicted R, C, C max':>28} {'ngspice R, C, C max':>28}")
    omega = 2 * math.pi * plan.radio
    for corner, admittance in zip(corners, simulated_admittances):
        predicted = evaluation.figures[corner.name]
        limit = predict.match_capacitance(admittance.resistance, omega)
        print(f"{corner.name:<10} {predicted.rfin_r:>6.0f} ohm {predicted.rfin_c * 1e12:>6.3f} {predicted.match_c_max * 1e12:>6.3f} pF "
              f"{admittance.resistance:>6.0f} ohm {admittance.capacitance * 1e12:>6.3f} {limit * 1e12:>6.3f} pF")
    print(f"\n{point_path}, predicted at the worst of {len(problem.corners)} conditions")
    for line in report(None, evaluation, problem)[1:]:
        print(line)
    print("\nnode by node, gain from the available source voltage")
    for line in compare.table(figures, simulated_nodes):
        print(line)

    # VERDICT
    no_rx = "the rx bench failed, see below" if rx_failure else "--no-rx"
    simulated = simulated_rows(conv, simulated_supply, simulated_match, simulated_rx, no_rx)
    return conclude(verdicts(found_spec, evaluation, simulated), point_path, design.project_path(found_spec.source_file),
                    build, rx_failure, arguments.records)

# Commands with parsers of their own, and what each does
DELEGATED = {
    "tables": ("lulgm.tables", "build the device tables of sg13_lv_nmos and sg13_lv_pmos over corners and temperatures"),
    "headroom": ("lulgm.headroom", "VDS - Vdsat of every stacked device and every switch's dc current at each corner"),
    "rfin": ("lulgm.rfin", "resistance and capacitance at RFIN at fLO + IF, with the LO running and static"),
    "rx": ("lulgm.rx", "the rx bench: DSB NF, out-of-band IIP3 and SFDR, under signoff or at a locked corner"),
    "noise-check": ("lulgm.noise_check", "compare .noise with the transient noise sources on the LTI circuit"),
    "paper": ("lulgm.paper", "recompute the paper's worked figures beside its values"),
}
EXIT_CODES = "exit codes: 0 done, 1 out of reach or a design point that misses its own targets, 2 an error, " \
             f"{MISSED} a binding row missed in ngspice (lulgm run), {UNDECIDED} a binding row whose ngspice figure lies " \
             "within its error of the limit (lulgm run)"


def at_least_one(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is fewer than one")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in DELEGATED:
        return importlib.import_module(DELEGATED[argv[0]][0]).main(argv[1:])
    formatter = Help
    parser = argparse.ArgumentParser(prog="lulgm", description="sizing tool for the split-LNTA + 50% LO front end",
                                     epilog=EXIT_CODES, formatter_class=formatter)
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")
    sub = commands.add_parser("netlist", help="write the schematic, the benches and their plan from a design point",
                              formatter_class=formatter)
    sub.add_argument("--design", default="designs/rxfe.toml", help="the design point")
    sub.add_argument("--netlist", default="netlist/rxfe.spice", help="the schematic to write")
    sub.add_argument("--benches", default="benches", help="folder of the benches to write, at the frequencies of the "
                                                           "specification that the design point names")
    sub.set_defaults(function=command_netlist)
    for name, function, about in (("size", command_size, "size a front-end specification into a design point"),
                                  ("run", command_run, "size the specification, or take --design, then simulate at tt, "
                                                       "print the prediction beside ngspice and a verdict per row")):
        sub = commands.add_parser(name, help=about, description=about, epilog=EXIT_CODES, formatter_class=formatter)
        if name == "size":
            sub.add_argument("--spec", default=DEFAULT_SPEC, help="the front-end specification")
        else:
            sub.add_argument("--spec", help=f"the front-end specification; with --design, the one that the point names, "
                                            f"else {DEFAULT_SPEC}")
        sub.add_argument("--hand", default="designs/rxfe.toml", help="the point whose bias generator is scaled")
        sub.add_argument("--tables", default=str(tables.FOLDER), help="folder of the device tables, built where missing")
        sub.add_argument("--seed", type=int, default=1, help="seed of the optuna study")
        sub.add_argument("--trials", type=int, default=120, help="trials of the optuna study")
        sub.add_argument("--storage", help="an optuna storage URL; an SQLite file under the build folder if none")
        sub.set_defaults(function=function)
        if name == "size":
            sub.add_argument("--out", default="designs/zigbee.toml", help="the design point to write")
            sub.add_argument("--build", default="build/size", help="folder of the runs")
        else:
            sub.add_argument("--design", help="a design point to simulate in place of sizing the specification")
            sub.add_argument("--no-rx", action="store_true", help="leave out the rx bench, about 10 CPU-minutes at tt")
            sub.add_argument("--records", type=at_least_one, default=1,
                             help="noise records of the rx bench, each under its own seed; more take the NF error down "
                                  "as one over their square root")
            sub.add_argument("--build", default="build/run", help="folder of the runs, the benches and verdict.txt")
    for name, (_, about) in DELEGATED.items():
        commands.add_parser(name, help=f"{about} (lulgm {name} --help)", add_help=False)
    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except optimise.OptimiseError as error:
        print(f"lulgm: {error}", file=sys.stderr)
        return 1
    except (design.DesignError, spec.SpecError, spice.SpiceError, sizing.SizingError, compare.CompareError,
            rfin.RfinError, rx.RxError, rxpost.RxPostError, noise_sources.NoiseSourceError, plan_module.PlanError) as error:
        print(f"lulgm: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
