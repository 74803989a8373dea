import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches/post"))
import conv  # noqa: E402

from lulgm import plan  # noqa: E402
from lulgm.reader import number  # noqa: E402
from lulgm.spice import values  # noqa: E402

VAVAIL = math.sqrt(2 * 50 * 1e-9)
CONV = plan.default().conv


def measure(path):
    return conv.measure(path, CONV.dbm, 2e6, CONV.settle, CONV.stop)


def write_record(path, amplitude_i, amplitude_q, offset=0.0, tau=80e-9, stop=0.75e-6):
    time = np.linspace(0, stop, 30001)
    phase = 2 * np.pi * 2e6 * time
    decay = offset * np.exp(-time / tau)
    i_out = amplitude_i * np.cos(phase + 0.3) + decay + 1e-3
    q_out = amplitude_q * np.sin(phase + 0.3) - decay
    with open(path, "w") as handle:
        for row in zip(time, i_out, time, q_out):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_available_voltage_by_hand():
    # -60 dBm into 50 ohm: EMF of 632 uV peak, half of it 316 uV
    assert conv.available_voltage(-60) == pytest.approx(316.2e-6, rel=1e-3)


def test_gain_of_a_known_tone(tmp_path):
    record = write_record(tmp_path / "conv.dat", 31.6 * VAVAIL, 10 * VAVAIL)
    found = measure(record)
    assert found["gain_i_db"] == pytest.approx(29.99, abs=0.01)
    assert found["gain_q_db"] == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(12.0, 10.0), (10.0, 12.0)])
def test_lower_gain_in_both_orders(tmp_path, first, second):
    record = write_record(tmp_path / "conv.dat", first * VAVAIL, second * VAVAIL)
    found = measure(record)
    assert found["gain_db"] == pytest.approx(20 * math.log10(min(first, second)), abs=0.01)
    assert found["iq_mismatch_db"] == pytest.approx(20 * math.log10(first / second), abs=0.01)


def test_decaying_offset_is_removed(tmp_path):
    # 75 mV of switch offset decaying with 80 ns beside an 11 mV tone
    record = write_record(tmp_path / "conv.dat", 11e-3, 11e-3, offset=75e-3)
    found = measure(record)
    expected = 20 * math.log10(11e-3 / VAVAIL)
    assert found["gain_i_db"] == pytest.approx(expected, abs=0.02)
    assert found["gain_q_db"] == pytest.approx(expected, abs=0.02)


def test_missing_record_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/post/conv.py"), str(tmp_path / "absent.dat")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no such waveform" in done.stderr and "gain" not in done.stdout


@pytest.mark.parametrize("text, message", [
    ("0 1 0\n" * 20, "expected 4 finite numbers"),
    ("0 1 0 x\n" * 20, "not a row of numbers"),
    ("0 nan 0 1\n" * 20, "expected 4 finite numbers"),
    ("".join(f"{t} 1 {t} 1\n" for t in (3, 2, 1, 0, 4, 5, 6, 7, 8, 9, 10)), "monotonically"),
    ("0 1 0 1\n", "only 1 rows"),
])
def test_garbled_record_fails(tmp_path, text, message):
    path = tmp_path / "conv.dat"
    path.write_text(text)
    with pytest.raises(conv.PostError, match=message):
        measure(path)
    done = subprocess.run([sys.executable, str(ROOT / "benches/post/conv.py"), str(path)], capture_output=True, text=True)
    assert done.returncode != 0 and "gain" not in done.stdout


def test_short_record_fails(tmp_path):
    record = write_record(tmp_path / "conv.dat", 1e-3, 1e-3, stop=0.5e-6)
    with pytest.raises(conv.PostError, match="does not cover"):
        measure(record)


def test_post_script_reads_the_level_and_record_of_the_conv_deck(tmp_path):
    # The deck's tone level and stop time, read from the committed deck itself
    text = (ROOT / "benches/conv.sp").read_text()
    level = float(re.search(r"(?m)^\.param prf=(\S+)$", text)[1])
    stop = number(re.search(r"(?m)^\.tran \S+ (\S+) 0 \S+$", text)[1])
    assert (level, stop) == (CONV.dbm, pytest.approx(CONV.settle + CONV.window))
    record = write_record(tmp_path / "conv.dat", 31.6 * conv.available_voltage(level), 31.6 * conv.available_voltage(level),
                          stop=stop)
    done = subprocess.run([sys.executable, str(ROOT / "benches/post/conv.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    assert values(done.stdout)["gain_db"] == pytest.approx(20 * math.log10(31.6), abs=0.01)
    write_record(record, 1e-3, 1e-3, stop=stop * 0.99)
    done = subprocess.run([sys.executable, str(ROOT / "benches/post/conv.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode != 0 and "does not cover" in done.stderr
