import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import Help, noise_sources, rxpost, spice
from . import plan as plan_module

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
# The IIP3 sweep runs from its top drive, past compression, down to the small-signal intercept, and no lower than
# its lowest drive
SWEEP_TOP_DBM = -24.0
SWEEP_LOWEST_DBM = -60.0
# Each drive of a converged span runs again at this fraction of the sweep's step
FINE_STEP_FRACTION = 0.5
# Two-tone windows of the plan's length, one after another from the plan's settle
SWEEP_WINDOWS = 2


class RxError(RuntimeError):
    pass


# DECKS
def bench_deck(template, header, block_path, replace=(), seed=None):
    """A committed rx deck with its own models and block swapped for the corner's header and the block under test.

    ngspice takes the first .option seed that it reads, so a seed goes ahead of the header's own."""
    lines = []
    for line in template.split("\n"):
        if re.match(r"(?i)\s*\.lib\s+\S*corner\w+\.lib", line) or re.match(r"(?i)\s*\.param\s+vdd\s*=", line):
            continue
        if re.match(r"(?i)\s*\.include\s+\S*rxfe\.spice\s*$", line):
            lines += [f".option seed={seed}"] * (seed is not None)
            lines += [f".include {Path(header).resolve()}", f".include {Path(block_path).resolve()}"]
            continue
        lines.append(line)
    text = "\n".join(lines)
    if f".include {Path(block_path).resolve()}" not in text:
        raise RxError("the rx deck has no .include of rxfe.spice to take over")
    for old, new in replace:
        if old not in text:
            raise RxError(f"the rx deck has no {old!r} to set")
        text = text.replace(old, new)
    return text


def operating_point_deck(noise_template, header, block_path):
    """The noise run's circuit at t = 0, every node voltage printed."""
    text = bench_deck(noise_template, header, block_path)
    text = re.sub(r"(?ms)^\.tran\b.*?^\.endc\s*$", ".control\nset num_threads=1\nop\nprint all\n.endc", text)
    if "\nop\n" not in text:
        raise RxError("the rx noise deck has no .tran and .control to replace with an operating point")
    return text


def node_voltages(log, block, connections):
    """Voltages of the flattened block's nets, from 'print all' of the bench at t = 0."""
    found = {name.lower(): value for name, value in
             re.findall(r"(?m)^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", log)}
    voltages = {}
    nets = {node for device in block.devices for node in device.nodes}
    for net in nets:
        if net == "0":
            continue
        outer = connections.get(net)
        key = ("0" if outer == "0" else outer.lower()) if outer else f"xdut.{net.lower()}"
        if key == "0":
            voltages[net] = 0.0
        elif key in found:
            voltages[net] = float(found[key])
        else:
            raise RxError(f"the operating point printed no voltage for {net} ({key})")
    return voltages


def connections_of(template, block):
    """The bench nodes on the block's ports, from the deck's XDUT line."""
    match = re.search(r"(?im)^XDUT\s+(.*)\s+rxfe\s*$", template)
    if not match:
        raise RxError("the rx deck has no XDUT line for rxfe")
    nodes = match[1].split()
    if len(nodes) != len(block.ports):
        raise RxError(f"XDUT gives {len(nodes)} nodes to rxfe, which has {len(block.ports)} ports")
    return dict(zip(block.ports, nodes))


# RUNS
def corner_header(corner, folder):
    """Models, temperature and vdd of a locked corner, as signoff's header gives them."""
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(spice.models(corner) + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""]))
    return path


def read_block(netlist_path):
    try:
        text = Path(netlist_path).read_text()
    except OSError as error:
        raise RxError(f"can't read the netlist under test: {error}") from None
    return noise_sources.classify(noise_sources.flatten(text, "rxfe", str(netlist_path)))


def size_sources(block, header, out, vdd, temperature, benches=None):
    """Each noisy device's density at the noise run's operating point, and the source resistance's."""
    folder = Path(benches or BENCHES)
    plan = plan_module.load(folder)
    quiet_path = out / "rxfe_flat.spice"
    quiet_path.write_text("* rxfe flattened by lulgm.rx\n" + block.text())
    noise_template = (folder / "rx_noise.sp").read_text()
    log, seconds = spice.run_timed(operating_point_deck(noise_template, header, quiet_path), out / "op", "op", 10,
                                   f"rx operating point{_at(out)}")
    voltages = node_voltages(log, block, connections_of(noise_template, block))
    deck = noise_sources.sizing_deck(block, voltages, f".include {Path(header).resolve()}", vdd, temperature=temperature,
                                     rf_band=plan.rf_band, if_band=plan.noise_band)
    log, more = spice.run_timed(deck, out / "sizing", "sizing", 10, f"rx source sizing{_at(out)}")
    densities, source_density = noise_sources.read_densities(log, block)
    (out / "sources.txt").write_text("".join(f"{device.name} {device.role} {densities[device.name]:.4e}\n" for device in block.noisy)
                                     + f"RS source {source_density:.4e}\n")
    return voltages, densities, source_density, seconds + more


