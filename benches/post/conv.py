import argparse
import math
import os
import sys
from pathlib import Path

from lulgm.netlist import CONV, FIF
from lulgm.waveform import WaveformError as PostError
from lulgm.waveform import available_voltage, read_wrdata, tone_amplitude


def figures(gain_i_db, gain_q_db):
    return {"gain_i_db": gain_i_db, "gain_q_db": gain_q_db, "gain_db": min(gain_i_db, gain_q_db),
            "iq_mismatch_db": gain_i_db - gain_q_db}


def measure(path, dbm=CONV.dbm, frequency=FIF, start=CONV.settle, stop=CONV.stop):
    data = read_wrdata(path, 4)
    reference = available_voltage(dbm)
    gains = []
    for column in (1, 3):
        amplitude = tone_amplitude(data[:, 0], data[:, column], frequency, start, stop)
        if amplitude <= 0:
            raise PostError(f"{path}: no tone at {frequency:g} Hz")
        gains.append(20 * math.log10(amplitude / reference))
    return figures(*gains)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="conv.py")
    parser.add_argument("waveform", nargs="?", help="wrdata file; default conv.dat in $SIGNOFF_DIR")
    parser.add_argument("--dbm", type=float, default=CONV.dbm)
    parser.add_argument("--settle", type=float, default=CONV.settle)
    parser.add_argument("--window", type=float, default=CONV.window)
    arguments = parser.parse_args(argv)
    path = arguments.waveform or Path(os.environ.get("SIGNOFF_DIR", ".")) / "conv.dat"
    try:
        found = measure(path, arguments.dbm, FIF, arguments.settle, arguments.settle + arguments.window)
    except PostError as error:
        print(f"conv.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
