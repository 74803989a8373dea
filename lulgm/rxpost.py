import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import constants

from .model.checks import ModelError
from .model.linearity import eq22_sfdr
from .waveform import SOURCE_OHMS, WaveformError, available_voltage, fit_tones, read_wrdata

GAIN_DBM = -60.0
GAIN_FREQUENCIES = (1e6, 2e6, 3e6)
TONES_DBM = -30.0
TONE_FREQUENCIES = (10e6, 22e6)
BAND = (1e6, 3e6)
GRID_STEP = 50e-12
SOURCE_DENSITY = 4 * constants.k * 290 * SOURCE_OHMS
SFDR_BANDWIDTH = 2e6
SNR_MIN_DB = 4.0
# The LO start-up may carry at most this share of the source's own noise density in any bin of the noise window
SETTLED_SHARE = 0.01
SLOPE_LIMITS = (2.7, 3.3)
CHANNELS = {"i": 1, "q": 3}

# A gain tone this far below the strongest, or a gain this low, is a missing tone rather than a gain
GAIN_SPREAD_DB = 20.0
MIN_GAIN_DB = -40.0
# The baseband filter takes less than this from a tone at 10 or 22 MHz, so a weaker one is missing
BLOCKER_FLOOR_DB = 40.0


class RxPostError(WaveformError):
    pass


class Unsettled(RxPostError):
    """The quiet run still holds more than its share of the source's noise in a bin of the noise window."""

    def __init__(self, channel, share, start, stop):
        self.channel, self.share, self.start, self.stop = channel, share, start, stop
        super().__init__(f"the quiet run still holds {100 * share:.2g}% of the source's own noise density in a bin of "
                         f"{channel.upper()} over the noise window {start * 1e6:.3g} to {stop * 1e6:.3g} us")


class NeverSettled(RxPostError):
    """No start that was tried gives a noise window that the quiet run leaves."""

    def __init__(self, refusal):
        self.refusal = refusal
        super().__init__(f"{refusal}, the latest that was tried")


@dataclass(frozen=True)
class Gain:
    """Conversion gain of one channel at the gain tones' offsets from the LO, from the available voltage, in the upper
    sideband (values) and the lower, and the fitted decay."""
    frequencies: tuple
    values: np.ndarray
    lower: np.ndarray
    tau: float | None


@dataclass(frozen=True)
class Spectrum:
    """One-sided output noise density on the DFT bins of one channel and record, and the share the fit removed."""
    frequencies: np.ndarray
    density: np.ndarray
    loss: np.ndarray


# RECORDS

def _label(source):
    return str(source) if isinstance(source, (str, Path)) else "the record"


def record(source):
    """The four columns of a record, read from a wrdata file or taken from an array already read."""
    if isinstance(source, np.ndarray):
        if source.ndim != 2 or source.shape[1] != 4 or len(source) < 10:
            raise RxPostError(f"a record needs at least 10 rows of 4 columns, found shape {source.shape}")
        if not np.all(np.isfinite(source)):
            raise RxPostError("the record holds a value that is not finite")
        return source
    try:
        return read_wrdata(source, 4)
    except WaveformError as error:
        raise RxPostError(str(error)) from None


def _fit(data, column, frequencies, start, stop, label):
    try:
        return fit_tones(data[:, 0], data[:, column], frequencies, start, stop)
    except WaveformError as error:
        raise RxPostError(f"{label}: {error}") from None


# GAIN

def gains(source, start, stop, dbm=GAIN_DBM, frequencies=GAIN_FREQUENCIES):
    """Conversion gain of I and Q in each sideband at the gain tones, from a record without noise.

    The gain run holds each tone both above and below the LO, and the two land on one baseband frequency. The Q path
    is the I path with its LO a quarter period later, so an upper-sideband tone reaches Q 90 degrees ahead of I and a
    lower-sideband tone 90 degrees behind, and I - jQ and I + jQ part the two. That holds while I and Q match, as they
    do with no mismatch drawn."""
    data, label = record(source), _label(source)
    reference = available_voltage(dbm)
    fits = {channel: _fit(data, column, frequencies, start, stop, label) for channel, column in CHANNELS.items()}
    (i, tau_i), (q, tau_q) = fits["i"], fits["q"]
    upper, lower = (i - 1j * q) / (2 * reference), (i + 1j * q) / (2 * reference)
    found = {"i": Gain(tuple(frequencies), upper, lower, tau_i), "q": Gain(tuple(frequencies), 1j * upper, -1j * lower, tau_q)}
    for side, values in (("above", upper), ("below", lower)):
        with np.errstate(divide="ignore"):
            levels = 20 * np.log10(np.abs(values))
        strongest = np.max(levels)
        for frequency, level in zip(frequencies, levels):
            if not np.isfinite(level) or level < MIN_GAIN_DB or level < strongest - GAIN_SPREAD_DB:
                raise RxPostError(f"{label}: no tone {frequency / 1e6:g} MHz {side} the LO, its gain reads "
                                  f"{level:.1f} dB beside {strongest:.1f} dB")
    return found


