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


# IIP3 SWEEP
# A third-order product grows 3 dB per dB of drive. Compression is the lowest drive at which its local slope leaves
# this band, or the blocker at f1 at the output falls this far below its small-signal line, in either channel. A 1 dB
# fall marked -26 dBm at every corner while ss_hot's slope already read 3.15 at -32 dBm.
IM3_SLOPE = 3.0
SLOPE_TOLERANCE = 0.1
BLOCKER_FALL_DB = 0.1
SWEEP_GRID_DB = 2.0
FILL_GRID_DB = 1.0
# The intercept has converged once it moves less than this over the last span of drives, each channel on its own
CONVERGENCE_DB = 0.3
CONVERGENCE_SPAN_DB = 6.0
# Each drive's error in intercept dB, about 30 dB under the product. An error 20 dB under it moves the intercept
# by about 0.4 dB, which would spend most of the agreement below.
ERROR_LIMIT_DB = 0.15
# The CI drive sits this far below compression at least, and its figure this close to the intercept, error counted
DRIVE_BACKOFF_DB = 6.0
AGREEMENT_DB = 0.5
# Drives within this of each other are one drive
SAME_DRIVE_DB = 1e-6


class Undecided(RxPostError):
    """The sweep reached the simulator's floor or its lowest drive before the intercept converged. The figures hold
    the best reading with its error."""

    def __init__(self, reason, figures):
        self.reason, self.figures = reason, figures
        super().__init__(f"undecided: {reason}")


@dataclass(frozen=True)
class Drive:
    """A two-tone run at one drive read in each of its windows: the intercept of each channel in dBm, and the product
    and the blocker at f1 at the output in dB(V)."""
    dbm: float
    intercepts: dict
    products: dict
    blockers: dict

    def intercept(self, channel):
        return float(np.mean(self.intercepts[channel]))

    def product(self, channel):
        return float(np.mean(self.products[channel]))

    def blocker(self, channel):
        return float(np.mean(self.blockers[channel]))


@dataclass(frozen=True)
class SweepState:
    """The drives that the sweep still needs at its own step (coarse) and at half of it (fine), its figures so far,
    and, once it needs none, why the intercept is undecided if it is."""
    coarse: tuple
    fine: tuple
    figures: dict
    undecided: str | None = None

    @property
    def done(self):
        return not self.coarse and not self.fine


def read_drive(source, dbm, windows, gain, first=TONE_FREQUENCIES[0], second=TONE_FREQUENCIES[1]):
    """One two-tone run of the sweep, read over each window with the joint fit of intercepts."""
    data, label = record(source), _label(source)
    if not windows:
        raise RxPostError(f"{label}: no window to read the drive of {dbm:g} dBm over")
    found = {name: {channel: [] for channel in CHANNELS} for name in ("intercepts", "products", "blockers")}
    for start, stop in windows:
        try:
            read = intercepts(data, start, stop, gain, dbm, first, second)
            amplitudes = im3_amplitudes(data, start, stop, first, second)
        except RxPostError as error:
            raise RxPostError(f"{label} over {start * 1e6:.3g} to {stop * 1e6:.3g} us: "
                              f"{str(error).removeprefix('the record: ')}") from None
        for channel in CHANNELS:
            found["intercepts"][channel].append(read[f"iip3_{channel}_dbm"])
            found["products"][channel].append(20 * math.log10(amplitudes[channel]["product"]))
            found["blockers"][channel].append(20 * math.log10(amplitudes[channel]["tones"][0]))
    return Drive(float(dbm), *({channel: tuple(values) for channel, values in found[name].items()}
                               for name in ("intercepts", "products", "blockers")))


def drive_errors(drive, fine=None, channel="i"):
    """Estimates of the error of one channel's intercept at one drive, in dB: I against Q, the windows against each
    other and, where the drive also ran at half the step, the move on halving it."""
    windows = drive.intercepts[channel]
    found = {"I against Q": abs(drive.intercept("i") - drive.intercept("q")),
             "window against window": max(windows) - min(windows)}
    if fine is not None:
        found["the halved step"] = abs(fine.intercept(channel) - drive.intercept(channel))
    return found


def local_slope(upper, lower, channel):
    """The product's slope in dB per dB between two drives."""
    return (upper.product(channel) - lower.product(channel)) / (upper.dbm - lower.dbm)


def leaves(upper, lower, reference):
    """Why the upper of two neighbouring drives has left the small-signal region, or nothing where it has not.

    The blocker's small-signal line runs through the reference drive."""
    reasons = []
    for channel in CHANNELS:
        slope = local_slope(upper, lower, channel)
        if abs(slope - IM3_SLOPE) > SLOPE_TOLERANCE:
            reasons.append(f"the product in {channel.upper()} grows {slope:.2f} dB per dB from {lower.dbm:g} dBm")
        fall = (reference.blocker(channel) - reference.dbm) - (upper.blocker(channel) - upper.dbm)
        if fall > BLOCKER_FALL_DB:
            reasons.append(f"the blocker in {channel.upper()} lies {fall:.2f} dB below its line")
    return reasons


