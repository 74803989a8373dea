import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from lulgm import noise_sources, reader, rx, rxpost, spice
from lulgm.waveform import available_voltage

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_noise_sources import extracted_style  # noqa: E402
from test_rxpost import gain_tones, tones_record, white  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "rxfe.spice"
STANDIN = ROOT / "tests" / "cases" / "rx_standin.spice"
NOISE = (ROOT / "benches" / "rx_noise.sp").read_text()


# DECKS
def test_bench_deck_takes_the_header_block_and_seed(tmp_path):
    deck = rx.bench_deck(NOISE, tmp_path / "header.spice", tmp_path / "block.spice", seed=7)
    lines = deck.split("\n")
    assert not any(line.startswith(".lib") or line.startswith(".param vdd") for line in lines)
    first = lines.index(".option seed=7")
    assert lines[first + 1] == f".include {(tmp_path / 'header.spice').resolve()}"
    assert lines[first + 2] == f".include {(tmp_path / 'block.spice').resolve()}"
    with pytest.raises(rx.RxError, match="no .include"):
        rx.bench_deck(NOISE.replace("rxfe.spice", "other.spice"), tmp_path / "h", tmp_path / "b")
    with pytest.raises(rx.RxError, match="no 'VQQ'"):
        rx.bench_deck(NOISE, tmp_path / "h", tmp_path / "b", replace=[("VQQ", "")])


def test_noise_deck_sizes_the_source_resistance_at_290_kelvin(tmp_path):
    density = 4 * noise_sources.BOLTZMANN * 290 * 50
    deck = rx.noise_deck(NOISE, tmp_path / "h", tmp_path / "b", density, "trrandom", 3, 2e-6)
    # 4kTR of 50 ohm at 290 K over twice 10 ps is a sigma of 200.1 uV
    assert "VNRS src rs_in dc 0 trrandom(2 1e-11 0 2.000970e-04 0)" in deck
    assert ".tran 5p 2e-06 0 5e-12" in deck
    with pytest.raises(rx.RxError, match="VNRS"):
        rx.noise_deck(NOISE.replace("VNRS", "VXRS"), tmp_path / "h", tmp_path / "b", density, "trrandom", 3, 2e-6)


def test_step_limit_is_set_only_where_given(tmp_path):
    deck = rx.quiet_deck(NOISE, tmp_path / "h", tmp_path / "b", 1.9e-6, 2.5e-12)
    assert ".tran 5p 1.9e-06 0 2.5e-12" in deck
    deck = rx.noise_deck(NOISE, tmp_path / "h", tmp_path / "b", 1e-18, "trrandom", 3, 1e-6, 2.5e-12)
    assert ".tran 5p 1e-06 0 2.5e-12" in deck
    assert ".tran 5p 1e-06 0 5e-12" in rx.stop_at(".tran 5p 2e-06 0 5e-12", 1e-6)
    with pytest.raises(rx.RxError, match="2 .tran lines"):
        rx.stop_at(".tran 5p 2e-06 0 5e-12\n.tran 5p 2e-06 0 5e-12", 1e-6)


def test_quiet_deck_keeps_the_circuit_without_noise(tmp_path):
    deck = rx.quiet_deck(NOISE, tmp_path / "h", tmp_path / "b", 0.85e-6)
    assert "VNRS src rs_in dc 0\n" in deck
    assert "trrandom" not in deck
    assert "wrdata quiet.dat v(IOUTP,IOUTN) v(QOUTP,QOUTN)" in deck
    assert ".tran 5p 8.5e-07 0 5e-12" in deck
    assert f".include {(tmp_path / 'b').resolve()}" in deck
    assert ".option seed" not in deck
    with pytest.raises(rx.RxError, match="quiet run"):
        rx.quiet_deck(NOISE.replace("wrdata noise.dat", "wrdata other.dat"), tmp_path / "h", tmp_path / "b", 1e-6)


def test_node_voltages_follow_ports_and_refuse_a_missing_net():
    block = noise_sources.classify(noise_sources.flatten(NETLIST.read_text()))
    connections = rx.connections_of(NOISE, block)
    assert connections["VSS"] == "0" and connections["RFIN"] == "RFIN"
    nets = {node for device in block.devices for node in device.nodes} - set(block.ports) - {"0"}
    log = "\n".join([f"xdut.{net.lower()} = 0.5" for net in nets] + [f"{port.lower()} = 0.25" for port in block.ports])
    voltages = rx.node_voltages(log, block, connections)
    assert voltages["XIP"] == 0.5 and voltages["VDD"] == 0.25 and voltages["VSS"] == 0.0
    with pytest.raises(rx.RxError, match="no voltage for XIP"):
        rx.node_voltages(log.replace("xdut.xip = 0.5", ""), block, connections)