def gain_squared(gain, frequencies, values=None):
    """|G|^2 on the parabola through the measured points, of the upper sideband or of the values given."""
    frequencies = np.asarray(frequencies, dtype=float)
    points = np.asarray(gain.frequencies, dtype=float)
    levels = np.abs(gain.values if values is None else values) ** 2
    total = np.zeros_like(frequencies)
    for index, (point, level) in enumerate(zip(points, levels)):
        basis = np.ones_like(frequencies)
        for other in np.delete(points, index):
            basis *= (frequencies - other) / (point - other)
        total += level * basis
    return total


def gain_db(gain, frequency, side="upper"):
    return 10 * math.log10(float(gain_squared(gain, [frequency], gain.lower if side == "lower" else None)[0]))


# NOISE

def noise_density(time, signal, start, stop, tau, step=GRID_STEP, band=BAND):
    """Output noise density of one channel on the DFT bins of [start, stop] inside the band.

    The record is resampled on a uniform grid no coarser than step and its offset and decay are removed by least
    squares. The removal also takes a little noise from each bin, so each bin is divided by one less the share of the
    removed vectors' energy that falls in it, which is the expected loss for locally white noise."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise RxPostError(f"the record runs from {time[0]:.3g} s to {time[-1]:.3g} s "
                          f"and does not cover {start:.3g} s to {stop:.3g} s")
    length = stop - start
    count = math.ceil(length / step - 1e-6)
    spacing = length / count
    grid = start + spacing * np.arange(count)
    values = np.interp(grid, time, signal)

    # Exact bins, rectangular window
    first = math.ceil(band[0] * length - 1e-6)
    last = math.floor(band[1] * length + 1e-6)
    if last < first or last >= count // 2:
        raise RxPostError(f"a window of {length:.3g} s has no DFT bin in {band[0]:.3g} Hz to {band[1]:.3g} Hz")
    bins = np.arange(first, last + 1)

    # Offset and decay
    residual = values - np.mean(values)
    loss = np.zeros(len(bins))
    if tau is not None:
        decay = np.exp(-(grid - start) / tau)
        decay -= np.mean(decay)
        energy = np.sum(decay ** 2)
        residual -= decay * (np.sum(residual * decay) / energy)
        # The offset has no energy off bin 0. The decay's share of each bin follows from its geometric sum.
        ratio = math.exp(-spacing / tau)
        transform = (1 - ratio ** count) / (1 - ratio * np.exp(-2j * np.pi * bins / count))
        loss = np.abs(transform) ** 2 / (count * energy)

    raw = 2 * spacing * np.abs(np.fft.rfft(residual)[bins]) ** 2 / count
    return Spectrum(bins / length, raw / (1 - loss), loss)


def noise_spectra(source, start, stop, gain, step=GRID_STEP, band=BAND):
    """(gain, spectrum) of I and Q from one noise record, its mean taken out."""
    data, label = record(source), _label(source)
    spectra = []
    for channel, column in CHANNELS.items():
        try:
            spectrum = noise_density(data[:, 0], data[:, column], start, stop, None, step, band)
        except RxPostError as error:
            raise RxPostError(f"{label}: {error}") from None
        spectra.append((gain[channel], spectrum))
    return spectra


def quiet_shares(quiet, start, stop, gain, step=GRID_STEP, band=BAND):
    """The highest bin of each channel of the quiet run over the source's own output density there.

    The quiet run has neither tones nor noise, so what it holds in the band is the LO start-up and the simulator's own
    error. The source's own output density follows from the gain and lies below the total, so a check against it is
    stricter than one against the noise record and is not drawn at random with it."""
    data = record(quiet)
    time = data[:, 0]
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise RxPostError(f"the quiet run covers {time[0]:.3g} s to {time[-1]:.3g} s, not the noise window "
                          f"{start:.3g} s to {stop:.3g} s")
    found = {}
    for channel, column in CHANNELS.items():
        start_up = noise_density(time, data[:, column], start, stop, None, step, band)
        worst = float(np.max(start_up.density / source_density(gain[channel], start_up.frequencies)))
        if not (math.isfinite(worst) and worst >= 0):
            raise RxPostError(f"the quiet run in {channel.upper()} has no finite share of the source's noise")
        found[channel] = worst
    return found


def settled(quiet, start, stop, gain, share=SETTLED_SHARE, step=GRID_STEP, band=BAND):
    """Refuse a noise window where the quiet run carries a share of the source's own noise in any bin."""
    for channel, worst in quiet_shares(quiet, start, stop, gain, step, band).items():
        if worst > share:
            raise Unsettled(channel, worst, start, stop)
    return True