def prepare(netlist_path, header, out, vdd, temperature, form="trrandom", benches=None):
    """Flatten, size and insert the noise sources. Returns the noisy copy and the source resistance's density."""
    block = read_block(netlist_path)
    _, densities, source_density, seconds = size_sources(block, header, out, vdd, temperature, benches)
    noisy = noise_sources.insert(block, densities, form)
    noise_sources.verify(noisy)
    noisy_path = out / "rxfe_noisy.spice"
    noisy_path.write_text(f"* rxfe of {netlist_path}, flattened with one {form} source a noisy device by lulgm.rx\n" + noisy)
    return block, noisy_path, source_density, seconds


def stop_at(deck, stop, step=None):
    """The deck's transient stopped at stop, and with its step limit set to step where one is given."""
    def tran(match):
        return f".tran {match[1]} {stop:.6g} {match[2]} {match[3] if step is None else f'{step:.6g}'}"

    text, count = re.subn(r"(?m)^\.tran (\S+) \S+ (\S+) (\S+)$", tran, deck)
    if count != 1:
        raise RxError(f"the rx deck has {count} .tran lines where one was expected")
    return text


def quiet_deck(template, header, block_path, stop, step=None):
    """The noise run's circuit with neither tones nor noise, the block under test as it is."""
    text, count = re.subn(r"(?m)^VNRS src rs_in .*$", "VNRS src rs_in dc 0", template)
    text, more = re.subn(r"(?m)^wrdata noise\.dat ", "wrdata quiet.dat ", text)
    if count != 1 or more != 1:
        raise RxError("the rx noise deck has no VNRS line or no wrdata of noise.dat to turn into the quiet run")
    return stop_at(bench_deck(text, header, block_path), stop, step)


def noise_deck(template, header, noisy_path, source_density, form, seed, stop, step=None):
    source = noise_sources.source_function(source_density, form)
    text, count = re.subn(r"(?m)^VNRS src rs_in .*$", f"VNRS src rs_in dc 0 {source}", template)
    if count != 1:
        raise RxError("the rx noise deck has no VNRS line for the source resistance's noise")
    return stop_at(bench_deck(text, header, noisy_path, seed=seed), stop, step)


