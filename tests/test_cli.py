import argparse
from pathlib import Path
from types import SimpleNamespace

import pytest

from lulgm import Help, cli, design, optimise, sizing, spec, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = spec.load(ROOT / "specs/zigbee.toml")


def evaluation(first="tt", second="ss_hot", gains=(30.0, 27.5), s11=(-12.0, -9.0)):
    sizes = sizing.sizes_of(design.load(ROOT / "designs/rxfe.toml"),
                            {"lnta": 4e-4, "tia": 3e-5, "feed": 1e-5, "supply": 0.95e-3})
    figures = {name: SimpleNamespace(gain_db=gain, nf_db=6.0 + index, iip3_dbm=-8.0 - index, idd_ma=0.9 + 0.1 * index,
                                     s11_db=reflection)
               for index, (name, gain, reflection) in enumerate(zip((first, second), gains, s11))}
    return optimise.Evaluation(None, sizes, figures)


SIMULATED = {"gain": 29.1, "nf": (6.5, 1.76), "iip3": -9.0, "idd": 0.92, "s11": -11.0, "sfdr": 58.0,
             "iq_mismatch": "the 40-sample Monte Carlo runs in signoff only", "area": "no layout of this point"}


def by_row(found):
    return {item.row.name: item for item in found}


def test_one_verdict_per_row_in_the_specification_order():
    found = cli.verdicts(SPEC, evaluation(), SIMULATED)
    assert [item.row.name for item in found] == list(SPEC.rows)
    rows = by_row(found)
    assert rows["gain"].word == "met" and rows["gain"].predicted == 30.0 and rows["gain"].simulated == 29.1
    assert rows["nf"].error == 1.76 and rows["nf"].word == "met"
    assert rows["s11"].word == "stretch, met"
    assert rows["iq_mismatch"].word == "not simulated" and not rows["iq_mismatch"].missed
    assert rows["area"].condition == "the layout" and rows["area"].worst == rows["area"].predicted > 0
    lines = cli.verdict_lines(found)
    assert any(line.startswith("nf") and "6.50 +- 1.76" in line and "7.00 at ss_hot" in line for line in lines)
    assert any(line.startswith("iq_mismatch") and "not simulated (the 40-sample Monte Carlo" in line for line in lines)


@pytest.mark.parametrize("name, value, word", [
    ("gain", 25.99, "MISSED"), ("gain", 26.0, "met"), ("nf", (8.99, 1.0), "met"), ("nf", (9.0, 1.0), "undecided"),
    ("nf", (11.0, 1.0), "undecided"), ("nf", (11.01, 1.0), "MISSED"), ("s11", (-8.5, 0.5), "stretch, undecided"),
    ("iip3", -12.01, "MISSED"), ("idd", 1.501, "MISSED"), ("idd", 1.5, "met"),
    ("s11", -7.99, "stretch, missed"), ("s11", -8.0, "stretch, met"), ("sfdr", 54.99, "stretch, missed")])
def test_verdict_just_past_and_at_each_limit(name, value, word):
    rows = by_row(cli.verdicts(SPEC, evaluation(), SIMULATED | {name: value}))
    assert rows[name].word == word
    assert rows[name].missed == (word == "MISSED")


@pytest.mark.parametrize("order", [0, 1])
def test_predicted_worst_in_both_orders(order):
    names = ("tt", "ss_hot")[::-1] if order else ("tt", "ss_hot")
    gains = (30.0, 27.5)[::-1] if order else (30.0, 27.5)
    s11 = (-12.0, -9.0)[::-1] if order else (-12.0, -9.0)
    rows = by_row(cli.verdicts(SPEC, evaluation(*names, gains, s11), SIMULATED))
    assert (rows["gain"].worst, rows["gain"].condition) == (27.5, "ss_hot")
    assert (rows["s11"].worst, rows["s11"].condition) == (-9.0, "ss_hot")
    assert rows["gain"].predicted == 30.0


# EXIT PATH ON RECORDED FIGURES
CONV = {"gain_db": 29.1, "gain_i_db": 29.2, "gain_q_db": 29.1, "iq_mismatch_db": 0.1}
SUPPLY = {"idd_ma": 0.92}
MATCH = {"s11_worst_db": -11.0, "s11_worst_pad_db": -9.0}
RX = {"nf_dsb_db": 6.5, "nf_error_db": 1.76, "iip3_oob_dbm": -9.0, "iip3_i_dbm": -9.0, "iip3_q_dbm": -8.5, "sfdr_db": 58.0}


def concluded(tmp_path, conv=CONV, supply=SUPPLY, match=MATCH, rx=RX, failure="", records=1):
    found = cli.verdicts(SPEC, evaluation(), cli.simulated_rows(conv, supply, match, rx, "--no-rx"))
    lines = []
    code = cli.conclude(found, "designs/point.toml", "specs/zigbee.toml", tmp_path, failure, records, lines.append)
    return code, (tmp_path / "verdict.txt").read_text(), lines


def test_every_row_met_exits_zero(tmp_path):
    code, text, lines = concluded(tmp_path)
    assert code == 0 and "MISSED" not in text and "missed in ngspice" not in text and "undecided" not in text
    assert text.strip() in lines[0] and lines[1] == f"\nwrote {tmp_path / 'verdict.txt'}"


def test_a_missed_binding_row_exits_with_missed(tmp_path, capsys):
    code, text, _ = concluded(tmp_path, conv=CONV | {"gain_db": 25.5})
    assert code == cli.MISSED == 3
    assert "missed in ngspice: gain by 0.50 dB" in text
    assert "designs/point.toml misses gain in ngspice at tt" in capsys.readouterr().err


