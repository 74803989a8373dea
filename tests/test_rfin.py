import re
from pathlib import Path

import numpy as np
import pytest

from lulgm import netlist, plan, rfin, spice

CASES = Path(__file__).parent / "cases"
PLAN = plan.default()


@pytest.mark.parametrize("running", [True, False])
def test_known_resistance_and_capacitance_at_rfin(tmp_path, running):
    found = rfin.simulate(CASES / "rfin_standin.spice", spice.corner("tt"), tmp_path, running)
    assert found.resistance == pytest.approx(200, rel=0.02)
    assert found.capacitance == pytest.approx(0.5e-12, rel=0.02, abs=0)


@pytest.mark.parametrize("form", ["trapezoid", "pulse"])
def test_static_lo_holds_one_switch_of_each_pair_on(form):
    conv = (Path(netlist.__file__).parent.parent / "benches/conv.sp").read_text()
    conv = re.sub(r"(?m)^[BV]LO\w+ .*\n", "", conv).replace("\nVDD VDD 0", "\n" + "\n".join(netlist.lo_sources(PLAN, form)) + "\nVDD VDD 0")
    assert len(re.findall(r"(?m)^[BV]LO", conv)) == 4
    text = rfin.deck(conv, CASES / "rfin_standin.spice", lo_running=False)
    assert "VLOIP LOIP 0 {1*vdd}" in text and "VLOIN LOIN 0 {0*vdd}" in text
    assert "VLOQP LOQP 0 {1*vdd}" in text and "VLOQN LOQN 0 {0*vdd}" in text
    assert not re.search(r"(?m)^BLO|pulse", text) and "wrdata rfin.dat v(RFIN) i(LBW)" in text


def measure(path):
    return rfin.measure(path, PLAN.radio, PLAN.conv.settle, PLAN.conv.stop)


def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_parallel_resistance_and_capacitance_by_hand(tmp_path):
    # 1 mV at 2.442 GHz across 300 ohm in parallel with 0.2 pF draws 1 mV (1/300 + j w 0.2 pF)
    frequency = PLAN.radio
    time = np.linspace(0, PLAN.conv.stop, 400001)
    phase = 2 * np.pi * frequency * time
    voltage = 1e-3 * np.cos(phase)
    current = 1e-3 / 300 * np.cos(phase) - 1e-3 * 2 * np.pi * frequency * 0.2e-12 * np.sin(phase)
    resistance, capacitance = measure(write(tmp_path / "rfin.dat", zip(time, voltage, time, current)))
    assert resistance == pytest.approx(300, rel=1e-3)
    assert capacitance == pytest.approx(0.2e-12, rel=1e-3, abs=0)


def test_power_given_back_at_rfin_fails(tmp_path):
    # A current in phase with the voltage but flowing out of RFIN is a negative conductance
    frequency = PLAN.radio
    time = np.linspace(0, PLAN.conv.stop, 400001)
    phase = 2 * np.pi * frequency * time
    voltage = 1e-3 * np.cos(phase)
    with pytest.raises(rfin.RfinError, match="gives power back"):
        measure(write(tmp_path / "rfin.dat", zip(time, voltage, time, -voltage / 300)))


@pytest.mark.parametrize("rows, message", [
    ([(0, 1, 0)] * 20, "expected 4 finite numbers"),
    ([(0, float("nan"), 0, 1)] * 20, "expected 4 finite numbers"),
    ([(t * 1e-9, 1, t * 1e-9, 1) for t in range(20)], "does not cover"),
])
def test_garbled_or_short_record_fails(tmp_path, rows, message):
    with pytest.raises(rfin.RfinError, match=message):
        measure(write(tmp_path / "rfin.dat", rows))


def test_missing_record_fails(tmp_path):
    with pytest.raises(rfin.RfinError, match="no such waveform file"):
        measure(tmp_path / "absent.dat")