# SOURCES IN A COPY OF THE NETLIST UNDER TEST
def test_every_device_of_an_extracted_style_copy_is_sized(tmp_path):
    corner = spice.corner("tt")
    copy = tmp_path / "cells.spice"
    copy.write_text(extracted_style(NETLIST.read_text()))
    before = copy.read_text()
    header = rx.corner_header(corner, tmp_path / "header")
    block, noisy_path, source_density, _ = rx.prepare(copy, header, tmp_path, corner.vdd, corner.temp)
    assert copy.read_text() == before
    assert len(block.noisy) == 66
    assert source_density == pytest.approx(4 * noise_sources.BOLTZMANN * 290 * 50, rel=1e-3, abs=0)
    table = {line.split()[0]: float(line.split()[2]) for line in (tmp_path / "sources.txt").read_text().splitlines()}
    assert all(value > 0 for value in table.values()) and len(table) == 67
    assert len(noise_sources.verify(noisy_path.read_text()).noisy) == 66


def test_noise_run_repeats_under_one_seed(tmp_path):
    corner = spice.corner("tt")
    header = rx.corner_header(corner, tmp_path / "header")
    _, noisy_path, source_density, _ = rx.prepare(STANDIN, header, tmp_path, corner.vdd, corner.temp)

    def record(name, seed):
        deck = rx.noise_deck(NOISE, header, noisy_path, source_density, "trrandom", seed, 60e-9)
        spice.run(deck, tmp_path / name, name)
        return np.loadtxt(tmp_path / name / "noise.dat")

    with ThreadPoolExecutor(3) as pool:
        first, again, other = pool.map(lambda job: record(*job), [("first", 3), ("again", 3), ("other", 4)])
    assert np.array_equal(first, again)
    late = first[:, 0] > 20e-9
    assert not np.allclose(first[late, 1], np.interp(first[late, 0], other[:, 0], other[:, 1]), atol=1e-6)


# NOISE WINDOW ON SYNTHETIC RECORDS
def slow_start_up(time, step):
    return 50e-3 * np.exp(-time / 80e-9)


def step_floor(time, step):
    # A tone inside the noise band, far above the source's own noise, that only the coarse step carries
    return 1e-4 * np.cos(2 * np.pi * 1.43e6 * time) if step > 3e-12 else np.zeros_like(time)


def floor_down_to_half_the_step(time, step):
    return 1e-4 * np.cos(2 * np.pi * 1.43e6 * time) if step > 1.5e-12 else np.zeros_like(time)


def floor_at_any_step(time, step):
    return 1e-4 * np.cos(2 * np.pi * 1.43e6 * time)


def fast_start_up(time, step):
    return 50e-3 * np.exp(-time / 12e-9)


def synthetic_record(stop, transient, rng, tones=False, noise=False):
    """I and Q on a 50 ps grid: a transient, the gain run's tones in both sidebands and white noise, each where asked."""
    time = np.arange(0, stop + 50e-12, 50e-12)
    columns = []
    for channel in ("i", "q"):
        signal = transient(time) + (gain_tones(time, channel) if tones else 0) + (white(time, rng) if noise else 0)
        columns += [time, signal]
    return np.column_stack(columns)