def compression(drives):
    """The compression drive and the highest clean drive below it, from drives sorted from the top down.

    Compression is the lowest drive of the run of drives from the top that leave. The blocker's line runs through
    the lowest drive. The compression is None where the top is clean already, and the clean drive None where every
    drive that can be judged leaves (the lowest has no neighbour below for its slope)."""
    found = None
    for upper, lower in zip(drives, drives[1:]):
        if not leaves(upper, lower, drives[-1]):
            return found, upper.dbm
        found = upper.dbm
    return found, None


def _window(below, lowest):
    """The drives within the convergence span above and including the lowest, from drives sorted from the top down."""
    top = lowest.dbm + CONVERGENCE_SPAN_DB
    return [drive for drive in below if lowest.dbm - SAME_DRIVE_DB <= drive.dbm <= top + SAME_DRIVE_DB]


@dataclass(frozen=True)
class _Walk:
    kind: str
    window: list
    reason: str = ""
    missing: tuple = ()


def _walk(channel, below, fine):
    """One channel down the drives below compression: converged, waiting for runs at half the step, at the floor, or
    still open at the lowest drive."""
    for drive in below:
        window = _window(below, drive)
        errors = drive_errors(drive, fine.get(_key(drive.dbm)), channel)
        estimate, worst = max(errors.items(), key=lambda item: item[1])
        if worst > ERROR_LIMIT_DB:
            return _Walk("floor", window, f"the error of {channel.upper()} at {drive.dbm:g} dBm, {worst:.3f} dB from "
                                          f"{estimate}, passes {ERROR_LIMIT_DB:g} dB before its intercept converged, "
                                          "so the simulator's floor comes first")
        if window[0].dbm - drive.dbm < CONVERGENCE_SPAN_DB - SAME_DRIVE_DB:
            continue
        if _spread(window, channel) < CONVERGENCE_DB:
            missing = tuple(item.dbm for item in window if _key(item.dbm) not in fine)
            return _Walk("fine" if missing else "converged", window, missing=missing)
    return _Walk("open", _window(below, below[-1]))


def _spread(window, channel):
    values = [drive.intercept(channel) for drive in window]
    return max(values) - min(values)


def _key(dbm):
    return round(dbm / SAME_DRIVE_DB)


def _down(start, stop, lowest):
    """Drives of the sweep's grid from start down to stop, none below the lowest."""
    count = math.floor((start - max(stop, lowest)) / SWEEP_GRID_DB + 1e-6)
    return tuple(start - SWEEP_GRID_DB * index for index in range(count + 1)) if count >= 0 else ()


def assess_sweep(coarse, fine, top, lowest):
    """Where the IIP3 sweep stands, from the drives read at its own step and at half of it.

    From the top down on its grid, the sweep finds the first clean drive, then goes on down until each channel's
    intercept moves less than CONVERGENCE_DB over the last CONVERGENCE_SPAN_DB of drives below compression. It then
    fills in compression on the finer grid, and runs every drive of each converged span at half the step. A drive
    whose error passes ERROR_LIMIT_DB before its channel converges, or the lowest drive reached without convergence,
    leaves the figure undecided."""
    drives = _indexed(coarse, "at the sweep's step")
    halved = _indexed(fine, "at half the step")
    if not drives:
        return SweepState(_down(top, top - CONVERGENCE_SPAN_DB, lowest), (), {})
    ordered = sorted(drives.values(), key=lambda drive: -drive.dbm)
    bottom = ordered[-1].dbm
    for key, drive in halved.items():
        if key not in drives:
            raise RxPostError(f"the drive of {drive.dbm:g} dBm ran at half the step but not at the sweep's own")
    top_compression, clean = compression(ordered)
    if clean is None:
        # Above compression the windows and channels part for reasons of their own, so no floor is read there
        # The first clean drive lies at the bottom or lower, and its span as far again below it
        wanted = _down(bottom - SWEEP_GRID_DB, bottom - CONVERGENCE_SPAN_DB, lowest)
        if not wanted:
            raise RxPostError(f"no drive from {top:g} to {bottom:g} dBm grows as the cube of the drive with its blocker "
                              "on its line, so the sweep finds no small-signal region")
        return SweepState(wanted, (), {"lowest_drive_dbm": bottom})
    below = [drive for drive in ordered if top_compression is None or drive.dbm < top_compression - SAME_DRIVE_DB]
    walks = {channel: _walk(channel, below, halved) for channel in CHANNELS}
    figures = _sweep_figures(top_compression, top, below, walks, halved, bottom)
    floors = [walk.reason for walk in walks.values() if walk.kind == "floor"]
    if floors:
        return SweepState((), (), figures, "; ".join(floors))

    # The first full span below compression
    first_span = top - SWEEP_GRID_DB * math.ceil((top - below[0].dbm + CONVERGENCE_SPAN_DB) / SWEEP_GRID_DB - 1e-6)
    wanted = _down(bottom - SWEEP_GRID_DB, first_span, lowest)
    if wanted:
        return SweepState(wanted, (), figures)
    opens = [channel for channel, walk in walks.items() if walk.kind == "open"]
    if opens:
        wanted = _down(bottom - SWEEP_GRID_DB, bottom - SWEEP_GRID_DB, lowest)
        if wanted:
            return SweepState(wanted, (), figures)
        return SweepState((), (), figures, " and ".join(
            f"the intercept of {channel.upper()} still moves {figures[f'sweep_spread_{channel}_db']:.3f} dB over the last "
            f"{CONVERGENCE_SPAN_DB:g} dB at the lowest drive, {lowest:g} dBm" for channel in opens))

    # Compression on the finer grid
    if top_compression is not None and top_compression - clean > FILL_GRID_DB + SAME_DRIVE_DB:
        count = math.floor((top_compression - clean) / FILL_GRID_DB - 1e-6)
        return SweepState(tuple(clean + FILL_GRID_DB * index for index in range(1, count + 1)), (), figures)
    missing = sorted({dbm for walk in walks.values() for dbm in walk.missing}, reverse=True)
    return SweepState((), tuple(missing), figures)


