import math
from pathlib import Path

import numpy as np
from scipy import optimize


class WaveformError(RuntimeError):
    pass


def read_wrdata(path, columns):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise WaveformError(f"{path}:{number}: expected {columns} finite numbers, found {len(words)}")
        rows.append(row)
    if len(rows) < 10:
        raise WaveformError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise WaveformError(f"{path}: time does not rise monotonically")
    # ngspice repeats a time point at some breakpoints
    return data[np.concatenate(([True], steps > 0))]


def tone_amplitude(time, signal, frequency, start, stop, points=4096):
    """Amplitude of one tone over [start, stop], beside an offset and a decaying exponential.

    The exponential absorbs the switch offset that decays after the LO starts. Its time constant
    changes with corner and sample, so it is searched on a grid and then refined around the best point."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise WaveformError(f"the record runs from {time[0]:.3g} s to {time[-1]:.3g} s and does not cover {start:.3g} s to {stop:.3g} s")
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