def test_a_missed_stretch_row_alone_exits_zero(tmp_path):
    code, text, _ = concluded(tmp_path, match=MATCH | {"s11_worst_db": -4.0})
    assert code == 0 and "stretch, missed" in text and "missed in ngspice" not in text


def test_an_rx_failure_exits_two_after_the_verdict(tmp_path, capsys):
    code, text, _ = concluded(tmp_path, conv=CONV | {"gain_db": 25.5}, rx=None,
                              failure="the rx bench failed: the quiet run covers nothing")
    assert code == 2
    assert "the rx bench failed: the quiet run covers nothing" in text and "missed in ngspice: gain" in text
    assert text.count("not simulated (--no-rx)") == 3
    assert "lulgm: the rx bench failed" in capsys.readouterr().err


@pytest.mark.parametrize("low", ["i", "q"])
def test_the_iip3_verdict_takes_the_lower_of_i_and_q(low, tmp_path):
    # The channel that reads 4 dB lower misses the -12 dBm row
    figures = RX | {f"iip3_{low}_dbm": -13.0, "iip3_oob_dbm": -13.0}
    code, text, _ = concluded(tmp_path, rx=figures)
    assert code == cli.MISSED and "missed in ngspice: iip3 by 1.00 dBm" in text


def test_an_nf_whose_error_spans_the_limit_is_undecided(tmp_path, capsys):
    # 9.3 +- 1.76 dB against 10 dB. The error of n records is 10 log10(1 + (10^0.176 - 1) / sqrt(n)), which falls
    # under 0.7 dB at n = 8: 10 log10(1 + 0.4997 / 2.828) = 0.707 dB, and at n = 9: 10 log10(1 + 0.4997 / 3) = 0.669 dB.
    code, text, _ = concluded(tmp_path, rx=RX | {"nf_dsb_db": 9.3})
    assert code == cli.UNDECIDED == 4
    assert "undecided in ngspice: nf 9.30 +- 1.76 dB spans the limit of 10 dB; lulgm run --records 9 takes the error " \
           "under the 0.70 dB to the limit" in text
    assert "designs/point.toml is undecided on nf" in capsys.readouterr().err


def test_missed_outranks_undecided(tmp_path):
    code, text, _ = concluded(tmp_path, conv=CONV | {"gain_db": 25.5}, rx=RX | {"nf_dsb_db": 9.3})
    assert code == cli.MISSED and "undecided in ngspice: nf" in text


def test_an_nf_on_its_limit_names_no_record_count(tmp_path):
    code, text, _ = concluded(tmp_path, rx=RX | {"nf_dsb_db": 10.0})
    assert code == cli.UNDECIDED and "no number of noise records decides a figure on its limit" in text


@pytest.mark.parametrize("records, expected", [(1, 9), (4, 33)])
def test_records_to_decide_scale_with_the_records_run(records, expected):
    item = by_row(cli.verdicts(SPEC, evaluation(), SIMULATED | {"nf": (9.3, 1.76)}))["nf"]
    assert cli.records_to_decide(item, records) == expected


def test_run_refuses_fewer_than_one_record(capsys):
    with pytest.raises(SystemExit):
        cli.main(["run", "--records", "0"])
    assert "0 is fewer than one" in capsys.readouterr().err


def test_noise_record_opens_after_the_design_settles():
    found = evaluation()
    for item, tau in zip(found.figures.values(), (20e-9, 100e-9)):
        item.baseband_tau = tau
    assert cli.noise_settle(found) == pytest.approx(cli.SETTLE_TAUS * 100e-9) and cli.noise_settle(found) > 150e-9
    for item in found.figures.values():
        item.baseband_tau = 10e-9
    assert cli.noise_settle(found) == 150e-9


# PROGRESS

def test_each_ngspice_run_is_numbered_when_it_starts_and_ends(tmp_path):
    deck = "* probe\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    lines = []
    with spice.progress("probes", 1, lines.append):
        spice.run(deck, tmp_path / "one", "one", label="probe one")
        spice.run(deck, tmp_path / "two", "two", label="probe two")
        with pytest.raises(spice.SpiceError):
            spice.run("* bad\nR1 a 0\n.end\n", tmp_path / "bad", "bad", label="probe bad")
    assert lines[0] == "probes: ngspice 1 of 1, probe one started"
    assert lines[1].startswith("probes: ngspice 1 of 1, probe one done in ") and lines[1].endswith(" CPU-s")
    assert lines[2] == "probes: ngspice 2 of 2, probe two started"
    assert lines[4:] == ["probes: ngspice 3 of 3, probe bad started", "probes: ngspice 3 of 3, probe bad failed"]
    spice.run(deck, tmp_path / "after", "after")
    assert len(lines) == 6


def parser_of(command, monkeypatch):
    """The parser that a command builds, caught where it would parse."""
    caught = []

    def catch(self, *arguments, **keywords):
        caught.append(self)
        raise SystemExit(0)

    monkeypatch.setattr(argparse.ArgumentParser, "parse_args", catch)
    with pytest.raises(SystemExit):
        cli.main([command] if command else [])
    return caught[0]


def test_every_option_has_help_and_every_command_a_description(monkeypatch):
    top = parser_of(None, monkeypatch)
    commands = next(action for action in top._actions if isinstance(action, argparse._SubParsersAction))
    assert {action.dest: bool(action.help) for action in commands._choices_actions} == dict.fromkeys(
        ["netlist", "size", "run", *cli.DELEGATED], True)
    parsers = {name: commands.choices[name] for name in ("netlist", "size", "run")}
    parsers |= {name: parser_of(name, monkeypatch) for name in cli.DELEGATED}
    for name, parser in parsers.items():
        assert parser.formatter_class is Help, name
        for action in parser._actions:
            if not isinstance(action, argparse._HelpAction):
                assert action.help, (name, action.dest)