def _indexed(drives, where):
    found = {}
    for drive in drives:
        if _key(drive.dbm) in found:
            raise RxPostError(f"the drive of {drive.dbm:g} dBm was read twice {where}")
        found[_key(drive.dbm)] = drive
    return found


def _sweep_figures(found_compression, top, below, walks, halved, bottom):
    figures = {"compression_dbm": top if found_compression is None else found_compression,
               "compressed": float(found_compression is not None), "clean_top_dbm": below[0].dbm}
    for channel, walk in walks.items():
        window = walk.window
        errors = [max(drive_errors(drive, halved.get(_key(drive.dbm)), channel).values()) for drive in window]
        figures[f"sweep_iip3_{channel}_dbm"] = float(np.mean([drive.intercept(channel) for drive in window]))
        figures[f"sweep_error_{channel}_db"] = max(errors)
        figures[f"sweep_spread_{channel}_db"] = _spread(window, channel)
        figures[f"span_{channel}_dbm"] = window[-1].dbm
        slopes = [local_slope(upper, lower, channel) for upper, lower in zip(window, window[1:])]
        if slopes:
            figures[f"im3_slope_{channel}_least"], figures[f"im3_slope_{channel}_most"] = min(slopes), max(slopes)
    lower = min(CHANNELS, key=lambda channel: figures[f"sweep_iip3_{channel}_dbm"])
    figures["sweep_iip3_dbm"] = figures[f"sweep_iip3_{lower}_dbm"]
    # Either channel may hold the lower intercept within its error, so the lower one carries the larger error
    figures["sweep_error_db"] = max(figures[f"sweep_error_{channel}_db"] for channel in CHANNELS)
    figures["lowest_drive_dbm"] = bottom
    return figures


CHECKED = ("compression_dbm", "ci_drive_dbm", "ci_iip3_dbm", "sweep_iip3_dbm", "sweep_error_db",
           *(f"{name}_{channel}_{unit}" for channel in CHANNELS
             for name, unit in (("ci_iip3", "dbm"), ("sweep_iip3", "dbm"), ("sweep_error", "db"))))


def check_sweep(figures):
    """The CI drive at least DRIVE_BACKOFF_DB below compression, and the CI figure within AGREEMENT_DB of the
    intercept with the intercept's own error counted, in each channel and in the lower, once the figures are printed."""
    for name in CHECKED:
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RxPostError(f"the sweep gives no finite {name} to check")
    refusals = []
    top = figures["compression_dbm"] - DRIVE_BACKOFF_DB
    if figures["ci_drive_dbm"] > top + SAME_DRIVE_DB:
        refusals.append(f"the CI drive of {figures['ci_drive_dbm']:g} dBm lies above {top:g} dBm, {DRIVE_BACKOFF_DB:g} dB "
                        f"below compression at {figures['compression_dbm']:g} dBm")
    for label, suffix in (("I", "_i"), ("Q", "_q"), ("the lower channel", "")):
        ci, swept = figures[f"ci_iip3{suffix}_dbm"], figures[f"sweep_iip3{suffix}_dbm"]
        error = figures[f"sweep_error{suffix}_db"]
        if abs(ci - swept) + error > AGREEMENT_DB + 1e-9:
            refusals.append(f"the CI figure of {label}, {ci:.2f} dBm, lies {ci - swept:+.2f} dB from the intercept of "
                            f"{swept:.2f} dBm whose error is {error:.2f} dB, past {AGREEMENT_DB:g} dB together")
    if refusals:
        raise RxPostError("; ".join(refusals))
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