def _at(out):
    return f" in {Path(out).name}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lulgm rx", description="the rx bench: DSB NF, out-of-band IIP3 and SFDR",
                                     formatter_class=Help)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="netlist under test; $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="models, temperature and vdd; $SIGNOFF_HEADER, or written from --corner")
    parser.add_argument("--corner", help="a corner of the locked limits, for runs outside signoff")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder; $SIGNOFF_DIR")
    parser.add_argument("--benches", default=str(BENCHES), help="folder of the rx decks and their plan.toml")
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1),
                        help="seed of the noise sources; $SIGNOFF_SEED")
    parser.add_argument("--records", type=int, default=1, help="independent noise records, each under its own seed")
    parser.add_argument("--window", type=float, help="noise record window in seconds; the plan's if not given")
    parser.add_argument("--form", choices=("trrandom", "trnoise"), default="trrandom", help="noise source form")
    parser.add_argument("--sweep", action="store_true",
                        help="run the IIP3 sweep over its drives in place of the noise and two-tone runs, and check the CI "
                             "drive against it")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--minutes", type=float, default=40, help="limit of one ngspice run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.corner:
            corner = spice.corner(arguments.corner)
            arguments.vdd, arguments.temperature = corner.vdd, corner.temp
            arguments.header = arguments.header or corner_header(corner, Path(arguments.out or "build/rx") / "header")
        else:
            try:
                arguments.vdd, arguments.temperature = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
            except (KeyError, ValueError):
                raise RxError("no corner: give --corner or run under signoff, which sets SIGNOFF_VDD and SIGNOFF_TEMP") from None
        for name in ("netlist", "header", "out"):
            if not getattr(arguments, name):
                raise RxError(f"no {name}: give --{name} or run under signoff")
        found = run(arguments)
    except rxpost.Undecided as undecided:
        for name, value in undecided.figures.items():
            print(f"{name} = {value:.4f}")
        print(f"lulgm rx: {undecided}", file=sys.stderr)
        return 1
    except (RxError, noise_sources.NoiseSourceError, spice.SpiceError, rxpost.RxPostError, plan_module.PlanError,
            OSError) as error:
        print(f"lulgm rx: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    if arguments.sweep:
        try:
            rxpost.check_sweep(found)
        except rxpost.RxPostError as error:
            print(f"lulgm rx: {error}", file=sys.stderr)
            return 1
    return 0


def simulate(netlist_path, corner, out, jobs=3, benches=None, records=1):
    """The CI form of the rx bench at one locked corner, outside signoff, with as many noise records as given. Returns
    its figures."""
    out = Path(out)
    arguments = argparse.Namespace(netlist=str(netlist_path), header=str(corner_header(corner, out / "header")), out=str(out),
                                   seed=1, records=records, window=None, form="trrandom", sweep=False, jobs=jobs, minutes=40,
                                   vdd=corner.vdd, temperature=corner.temp, benches=str(benches or BENCHES))
    return run(arguments)


# Steps of the noise window's start when the quiet run shows the LO start-up in it, and the step limits,
# as divisors of the plan's, that a quiet run takes in turn when no later window clears what it holds
SETTLE_STEP = 50e-9
STEP_DIVISORS = (1, 2, 4)


def run(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    folder = Path(getattr(arguments, "benches", None) or BENCHES)
    plan = plan_module.load(folder)
    if arguments.sweep:
        return sweep(arguments, plan, folder, out)
    _, noisy_path, source_density, seconds = prepare(arguments.netlist, arguments.header, out, arguments.vdd,
                                                     arguments.temperature, arguments.form, folder)
    print(f"operating point and noise source sizing: {seconds:.1f} CPU-s")
    length = arguments.window or plan.rx_noise.window
    noise_template = (folder / "rx_noise.sp").read_text()
    seeds = [arguments.seed if arguments.records == 1 else arguments.seed * 1000 + record
             for record in range(1, arguments.records + 1)]

    def noise_jobs(start, step=None):
        return [(f"noise_{record}", noise_deck(noise_template, arguments.header, noisy_path, source_density, arguments.form,
                                               seed, start + length, step)) for record, seed in enumerate(seeds, 1)]

    start, step = plan.rx_noise.settle, plan.rx_noise.step
    jobs = [("gain", bench_deck((folder / "rx_gain.sp").read_text(), arguments.header, arguments.netlist)),
            ("tones", bench_deck((folder / "rx_tones.sp").read_text(), arguments.header, arguments.netlist)),
            ("quiet", quiet_deck(noise_template, arguments.header, arguments.netlist, start + length)), *noise_jobs(start)]
    simulate_jobs(jobs, out, arguments)

    # Noise window
    # The quiet run shows what the LO start-up and the time step leave in the noise bins. A start-up that
    # outlasts the plan's start moves the window later. What no later window clears is the step's own error,
    # which a finer step takes down. Either way the noise records run again to match.
    gain = rxpost.gains(out / "gain" / "gain.dat", plan.rx_gain.settle, plan.rx_gain.stop, dbm=plan.rx_gain.dbm,
                        frequencies=plan.gain_offsets)
    quiet_path = out / "quiet" / "quiet.dat"
    # The first quiet run's shares are printed whether or not the search moves the window
    shares = rxpost.quiet_shares(quiet_path, start, start + length, gain, band=plan.noise_band)
    try:
        rxpost.settled(quiet_path, start, start + length, gain, band=plan.noise_band)
    except rxpost.Unsettled as refusal:
        count = int(round((plan.noise_latest - start) / SETTLE_STEP))
        starts = [start + SETTLE_STEP * index for index in range(count + 1)]
        for name, tried in zip(("quiet_late", "quiet_fine", "quiet_finer"), (step / divisor for divisor in STEP_DIVISORS)):
            print(f"{refusal}; a quiet run at a {tried * 1e12:g} ps step looks for a window opening by "
                  f"{plan.noise_latest * 1e6:.3g} us")
            simulate_jobs([(name, quiet_deck(noise_template, arguments.header, arguments.netlist,
                                             plan.noise_latest + length, tried))], out, arguments)
            quiet_path = out / name / "quiet.dat"
            try:
                start = rxpost.first_settled(quiet_path, starts, length, gain, band=plan.noise_band)
            except rxpost.NeverSettled as error:
                refusal = error.refusal
                continue
            step = tried
            break
        else:
            raise rxpost.RxPostError(f"{refusal}, the latest window at the finest step, "
                                     f"{step / STEP_DIVISORS[-1] * 1e12:g} ps, so the block does not settle within the rx "
                                     "bench's longest record")
        print(f"the noise window opens at {start * 1e6:.3g} us at a {step * 1e12:g} ps step")
        simulate_jobs(noise_jobs(start, step), out, arguments)
    noise_window = (start, start + length)
    found = rxpost.figures(out / "gain" / "gain.dat", [out / f"noise_{record}" / "noise.dat" for record in range(1, len(seeds) + 1)],
                           out / "tones" / "tones.dat", quiet_path, plan=plan, noise_window=noise_window)
    found["noise_start_us"] = start * 1e6
    found["noise_step_ps"] = step * 1e12
    for channel, share in shares.items():
        if share <= 0:
            raise RxError(f"the quiet run holds nothing at all in {channel.upper()} over the noise band")
        found[f"quiet_share_{channel}_db"] = 10 * math.log10(share)
    return found


def sweep(arguments, plan, folder, out):
    """The IIP3 sweep, run round by round as rxpost.assess_sweep asks, with the CI's own two-tone run beside it."""
    tones = plan.rx_tones
    opening = tones.settle
    windows = [(opening + index * tones.window, opening + (index + 1) * tones.window) for index in range(SWEEP_WINDOWS)]
    step = tones.step
    fine_step = step * FINE_STEP_FRACTION
    tones_template = (folder / "rx_tones.sp").read_text()
    gain_template = (folder / "rx_gain.sp").read_text()
    blockers = {"first": plan.blocker_offsets[0], "second": plan.blocker_offsets[1]}

    def tones_deck(dbm, limit):
        deck = bench_deck(tones_template, arguments.header, arguments.netlist,
                          replace=[(f".param prf={tones.dbm:g}", f".param prf={dbm:g}")])
        return stop_at(deck, windows[-1][1], limit)

    def gain_of(name):
        return rxpost.gains(out / name / "gain.dat", plan.rx_gain.settle, plan.rx_gain.stop, dbm=plan.rx_gain.dbm,
                            frequencies=plan.gain_offsets)

    # The CI's runs exactly as its rx bench writes them, at the plan's drive and step
    gain_deck = bench_deck(gain_template, arguments.header, arguments.netlist)
    jobs = [("gain", stop_at(gain_deck, plan.rx_gain.stop, step)), ("ci_gain", gain_deck),
            ("ci_tones", bench_deck(tones_template, arguments.header, arguments.netlist))]
    gains, coarse, fine = {}, {}, {}
    state = rxpost.assess_sweep([], [], SWEEP_TOP_DBM, SWEEP_LOWEST_DBM)
    while not state.done:
        for found, dbm in [(coarse, dbm) for dbm in state.coarse] + [(fine, dbm) for dbm in state.fine]:
            if dbm in found:
                raise RxError(f"the sweep asks again for the drive of {dbm:g} dBm")
        jobs += [(f"sweep_{dbm:g}", tones_deck(dbm, step)) for dbm in state.coarse]
        jobs += [(f"fine_{dbm:g}", tones_deck(dbm, fine_step)) for dbm in state.fine]
        if state.fine and "gain_fine" not in gains:
            jobs.append(("gain_fine", stop_at(gain_deck, plan.rx_gain.stop, fine_step)))
        simulate_jobs(jobs, out, arguments)
        for name, _ in jobs:
            if "gain" in name:
                gains[name] = gain_of(name)
        for found, name, gain, drives in ((coarse, "sweep", "gain", state.coarse), (fine, "fine", "gain_fine", state.fine)):
            for dbm in drives:
                found[dbm] = rxpost.read_drive(out / f"{name}_{dbm:g}" / "tones.dat", dbm, windows, gains[gain], **blockers)
        jobs = []
        state = rxpost.assess_sweep(list(coarse.values()), list(fine.values()), SWEEP_TOP_DBM, SWEEP_LOWEST_DBM)
    ci = rxpost.intercepts(out / "ci_tones" / "tones.dat", tones.settle, tones.stop, gains["ci_gain"], dbm=tones.dbm,
                           **blockers)
    found = state.figures | {"ci_drive_dbm": tones.dbm, "ci_iip3_i_dbm": ci["iip3_i_dbm"],
                             "ci_iip3_q_dbm": ci["iip3_q_dbm"], "ci_iip3_dbm": ci["iip3_oob_dbm"]}
    if state.undecided:
        raise rxpost.Undecided(state.undecided, found)
    return found


def simulate_jobs(jobs, out, arguments):
    def one(job):
        name, deck = job
        return name, spice.run_timed(deck, out / name, name, arguments.minutes, f"rx {name}{_at(out)}")[1]

    with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
        for name, cpu in pool.map(one, jobs):
            print(f"{name}: {cpu:.1f} CPU-s")


if __name__ == "__main__":
    sys.exit(main())