def synthetic_run(tmp_path, monkeypatch, shape):
    """rx.run with each job's record made up from its deck's name, stop, step and seed. Returns the figures and runs."""
    runs = []

    def simulate_jobs(jobs, out, arguments):
        for name, deck in jobs:
            stop, step = (reader.number(value) for value in re.search(r"(?m)^\.tran \S+ (\S+) \S+ (\S+)$", deck).groups())
            seed = re.search(r"(?m)^\.option seed=(\d+)$", deck)
            runs.append((name, stop, step, int(seed[1]) if seed else None))
            rng = np.random.default_rng(len(runs))
            shaped = lambda time: shape(time, step)  # noqa: E731
            kind = re.sub(r"_.*", "", name)
            data = {"gain": lambda: synthetic_record(stop, shaped, rng, tones=True), "tones": lambda: tones_record(rng, stop=stop + 10e-9),
                    "quiet": lambda: synthetic_record(stop, shaped, rng),
                    "noise": lambda: synthetic_record(stop, shaped, rng, noise=True)}[kind]()
            (out / name).mkdir(parents=True, exist_ok=True)
            np.savetxt(out / name / f"{kind}.dat", data, fmt="%.9e")

    monkeypatch.setattr(rx, "simulate_jobs", simulate_jobs)
    monkeypatch.setattr(rx, "prepare", lambda *arguments: (None, tmp_path / "noisy.spice", 4 * 1.38e-23 * 290 * 50, 0.0))
    arguments = argparse.Namespace(netlist=str(NETLIST), header=str(tmp_path / "header.spice"), out=str(tmp_path / "out"),
                                   seed=7, records=2, window=None, form="trrandom", sweep=False, jobs=1, minutes=1, vdd=1.2,
                                   temperature=27.0, benches=str(ROOT / "benches"))
    return rx.run(arguments), runs


def test_a_settled_design_runs_each_record_once_under_its_own_seed(tmp_path, monkeypatch):
    found, runs = synthetic_run(tmp_path, monkeypatch, fast_start_up)
    assert [run[0] for run in runs] == ["gain", "tones", "quiet", "noise_1", "noise_2"]
    assert [run[3] for run in runs] == [None, None, None, 7001, 7002]
    # The two-tone run at the plan's 2.5 ps, every other at 5 ps
    assert [run[2] for run in runs] == [5e-12, 2.5e-12, 5e-12, 5e-12, 5e-12]
    assert runs[2][1] == runs[3][1] == pytest.approx(0.85e-6) and runs[0][1] == pytest.approx(1.05e-6)
    assert (found["noise_start_us"], found["noise_step_ps"]) == (pytest.approx(0.15), pytest.approx(5))
    assert max(found["quiet_share_i_db"], found["quiet_share_q_db"]) < -20


def test_figures_read_each_record_once_over_the_plans_windows(tmp_path, monkeypatch):
    calls = []
    figures = rxpost.figures
    monkeypatch.setattr(rxpost, "figures", lambda *arguments, **keywords: calls.append((arguments, keywords))
                        or figures(*arguments, **keywords))
    synthetic_run(tmp_path, monkeypatch, fast_start_up)
    (gain, noise, tones, quiet), keywords = calls[0]
    out = tmp_path / "out"
    assert (gain, tones, quiet) == (out / "gain/gain.dat", out / "tones/tones.dat", out / "quiet/quiet.dat")
    assert noise == [out / "noise_1/noise.dat", out / "noise_2/noise.dat"]
    assert keywords["noise_window"] == (pytest.approx(0.15e-6), pytest.approx(0.85e-6))
    plan = keywords["plan"]
    assert (plan.rx_gain.settle, plan.rx_gain.stop) == (50e-9, pytest.approx(1.05e-6))


def test_a_slow_start_up_gets_a_later_window(tmp_path, monkeypatch):
    found, runs = synthetic_run(tmp_path, monkeypatch, slow_start_up)
    assert [run[0] for run in runs] == ["gain", "tones", "quiet", "noise_1", "noise_2", "quiet_late", "noise_1", "noise_2"]
    assert runs[5][1] == pytest.approx(1.9e-6) and runs[5][2] == 5e-12
    start = found["noise_start_us"] * 1e-6
    assert 0.15e-6 < start < 1.2e-6 and runs[-1][1] == pytest.approx(start + 0.7e-6) and runs[-1][3] == 7002
    # The shares printed are the first quiet run's, which refused the plan's window
    assert min(found["quiet_share_i_db"], found["quiet_share_q_db"]) > -20
    # The start is the first on its 50 ns grid whose window the start-up has left
    with pytest.raises(rxpost.Unsettled):
        rxpost.settled(tmp_path / "out/quiet_late/quiet.dat", start - 50e-9, start + 0.65e-6,
                       rxpost.gains(tmp_path / "out/gain/gain.dat", 50e-9, 1.05e-6))


