import math
from pathlib import Path

import numpy as np
from scipy import linalg, optimize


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


SOURCE_OHMS = 50.0


def available_voltage(dbm):
    """Peak of the available voltage of a source of the given power, half its EMF."""
    return math.sqrt(2 * SOURCE_OHMS * 10 ** ((dbm - 30) / 10))


def _solve_each(grid, values, base, start):
    def fit(log_tau):
        columns = base + ([np.exp(-(grid - start) / math.exp(log_tau))] if log_tau is not None else [])
        matrix = np.column_stack(columns)
        solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        return float(np.sum((matrix @ solution - values) ** 2)), solution
    return fit


def _factor_once(grid, values, base, start):
    fixed = np.column_stack(base)
    try:
        factor = linalg.cho_factor(fixed.T @ fixed)
    except linalg.LinAlgError:
        raise WaveformError("the tones cannot be told apart over the window") from None

    def project(vector):
        return linalg.cho_solve(factor, fixed.T @ vector)

    remainder = values - fixed @ project(values)

    def fit(log_tau):
        if log_tau is None:
            return float(np.sum(remainder ** 2)), project(values)
        decay = np.exp(-(grid - start) / math.exp(log_tau))
        free = decay - fixed @ project(decay)
        weight = np.dot(free, remainder) / np.dot(free, free)
        return float(np.sum((remainder - weight * free) ** 2)), np.append(project(values - weight * decay), weight)
    return fit


def fit_tones(time, signal, frequencies, start, stop, points=4096):
    """Complex amplitudes of several tones over [start, stop], fitted jointly beside an offset and a decay.

    A tone a cos(wt) + b sin(wt) has the complex amplitude a - jb, its phase taken at t = 0. The exponential absorbs
    the switch offset that decays after the LO starts. Its time constant changes with corner and sample, so it is
    searched on a grid and then refined around the best point. Returns the amplitudes and the time constant, which
    is None when the fit without an exponential leaves the smaller residual."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise WaveformError(f"the record runs from {time[0]:.3g} s to {time[-1]:.3g} s and does not cover {start:.3g} s to {stop:.3g} s")
    grid = np.linspace(start, stop, points)
    values = np.interp(grid, time, signal)
    base = []
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * grid
        base += [np.cos(phase), np.sin(phase)]
    base.append(np.ones_like(grid))

    # One tone keeps a least-squares solve per step, so the conv figures stay bit for bit. With many tones that
    # solve is slow on threaded BLAS, and as the tones are near orthogonal over the window their normal equations
    # are factored once instead.
    fit = (_solve_each if len(frequencies) == 1 else _factor_once)(grid, values, base, start)
    taus = np.log(np.geomspace(10e-9, 2e-6, 40))
    residuals = [fit(log_tau)[0] for log_tau in taus]
    best = int(np.argmin(residuals))
    low, high = taus[max(best - 1, 0)], taus[min(best + 1, len(taus) - 1)]
    refined = optimize.minimize_scalar(lambda log_tau: fit(log_tau)[0], bounds=(low, high), method="bounded",
                                       options={"xatol": 1e-4})
    choices = [None, taus[best], float(refined.x)]
    candidates = [fit(log_tau) for log_tau in choices]
    chosen = min(range(len(choices)), key=lambda index: candidates[index][0])
    solution = candidates[chosen][1]
    count = len(frequencies)
    amplitudes = solution[0:2 * count:2] - 1j * solution[1:2 * count:2]
    return amplitudes, (math.exp(choices[chosen]) if choices[chosen] is not None else None)


def tone_amplitude(time, signal, frequency, start, stop, points=4096):
    """Amplitude of one tone over [start, stop], beside an offset and a decaying exponential."""
    amplitudes, _ = fit_tones(time, signal, [frequency], start, stop, points)
    return float(abs(amplitudes[0]))