def first_settled(quiet, starts, length, gain, share=SETTLED_SHARE, step=GRID_STEP, band=BAND):
    """The earliest of the starts whose noise window of the given length the quiet run has left, by settled."""
    refusal = None
    for start in starts:
        try:
            settled(quiet, start, start + length, gain, share, step, band)
            return start
        except Unsettled as error:
            refusal = error
    if refusal is None:
        raise RxPostError("no start for the noise window to try")
    raise NeverSettled(refusal)


def source_density(gain, frequencies):
    """Output density of the source's own noise, each sideband through its own gain.

    G is referred to the available voltage, half the EMF, so the EMF density sees G/2."""
    return SOURCE_DENSITY * (gain_squared(gain, frequencies) + gain_squared(gain, frequencies, gain.lower)) / 4


def trapezoid_weights(frequencies, band=BAND):
    weights = np.ones(len(frequencies))
    weights[np.isclose(frequencies, band[0], rtol=1e-9) | np.isclose(frequencies, band[1], rtol=1e-9)] = 0.5
    return weights


def noise_figure(spectra, band=BAND):
    """DSB noise figure of I and Q together from (gain, spectrum) pairs, one per channel and record.

    Each periodogram bin is exponentially distributed, so the relative error of the weighted sum is 1/sqrt(M) with
    M the effective number of bins under the weights of the source's density."""
    measured = expected = squares = 0.0
    bins = 0
    for gain, spectrum in spectra:
        weights = trapezoid_weights(spectrum.frequencies, band)
        source = source_density(gain, spectrum.frequencies)
        if not np.all(source > 0):
            raise RxPostError("the parabola through the measured gains is not positive over the band")
        measured += float(np.sum(weights * spectrum.density))
        expected += float(np.sum(weights * source))
        squares += float(np.sum((weights * source) ** 2))
        bins += len(spectrum.frequencies)
    if bins == 0:
        raise RxPostError("no noise bins to measure")
    if not (math.isfinite(measured) and math.isfinite(expected) and math.isfinite(squares)):
        raise RxPostError("the noise density is not finite")
    if measured <= 0:
        raise RxPostError(f"the noise density is {measured:g}, not above zero")
    factor = measured / expected
    # No receiver adds less than the source, so this is a noise record without its noise
    if factor < 1:
        raise RxPostError(f"the output noise is {10 * math.log10(factor):.1f} dB below the source's own, "
                          "so the noise record carries no circuit noise")
    effective = expected ** 2 / squares
    return {"nf_dsb_db": 10 * math.log10(factor), "nf_error_db": 10 * math.log10(1 + 1 / math.sqrt(effective)),
            "noise_bins": bins}


# LINEARITY

def product_frequencies(first=TONE_FREQUENCIES[0], second=TONE_FREQUENCIES[1], order=3):
    """Every |m f1 + n f2| above zero with |m| + |n| up to order."""
    found = set()
    for m in range(-order, order + 1):
        for n in range(abs(m) - order, order - abs(m) + 1):
            frequency = abs(m * first + n * second)
            if frequency > 0:
                found.add(frequency)
    return sorted(found)


def im3_amplitudes(source, start, stop, first=TONE_FREQUENCIES[0], second=TONE_FREQUENCIES[1]):
    """Amplitude of the product at 2 f1 - f2 and of both tones in I and Q, each tone and product fitted jointly."""
    data, label = record(source), _label(source)
    frequencies = product_frequencies(first, second)
    indices = [frequencies.index(abs(2 * first - second)), frequencies.index(first), frequencies.index(second)]
    found = {}
    for channel, column in CHANNELS.items():
        amplitudes, _ = _fit(data, column, frequencies, start, stop, label)
        product, *tones = np.abs(amplitudes[indices])
        if not (math.isfinite(product) and product > 0):
            raise RxPostError(f"{label}: no product at {abs(2 * first - second) / 1e6:g} MHz in {channel.upper()}")
        found[channel] = {"product": float(product), "tones": [float(tone) for tone in tones]}
    return found