def test_a_floor_that_no_window_clears_gets_half_the_step(tmp_path, monkeypatch):
    found, runs = synthetic_run(tmp_path, monkeypatch, step_floor)
    assert [run[0] for run in runs][5:] == ["quiet_late", "quiet_fine", "noise_1", "noise_2"]
    assert runs[6][2] == 2.5e-12 and runs[-1][2] == 2.5e-12 and runs[-1][1] == pytest.approx(0.85e-6)
    assert (found["noise_start_us"], found["noise_step_ps"]) == (pytest.approx(0.15), pytest.approx(2.5))


def test_a_floor_at_half_the_step_gets_a_quarter(tmp_path, monkeypatch):
    found, runs = synthetic_run(tmp_path, monkeypatch, floor_down_to_half_the_step)
    assert [run[0] for run in runs][5:] == ["quiet_late", "quiet_fine", "quiet_finer", "noise_1", "noise_2"]
    assert [run[2] for run in runs][5:] == [5e-12, 2.5e-12, 1.25e-12, 1.25e-12, 1.25e-12]
    assert found["noise_step_ps"] == pytest.approx(1.25)


def test_a_floor_at_every_step_names_the_channel_and_share(tmp_path, monkeypatch):
    with pytest.raises(rxpost.RxPostError, match=r"still holds [0-9.e+]+% of the source's own noise density in a bin of I "
                                                 r"over the noise window 1\.2 to 1\.9 us, the latest window at the finest "
                                                 r"step, 1\.25 ps, so the block does not settle"):
        synthetic_run(tmp_path, monkeypatch, floor_at_any_step)


# CORNER TEMPERATURE
def test_sources_are_sized_at_the_corners_temperature(tmp_path):
    # At ss_hot the 200 ohm RDC is at 85 C, and the 50 ohm source stays at 290 K
    corner = spice.corner("ss_hot")
    header = rx.corner_header(corner, tmp_path / "header")
    _, _, source_density, _ = rx.prepare(STANDIN, header, tmp_path, corner.vdd, corner.temp)
    assert source_density == pytest.approx(4 * noise_sources.BOLTZMANN * 290 * 50, rel=1e-3, abs=0)
    table = {line.split()[0]: float(line.split()[2]) for line in (tmp_path / "sources.txt").read_text().splitlines()}
    assert table["RDC"] == pytest.approx(4 * noise_sources.BOLTZMANN * (85 + 273.15) / 200, rel=1e-3, abs=0)


