import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

SOURCE_OHMS = 50.0


class PostError(RuntimeError):
    pass


def read_wrdata(path, columns):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise PostError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise PostError(f"{path}:{number}: expected {columns} finite numbers, found {len(words)}")
        rows.append(row)
    if len(rows) < 10:
        raise PostError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise PostError(f"{path}: time does not rise monotonically")
    # ngspice repeats a time point at some breakpoints
    return data[np.concatenate(([True], steps > 0))]


def tone_amplitude(time, signal, frequency, start, stop, points=4096):
    """Amplitude of one tone over [start, stop], beside an offset and a decaying exponential.

    The exponential absorbs the switch offset that decays after the LO starts; its time
    constant is searched on a grid, since it changes with corner and sample."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise PostError(f"the record runs from {time[0]:.3g} s to {time[-1]:.3g} s and does not cover {start:.3g} s to {stop:.3g} s")
    grid = np.linspace(start, stop, points)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    base = [np.cos(phase), np.sin(phase), np.ones_like(grid)]
    best = None
    for tau in [None, *np.geomspace(10e-9, 2e-6, 40)]:
        columns = base + ([np.exp(-(grid - start) / tau)] if tau else [])
        matrix = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        residual = float(np.sum((matrix @ solution - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, solution)
    return float(math.hypot(best[1][0], best[1][1]))


def available_voltage(dbm):
    return math.sqrt(2 * SOURCE_OHMS * 10 ** ((dbm - 30) / 10))


def figures(gain_i_db, gain_q_db):
    return {"gain_i_db": gain_i_db, "gain_q_db": gain_q_db, "gain_db": min(gain_i_db, gain_q_db),
            "iq_mismatch_db": gain_i_db - gain_q_db}


def measure(path, dbm=-60.0, frequency=2e6, start=0.25e-6, stop=0.75e-6):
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
    parser.add_argument("--dbm", type=float, default=-60.0)
    parser.add_argument("--settle", type=float, default=0.25e-6)
    parser.add_argument("--window", type=float, default=0.5e-6)
    arguments = parser.parse_args(argv)
    path = arguments.waveform or Path(os.environ.get("SIGNOFF_DIR", ".")) / "conv.dat"
    try:
        found = measure(path, arguments.dbm, 2e6, arguments.settle, arguments.settle + arguments.window)
    except PostError as error:
        print(f"conv.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