def iip3(product, gain, dbm):
    """IIP3 in dBm from the product amplitude, the gain at its frequency and the level of each tone."""
    ratio = product / (gain * available_voltage(dbm))
    if not (math.isfinite(ratio) and ratio > 0):
        raise RxPostError(f"a product of {product:g} V with a gain of {gain:g} gives no intercept")
    return dbm - 10 * math.log10(ratio)


def intercepts(source, start, stop, gain, dbm=TONES_DBM, first=TONE_FREQUENCIES[0], second=TONE_FREQUENCIES[1]):
    """Out-of-band IIP3 of I and Q and the lower of the two, in dBm."""
    label = _label(source)
    product_frequency = abs(2 * first - second)
    found = {}
    for channel, amplitudes in im3_amplitudes(source, start, stop, first, second).items():
        in_band = math.sqrt(float(gain_squared(gain[channel], [product_frequency])[0]))
        floor = in_band * available_voltage(dbm) * 10 ** (-BLOCKER_FLOOR_DB / 20)
        for frequency, tone in zip((first, second), amplitudes["tones"]):
            if tone < floor:
                raise RxPostError(f"{label}: no tone at {frequency / 1e6:g} MHz in {channel.upper()}, "
                                  f"it reads {tone:.3g} V")
        found[f"iip3_{channel}_dbm"] = iip3(amplitudes["product"], in_band, dbm)
    found["iip3_oob_dbm"] = min(found.values())
    return found


def check_slopes(slopes, limits=SLOPE_LIMITS):
    """The slopes, once each is found near 3 dB per dB, as a third-order product's should be."""
    low, high = limits
    for channel, slope in slopes.items():
        if not low <= slope <= high:
            raise RxPostError(f"the product in {channel.upper()} grows {slope:.2f} dB per dB of tone level, "
                              f"outside {low:g} to {high:g}, so it is not the third-order product")
    return slopes


# IIP3 SWEEP
# A blocker at the output this far below its small-signal line marks the drive at which the TIA output compresses
COMPRESSION_DB = 1.0
# The CI drive sits this far below the lowest drive that compresses, and the slope is read over that region
DRIVE_BACKOFF_DB = 6.0
CLEAN_POINTS = 3


def sweep(points, gain, start, stop, first=TONE_FREQUENCIES[0], second=TONE_FREQUENCIES[1], drive=None):
    """The IIP3 sweep's figures from (dBm, record) pairs of the two-tone run.

    The blocker at f1 sets compression: its output over its own at the lowest drive, less the drive step, falls
    COMPRESSION_DB below zero at the compression drive. Below that by DRIVE_BACKOFF_DB the product must still grow
    as the cube of the drive, and its slope and the mean of the points' intercepts are read there. Where a drive is
    given, the intercept that the sweep read at it, the lower of I and Q, is the CI figure's to compare."""
    points = sorted(points)
    if len({dbm for dbm, _ in points}) != len(points) or len(points) < CLEAN_POINTS:
        raise RxPostError(f"a sweep needs {CLEAN_POINTS} distinct drives at least")
    drives = np.array([dbm for dbm, _ in points])
    found = [im3_amplitudes(source, start, stop, first, second) for _, source in points]
    compression = math.inf
    for channel in CHANNELS:
        blockers = np.array([20 * math.log10(item[channel]["tones"][0]) for item in found])
        fall = (blockers - blockers[0]) - (drives - drives[0])
        past = np.flatnonzero(fall < -COMPRESSION_DB)
        if past.size:
            compression = min(compression, float(drives[past[0]]))
    clean = drives <= compression - DRIVE_BACKOFF_DB
    if np.count_nonzero(clean) < CLEAN_POINTS:
        raise RxPostError(f"the TIA output compresses at {compression:g} dBm, which leaves fewer than {CLEAN_POINTS} "
                          f"drives of the sweep {DRIVE_BACKOFF_DB:g} dB below it; sweep lower")
    figures = {"compression_dbm": compression if math.isfinite(compression) else float(drives[-1]),
               "compressed": float(math.isfinite(compression)), "clean_top_dbm": float(drives[clean][-1])}
    if drive is not None and not np.any(np.isclose(drives, drive)):
        raise RxPostError(f"the sweep has no point at the CI drive of {drive:g} dBm")
    intercepts, at_drive = [], []
    for channel in CHANNELS:
        products = np.array([20 * math.log10(item[channel]["product"]) for item in found])
        figures[f"im3_slope_{channel}"] = float(np.polyfit(drives[clean], products[clean], 1)[0])
        in_band = math.sqrt(float(gain_squared(gain[channel], [abs(2 * first - second)])[0]))
        each = np.array([iip3(item[channel]["product"], in_band, dbm) for item, dbm in zip(found, drives)])
        figures[f"sweep_iip3_{channel}_dbm"] = float(np.mean(each[clean]))
        intercepts.append(figures[f"sweep_iip3_{channel}_dbm"])
        if drive is not None:
            at_drive.append(float(each[np.isclose(drives, drive)][0]))
    figures["sweep_iip3_dbm"] = min(intercepts)
    if drive is not None:
        figures["drive_iip3_dbm"] = min(at_drive)
    return figures


