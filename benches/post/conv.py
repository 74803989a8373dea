import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from lulgm.netlist import CONV, FIF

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

    The exponential absorbs the switch offset that decays after the LO starts. Its time constant
    changes with corner and sample, so it is searched on a grid and then refined around the best point."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise PostError(f"the record runs from {time[0]:.3g} s to {time[-1]:.3g} s and does not cover {start:.3g} s to {stop:.3g} s")
    grid = np.linspace(start, stop, points)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * grid
    base = [np.cos(phase), np.sin(phase), np.ones_like(grid)]

    def fit(log_tau):
        columns = base + ([np.exp(-(grid - start) / math.exp(log_tau))] if log_tau is not None else [])
        matrix = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        return float(np.sum((matrix @ solution - values) ** 2)), solution

    taus = np.log(np.geomspace(10e-9, 2e-6, 40))
    residuals = [fit(log_tau)[0] for log_tau in taus]
    best = int(np.argmin(residuals))
    low, high = taus[max(best - 1, 0)], taus[min(best + 1, len(taus) - 1)]
    refined = optimize.minimize_scalar(lambda log_tau: fit(log_tau)[0], bounds=(low, high), method="bounded",
                                       options={"xatol": 1e-4})
    candidates = [fit(None), fit(taus[best]), fit(float(refined.x))]
    _, solution = min(candidates, key=lambda candidate: candidate[0])
    return float(math.hypot(solution[0], solution[1]))


def available_voltage(dbm):
    return math.sqrt(2 * SOURCE_OHMS * 10 ** ((dbm - 30) / 10))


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
