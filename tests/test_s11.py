import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from lulgm import benches, design, plan, rfin, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLAN = plan.default()
# The bench reads the stand-in within 0.03 dB of the hand value, with the pad's 60 fF and without
TOLERANCE_DB = 0.06
sys.path.insert(0, str(ROOT / "benches/post"))
import s11  # noqa: E402


def by_hand(frequency, resistance=200.0, capacitance=0.5e-12, pad=0.0):
    """S11 at the 50 ohm port of the bench's dc block and bondwire into R in parallel with C."""
    omega = 2 * math.pi * frequency
    inductance = design.load(ROOT / "designs/rxfe.toml").bench["lbw_nh"] * 1e-9
    load = 1 / (1 / resistance + 1j * omega * (capacitance + pad))
    impedance = 1j * omega * inductance + 1 / (1j * omega * 100e-12) + load
    return 20 * math.log10(abs((impedance - 50) / (impedance + 50)))


@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    build = tmp_path_factory.mktemp("s11")
    return benches.simulate("s11", spice.corner("tt"), CASES / "rfin_standin.spice", build), build


def test_s11_of_a_known_load_by_hand(standin):
    found, _ = standin
    for frequency in PLAN.s11_tones:
        assert found[f"s11_{frequency / 1e6:.0f}_db"] == pytest.approx(by_hand(frequency), abs=TOLERANCE_DB)
    assert found["s11_worst_db"] == pytest.approx(max(by_hand(frequency) for frequency in PLAN.s11_tones), abs=TOLERANCE_DB)
    pad = max(by_hand(frequency, pad=plan.PAD_FARADS) for frequency in PLAN.s11_tones)
    assert found["s11_worst_pad_db"] == pytest.approx(pad, abs=TOLERANCE_DB)
    # The pad must move the figure by more than the check allows, or it would show nothing
    assert abs(pad - found["s11_worst_db"]) > TOLERANCE_DB


def test_a_sign_or_factor_error_misses_the_hand_value(standin):
    _, build = standin
    data = np.loadtxt(build / "s11_tt" / "s11.dat")
    start, stop = PLAN.s11.settle, PLAN.s11.stop
    for frequency in PLAN.s11_tones:
        emf = rfin.tone(data[:, 0], data[:, 1], frequency, start, stop)
        port = rfin.tone(data[:, 0], data[:, 3], frequency, start, stop)
        hand = by_hand(frequency)
        for wrong in (1 - 2 * port / emf + 2, port / emf - 1, 2 * port / emf + 1):
            assert abs(20 * math.log10(abs(wrong)) - hand) > 0.3


def test_worst_is_the_highest_in_either_order(tmp_path, monkeypatch, capsys):
    for values in ([-12.0, -9.0, -15.0], [-9.0, -12.0, -15.0]):
        monkeypatch.setattr(s11, "reflections", lambda path, *window, values=values: list(values))
        assert s11.main([str(tmp_path)]) == 0
        printed = capsys.readouterr().out
        assert "s11_worst_db = -9.000" in printed and "s11_worst_pad_db = -9.000" in printed


def test_missing_and_garbled_records_fail(tmp_path, capsys):
    assert s11.main([str(tmp_path)]) == 1
    assert "no such waveform file" in capsys.readouterr().err
    (tmp_path / "s11.dat").write_text("0 1 0 x\n" * 20)
    assert s11.main([str(tmp_path)]) == 1
    assert "not a row of numbers" in capsys.readouterr().err