# The intercept at the CI drive may lie this far from the sweep's
DRIVE_AGREEMENT_DB = 1.0


def check_drive(figures, drive, limits=SLOPE_LIMITS):
    """The sweep's slopes near 3, the CI drive at or below the clean region's top and its intercept near the sweep's,
    once the figures are printed."""
    check_slopes({name.removeprefix("im3_slope_"): value for name, value in figures.items() if name.startswith("im3_slope_")},
                 limits)
    top = figures["compression_dbm"] - DRIVE_BACKOFF_DB
    if drive > top + 1e-9:
        raise RxPostError(f"the CI drive of {drive:g} dBm lies above {top:g} dBm, {DRIVE_BACKOFF_DB:g} dB below the drive "
                          f"of {figures['compression_dbm']:g} dBm at which the TIA output compresses")
    if "drive_iip3_dbm" in figures:
        apart = figures["drive_iip3_dbm"] - figures["sweep_iip3_dbm"]
        if abs(apart) > DRIVE_AGREEMENT_DB:
            raise RxPostError(f"the intercept at the CI drive, {figures['drive_iip3_dbm']:.2f} dBm, lies {apart:+.2f} dB from "
                              f"the sweep's {figures['sweep_iip3_dbm']:.2f} dBm, beyond {DRIVE_AGREEMENT_DB:g} dB")
    return figures


def sfdr(iip3_dbm, nf_db, bandwidth=SFDR_BANDWIDTH, snr_min_db=SNR_MIN_DB):
    try:
        return eq22_sfdr(iip3_dbm, nf_db, bandwidth, snr_min_db)
    except ModelError as error:
        raise RxPostError(str(error)) from None


# FIGURES

def figures(gain_path, noise_paths, tones_path, quiet_path, *, plan, noise_window, step=GRID_STEP):
    """NF, out-of-band IIP3 and SFDR of the rx bench from its gain, noise, tones and quiet records.

    The plan gives the tones, the noise band and the gain and two-tone windows. The quiet run shows what the LO
    start-up leaves in the noise window. Several noise records are pooled bin by bin."""
    gain = gains(gain_path, plan.rx_gain.settle, plan.rx_gain.stop, dbm=plan.rx_gain.dbm, frequencies=plan.gain_offsets)
    settled(quiet_path, *noise_window, gain, step=step, band=plan.noise_band)
    noise_paths = list(noise_paths)
    if not noise_paths:
        raise RxPostError("no noise record")
    spectra = []
    for path in noise_paths:
        spectra += noise_spectra(path, *noise_window, gain, step, band=plan.noise_band)
    noise = noise_figure(spectra, band=plan.noise_band)
    linearity = intercepts(tones_path, plan.rx_tones.settle, plan.rx_tones.stop, gain, dbm=plan.rx_tones.dbm,
                           first=plan.blocker_offsets[0], second=plan.blocker_offsets[1])
    found = {"nf_dsb_db": noise["nf_dsb_db"], "nf_error_db": noise["nf_error_db"],
             "iip3_oob_dbm": linearity["iip3_oob_dbm"],
             "sfdr_db": sfdr(linearity["iip3_oob_dbm"], noise["nf_dsb_db"]),
             "gain_upper_db": gain_db(gain["i"], plan.f_if), "gain_lower_db": gain_db(gain["i"], plan.f_if, "lower"),
             "iip3_i_dbm": linearity["iip3_i_dbm"], "iip3_q_dbm": linearity["iip3_q_dbm"]}
    for name, value in found.items():
        if not math.isfinite(value):
            raise RxPostError(f"{name} is {value}, not a finite figure")
    return found