# COMMAND
def test_command_fails_without_a_netlist_or_corner(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert rx.main(["--corner", "tt", "--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "can't read the netlist under test" in capsys.readouterr().err
    assert rx.main(["--netlist", str(NETLIST), "--out", str(tmp_path)]) == 1
    assert "no corner" in capsys.readouterr().err
    assert rx.main(["--corner", "nokit", "--netlist", str(NETLIST), "--out", str(tmp_path)]) == 1
    assert "no corner nokit" in capsys.readouterr().err


def test_command_fails_on_an_ngspice_error(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.lib\n")
    code = rx.main(["--corner", "tt", "--header", str(header), "--netlist", str(STANDIN), "--out", str(tmp_path)])
    assert code == 1
    assert "ngspice failed" in capsys.readouterr().err


def two_tone_record(dbm, cubic, quintic=0.0, floor=0.0, stop=1.06e-6, linear=30.0):
    """I and Q on a 20 ps grid: two tones through y = a1 x + a3 x^3 + a5 x^5, and a term at the product's 2 MHz of
    fixed amplitude in I alone, which does not follow the drive."""
    time = np.arange(0, stop + 20e-12, 20e-12)
    level = available_voltage(dbm)
    columns = []
    for channel, shift in (("i", 0.0), ("q", -np.pi / 2)):
        first, second = 2 * np.pi * 10e6 * time + 0.3 + shift, 2 * np.pi * 22e6 * time + 1.1 + shift
        tones = level * (np.cos(first) + np.cos(second))
        signal = linear * tones + cubic * tones ** 3 + quintic * tones ** 5
        if channel == "i":
            signal += floor * np.cos(2 * np.pi * 2e6 * time + 0.5)
        columns += [time, signal]
    return np.column_stack(columns)


def synthetic_sweep(tmp_path, monkeypatch, tones, garbled=None, missing=None, ci_gain_db=0.0):
    """rx.main's sweep on records made up from each deck: the gain run's tones, ci_gain_db stronger in the CI's own,
    and tones(name, dbm, step, stop) for a two-tone run, one run's record garbled and one missing where named.
    Returns the exit code and each run's name, stop, step and drive."""
    runs = []

    def simulate_jobs(jobs, out, arguments):
        for name, deck in jobs:
            stop, step = (reader.number(value) for value in re.search(r"(?m)^\.tran \S+ (\S+) \S+ (\S+)$", deck).groups())
            drive = re.search(r"(?m)^\.param prf=(\S+)$", deck)[1]
            runs.append((name, stop, step, float(drive)))
            (out / name).mkdir(parents=True, exist_ok=True)
            if "gain" in name:
                path = out / name / "gain.dat"
                data = synthetic_record(stop, np.zeros_like, np.random.default_rng(5), tones=True)[::2]
                data[:, [1, 3]] *= 10 ** (ci_gain_db / 20) if name == "ci_gain" else 1.0
                np.savetxt(path, data, fmt="%.9e")
            else:
                path = out / name / "tones.dat"
                np.savetxt(path, tones(name, float(drive), step, stop), fmt="%.9e")
            if name == garbled:
                lines = path.read_text().splitlines()
                lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
                path.write_text("\n".join(lines) + "\n")
            if name == missing:
                path.unlink()

    monkeypatch.setattr(rx, "simulate_jobs", simulate_jobs)
    return rx.main(["--corner", "tt", "--sweep", "--netlist", str(STANDIN), "--out", str(tmp_path)]), runs


def cubic_only(name, dbm, step, stop):
    # a3 = -200 with a1 = 30 takes 0.05 dB from the blocker at -24 dBm, so no drive leaves
    return two_tone_record(dbm, -200.0, stop=stop)


def test_sweep_decks_run_at_the_steps_and_records_asked(tmp_path, monkeypatch, capsys):
    windows = []
    intercepts, read_drive = rxpost.intercepts, rxpost.read_drive
    monkeypatch.setattr(rxpost, "intercepts", lambda source, start, stop, *arguments, **keywords: windows.append(
        (source, start, stop)) or intercepts(source, start, stop, *arguments, **keywords))
    monkeypatch.setattr(rxpost, "read_drive", lambda source, dbm, spans, *arguments, **keywords: windows.extend(
        (source, start, stop) for start, stop in spans) or read_drive(source, dbm, spans, *arguments, **keywords))
    code, runs = synthetic_sweep(tmp_path, monkeypatch, cubic_only)
    assert code == 0, capsys.readouterr().err
    steps = {name: (stop, step, drive) for name, stop, step, drive in runs}
    assert len(steps) == len(runs)
    # The CI's own runs at its drive, step and records; the gain run at half the step; each drive's two windows of
    # 0.5 us from 0.3 us at 2.5 ps, and the span from -24 to -30 dBm again at 1.25 ps with its own gain run
    assert steps.pop("ci_gain") == (pytest.approx(1.05e-6), 5e-12, -60.0)
    assert steps.pop("ci_tones") == (pytest.approx(0.8e-6), 2.5e-12, -44.0)
    assert steps.pop("gain") == (pytest.approx(1.05e-6), 2.5e-12, -60.0)
    assert steps.pop("gain_fine") == (pytest.approx(1.05e-6), 1.25e-12, -60.0)
    assert steps == {**{f"sweep_{dbm}": (pytest.approx(1.3e-6), 2.5e-12, float(dbm)) for dbm in (-24, -26, -28, -30)},
                     **{f"fine_{dbm}": (pytest.approx(1.3e-6), 1.25e-12, float(dbm)) for dbm in (-24, -26, -28, -30)}}
    assert [name for name, *_ in runs][:7] == ["gain", "ci_gain", "ci_tones", "sweep_-24", "sweep_-26", "sweep_-28",
                                               "sweep_-30"]
    read = {(Path(source).parent.name, round(start * 1e9), round(stop * 1e9)) for source, start, stop in windows
            if isinstance(source, Path)}
    assert {("ci_tones", 300, 800), ("sweep_-26", 300, 800), ("sweep_-26", 800, 1300), ("fine_-30", 800, 1300)} <= read
    assert ("ci_tones", 800, 1300) not in read
    printed = capsys.readouterr().out
    for line in ("compressed = 0.0000", "span_i_dbm = -30.0000", "lowest_drive_dbm = -30.0000"):
        assert line in printed


def test_ci_figure_is_read_through_the_cis_own_gain_run(tmp_path, monkeypatch, capsys):
    # The CI's gain run 0.4 dB stronger than the sweep's refers the product to 0.4 dB less input, which reads the
    # CI's intercept 0.2 dB higher
    code, _ = synthetic_sweep(tmp_path, monkeypatch, cubic_only, ci_gain_db=0.4)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    gain = rxpost.gains(tmp_path / "ci_gain" / "gain.dat", 50e-9, 1.05e-6, dbm=-60.0, frequencies=(1e6, 2e6, 3e6))
    expected = rxpost.intercepts(tmp_path / "ci_tones" / "tones.dat", 0.3e-6, 0.8e-6, gain, dbm=-44.0)
    assert float(printed["ci_iip3_dbm"]) == pytest.approx(expected["iip3_oob_dbm"], abs=1e-4)
    assert float(printed["ci_iip3_dbm"]) - float(printed["sweep_iip3_dbm"]) == pytest.approx(0.2, abs=0.01)
    assert code == 0


def test_sweep_refuses_a_ci_figure_off_the_intercept(tmp_path, monkeypatch, capsys):
    # The CI run's product alone 2.5 dB low, so that its intercept reads 1.25 dB high
    def tones(name, dbm, step, stop):
        return two_tone_record(dbm, -200.0 * (10 ** (-2.5 / 20) if name == "ci_tones" else 1.0), stop=stop)
    code, _ = synthetic_sweep(tmp_path, monkeypatch, tones)
    captured = capsys.readouterr()
    assert code == 1
    assert "ci_iip3_dbm" in captured.out and "sweep_error_i_db = 0.0000" in captured.out
    for label in ("I", "Q", "the lower channel"):
        assert re.search(rf"the CI figure of {label}, \S+ dBm, lies \+1\.25 dB from the intercept", captured.err)


def test_sweep_prints_its_figures_before_it_refuses_the_ci_drive(tmp_path, monkeypatch, capsys):
    # a3 = -20000 with a1 = 30 takes (9/4) |a3| A^2 / a1 from the blocker: 0.165 dB at -39 dBm, 0.131 dB at -40 and
    # 0.033 dB at -46, the lowest drive, through which its line runs. So -39 dBm is the first to fall 0.1 dB below it,
    # and the CI drive of -44 dBm lies 5 dB under it.
    code, runs = synthetic_sweep(tmp_path, monkeypatch,
                                 lambda name, dbm, step, stop: two_tone_record(dbm, -20000.0, stop=stop))
    captured = capsys.readouterr()
    assert code == 1
    assert "compression_dbm = -39.0000" in captured.out and "ci_drive_dbm = -44.0000" in captured.out
    assert "sweep_iip3_dbm" in captured.out and "ci_iip3_dbm" in captured.out
    assert "the CI drive of -44 dBm lies above -45 dBm, 6 dB below compression at -39 dBm" in captured.err
    assert "sweep_-39" in [name for name, *_ in runs]


def test_sweep_at_the_floor_is_undecided(tmp_path, monkeypatch, capsys):
    # A fifth-order term puts compression at -38 dBm and convergence near -46 dBm, and 1.5 uV in I at 2 MHz, 24 dB
    # under the product at -44 dBm, parts I from Q by 0.26 dB there
    def tones(name, dbm, step, stop):
        return two_tone_record(dbm, -4000.0, quintic=-3.2e6, floor=-1.5e-6, stop=stop)
    code, runs = synthetic_sweep(tmp_path, monkeypatch, tones)
    captured = capsys.readouterr()
    assert code == 1
    assert "undecided: the error of I at -44 dBm, 0.263 dB from I against Q, passes 0.15 dB" in captured.err
    assert "sweep_iip3_dbm" in captured.out and "sweep_error_i_db" in captured.out and "ci_iip3_dbm" in captured.out
    assert not any(name.startswith("fine_") for name, *_ in runs)


@pytest.mark.parametrize("fault, message", [("garbled", "not a row of numbers"), ("missing", "no such waveform file")])
def test_sweep_fails_on_a_garbled_or_missing_record(tmp_path, monkeypatch, capsys, fault, message):
    code, _ = synthetic_sweep(tmp_path, monkeypatch, cubic_only, **{fault: "fine_-28"})
    assert code == 1
    error = capsys.readouterr().err
    assert "fine_-28/tones.dat" in error and message in error
