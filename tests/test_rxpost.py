import math
import re

import numpy as np
import pytest
from scipy import optimize

from lulgm import plan, rxpost
from lulgm.waveform import available_voltage, fit_tones, tone_amplitude

FLO = 2.44e9
START = 50e-9
NOISE_START = 0.1e-6
GAIN_WINDOW = (START, START + 1e-6)
NOISE_WINDOW = (NOISE_START, NOISE_START + 2e-6)
# The full form's noise window, its gain run extended to cover it and the gain window staying as in CI
FULL_NOISE_WINDOW = (NOISE_START, NOISE_START + 6e-6)
# The two-tone window of the plan
TONES_WINDOW = (0.3e-6, 0.8e-6)
GAIN_FREQUENCIES = (1e6, 2e6, 3e6)
# 50 nV/rtHz one-sided in each channel
DENSITY = 2.5e-15
NODE = 1e-9
# 4 k 290 K 50 ohm
EMF_DENSITY = 8.0077642e-19
# Each sideband's gain through a pole of its own, alike in I and Q as in the block, with the lower sideband's far
# above the upper's so that an NF that takes the upper gain for both reads about 1.8 dB high
SIDEBANDS = {"upper": (30.0, 3e6), "lower": (45.0, 2.5e6)}
LOWER_PHASE = 0.7
# A slow switch offset, for the fits that take an exponential out
OFFSETS = {"i": (50e-3, 80e-9), "q": (-50e-3, 120e-9)}
# The block's LO start-up, all but gone when the noise window opens
START_UP = {"i": (50e-3, 12e-9), "q": (-50e-3, 12e-9)}


# RECORDS

def record_times(stop, shortest, longest, rng):
    steps = rng.uniform(shortest, longest, int(2.1 * stop / (shortest + longest)) + 100)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    assert time[-1] > stop
    return time[:np.searchsorted(time, stop) + 1]


def decay(time, channel):
    level, tau = OFFSETS[channel]
    return level * np.exp(-time / tau)


def start_up(time, channel):
    level, tau = START_UP[channel]
    return level * np.exp(-time / tau)


def no_start_up(time, channel):
    return np.zeros_like(time)


def in_one_channel(channel, shape):
    def transient(time, name):
        return shape(time) if name == channel else np.zeros_like(time)
    return transient


def ripple(time):
    return 1e-3 * np.cos(2 * np.pi * FLO * time + 0.4) + 0.3e-3 * np.cos(4 * np.pi * FLO * time + 1.0)


def white(time, rng, density=DENSITY):
    # Gaussian samples every NODE joined by straight lines, of one-sided density 2 sigma^2 NODE sinc^4(f NODE)
    nodes = np.arange(0, time[-1] + 2 * NODE, NODE)
    return np.interp(time, nodes, rng.normal(0, math.sqrt(density / (2 * NODE)), nodes.size))


def one_pole(frequency, side="upper"):
    gain, pole = SIDEBANDS[side]
    return gain / (1 + 1j * np.asarray(frequency) / pole)


def gain_tones(time, channel, missing=(), missing_lower=()):
    """The gain run's tones in one channel. Q sees an upper-sideband tone 90 degrees ahead of I and a lower one behind."""
    upper_turn, lower_turn = {"i": (1, 1), "q": (1j, -1j)}[channel]
    signal = np.zeros_like(time)
    for frequency in GAIN_FREQUENCIES:
        phasor = 0
        if frequency not in missing:
            phasor += upper_turn * one_pole(frequency)
        if frequency not in missing_lower:
            phasor += lower_turn * one_pole(frequency, "lower") * np.exp(1j * LOWER_PHASE)
        signal += np.real(phasor * available_voltage(-60) * np.exp(2j * np.pi * frequency * time))
    return signal


def gain_record(rng, missing=(), stop=NOISE_WINDOW[1] + 10e-9, transient=start_up, missing_lower=()):
    # As in the bench, the gain run lasts as long as the noise run and starts up as it does
    time = record_times(stop, 0.5e-12, 10e-12, rng)
    columns = []
    for channel in ("i", "q"):
        columns += [time, transient(time, channel) + ripple(time) + gain_tones(time, channel, missing, missing_lower)]
    return np.column_stack(columns)


def noise_record(rng, stop, noise=True, transient=start_up):
    time = record_times(stop + 5e-9, 10e-12, 90e-12, rng)
    common = ripple(time)
    columns = []
    for channel in ("i", "q"):
        signal = transient(time, channel) + common
        if noise:
            signal += white(time, rng)
        columns += [time, signal]
    return np.column_stack(columns)


def quiet_record(rng, stop, transient=start_up):
    # As the gain run, the quiet run holds the LO ripple on steps of a few ps
    time = record_times(stop + 5e-9, 0.5e-12, 10e-12, rng)
    columns = []
    for channel in ("i", "q"):
        columns += [time, transient(time, channel) + ripple(time)]
    return np.column_stack(columns)


def tones_record(rng, dbm=-30.0, linear=3.0, cubic=None, spur=0.0, quintic=None, stop=TONES_WINDOW[1] + 10e-9,
                 ripple_level=1.0, floor=None):
    """Two tones through y = a1 x + a3 x^3 + a5 x^5 in each channel, a spur at 2 f1 - f2 of a fixed share of the
    tones, and a floor that does not follow the drive, a function of time and channel."""
    cubic = cubic or {"i": 400.0, "q": 400.0}
    quintic = quintic or {"i": 0.0, "q": 0.0}
    time = record_times(stop, 0.5e-12, 10e-12, rng)
    level = available_voltage(dbm)
    columns = []
    for channel, shift in (("i", 0.0), ("q", -np.pi / 2)):
        first, second = 2 * np.pi * 10e6 * time + 0.3 + shift, 2 * np.pi * 22e6 * time + 1.1 + shift
        tones = level * (np.cos(first) + np.cos(second))
        signal = (linear * tones + cubic[channel] * tones ** 3 + quintic[channel] * tones ** 5
                  + spur * level * np.cos(2 * first - second))
        if floor is not None:
            signal = signal + floor(time, channel)
        columns += [time, signal + decay(time, channel) + ripple_level * ripple(time)]
    return np.column_stack(columns)


def flat_gain(value=3.0, tau=80e-9, lower=None):
    level = np.full(3, value, dtype=complex)
    return {channel: rxpost.Gain(GAIN_FREQUENCIES, level, level if lower is None else np.full(3, lower, dtype=complex), tau)
            for channel in ("i", "q")}


def pole_gain(tau=80e-9):
    return {channel: rxpost.Gain(GAIN_FREQUENCIES, one_pole(GAIN_FREQUENCIES), one_pole(GAIN_FREQUENCIES, "lower"), tau)
            for channel in ("i", "q")}


def write(path, data, garble=None):
    with open(path, "w") as handle:
        for number, row in enumerate(data):
            line = " ".join(f"{value:.12e}" for value in row)
            handle.write((line.replace("e", "x", 1) if number == garble else line) + "\n")
    return path


def hand_iip3(linear, cubic):
    amplitude_squared = 4 * linear / (3 * abs(cubic))
    return 10 * math.log10(amplitude_squared / (2 * 50)) + 30


def hand_nf(length, node=NODE, upper_for_both=False):
    frequencies = np.linspace(1e6, 3e6, round(2e6 * length) + 1)
    weights = np.ones(len(frequencies))
    weights[[0, -1]] = 0.5
    output = DENSITY * np.sinc(frequencies * node) ** 4
    source = EMF_DENSITY * (np.abs(one_pole(frequencies)) ** 2 + np.abs(one_pole(frequencies, "lower")) ** 2) / 4
    if upper_for_both:
        source = 2 * EMF_DENSITY * np.abs(one_pole(frequencies)) ** 2 / 4
    return 10 * math.log10(np.sum(weights * output) / np.sum(weights * source))


@pytest.fixture(scope="module")
def gains():
    return rxpost.gains(gain_record(np.random.default_rng(1), transient=decay), *GAIN_WINDOW)


# GAIN

def test_gains_of_a_one_pole_record(gains):
    for channel in ("i", "q"):
        assert np.abs(gains[channel].values) == pytest.approx(np.abs(one_pole(GAIN_FREQUENCIES)), rel=2e-3)
        assert np.abs(gains[channel].lower) == pytest.approx(np.abs(one_pole(GAIN_FREQUENCIES, "lower")), rel=2e-3)
        assert gains[channel].tau == pytest.approx(OFFSETS[channel][1], rel=0.01)


def single_tone_reference(time, signal, frequency, start, stop, points=4096):
    # The single-tone fit as it stood before the joint fit, kept to hold the conv figures to it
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


@pytest.mark.parametrize("seed", range(4))
def test_single_tone_reads_as_before(seed):
    rng = np.random.default_rng(seed)
    time = record_times(0.6e-6, 0.5e-12, 10e-12, rng)
    signal = (rng.uniform(1e-3, 30e-3) * np.cos(2 * np.pi * 2e6 * time + rng.uniform(0, 6))
              + rng.uniform(-0.08, 0.08) * np.exp(-time / rng.uniform(50e-9, 200e-9)) + ripple(time)
              + rng.normal(0, 1e-4, time.size))
    before = single_tone_reference(time, signal, 2e6, START, 0.55e-6)
    assert tone_amplitude(time, signal, 2e6, START, 0.55e-6) == pytest.approx(before, rel=1e-12, abs=0)


def test_joint_fit_returns_complex_amplitudes_and_decay():
    time = np.linspace(0, 1.1e-6, 50001)
    signal = (0.01 * np.cos(2 * np.pi * 1e6 * time + 0.5) - 0.02 * np.sin(2 * np.pi * 3e6 * time)
              + 0.05 * np.exp(-time / 80e-9))
    amplitudes, tau = fit_tones(time, signal, [1e6, 3e6], *GAIN_WINDOW)
    assert amplitudes == pytest.approx([0.01 * np.exp(0.5j), 0.02j], abs=1e-8)
    assert tau == pytest.approx(80e-9, rel=1e-3)


# NOISE

def test_removal_loss_is_the_decays_share_of_each_bin():
    length, tau = 1e-6, 80e-9
    spectrum = rxpost.noise_density(np.array([0.0, 2e-6]), np.array([0.0, 1.0]), 0.0, length, tau)
    count = round(length / rxpost.GRID_STEP)
    grid = np.arange(count) * length / count
    vector = np.exp(-grid / tau)
    vector -= vector.mean()
    vector /= np.linalg.norm(vector)
    bins = np.round(spectrum.frequencies * length).astype(int)
    assert list(bins) == [1, 2, 3]
    assert spectrum.loss == pytest.approx(np.abs(np.fft.rfft(vector)[bins]) ** 2 / count, rel=1e-9)
    # About 2 tau / T / (1 + (w tau)^2), that is 15, 9.5 and 5.8 % here
    assert spectrum.loss == pytest.approx([0.152, 0.0947, 0.0582], abs=1e-3)


def test_removal_loss_correction_restores_the_density():
    # 4000 records of 1 us, each with its offset and decay removed
    rng = np.random.default_rng(2)
    time = np.arange(0, START + 1.01e-6, NODE)
    corrected, raw = [], []
    for _ in range(4000):
        signal = rng.normal(0, math.sqrt(DENSITY / (2 * NODE)), time.size) + decay(time, "i")
        spectrum = rxpost.noise_density(time, signal, START, START + 1e-6, OFFSETS["i"][1], step=NODE)
        corrected.append(spectrum.density)
        raw.append(spectrum.density * (1 - spectrum.loss))
    # One sigma is 1.6 % in each bin and 0.9 % over all three
    assert np.mean(corrected, axis=0) / DENSITY == pytest.approx([1, 1, 1], abs=0.06)
    assert np.mean(corrected) / DENSITY == pytest.approx(1, abs=0.04)
    assert np.mean(raw, axis=0) / DENSITY == pytest.approx(1 - spectrum.loss, abs=0.06)
    assert np.mean(raw) / DENSITY < 0.94


def test_noise_figure_of_a_known_density(gains):
    # 25 records of 40 us, pooled, for an error of 0.07 dB
    rng = np.random.default_rng(3)
    length = 40e-6
    spectra = []
    for _ in range(25):
        spectra += rxpost.noise_spectra(noise_record(rng, NOISE_START + length), NOISE_START, NOISE_START + length,
                                        gains)
    found = rxpost.noise_figure(spectra)
    assert found["noise_bins"] == 25 * 2 * 81
    assert found["nf_error_db"] == pytest.approx(0.07, abs=0.005)
    assert found["nf_dsb_db"] == pytest.approx(hand_nf(length), abs=0.3)


def test_reported_error_matches_the_spread():
    # 400 records of 6 us, the record of the full form, each read alone
    rng = np.random.default_rng(4)
    gain = pole_gain()
    length = 6e-6
    time = np.arange(0, NOISE_START + length + 5 * NODE, NODE)
    sigma = math.sqrt(DENSITY / (2 * NODE))
    figures = []
    for _ in range(400):
        record = np.column_stack([time, rng.normal(0, sigma, time.size) + start_up(time, "i"),
                                  time, rng.normal(0, sigma, time.size) + start_up(time, "q")])
        figures.append(rxpost.noise_figure(rxpost.noise_spectra(record, NOISE_START, NOISE_START + length, gain,
                                                                step=NODE)))
    # The log of a sum of some 25 exponential bins is skewed, so the spread in dB runs near 10 % above the error
    spread = np.std([found["nf_dsb_db"] for found in figures], ddof=1)
    assert spread / figures[0]["nf_error_db"] == pytest.approx(1, abs=0.25)
    mean = 10 * math.log10(np.mean([10 ** (found["nf_dsb_db"] / 10) for found in figures]))
    assert mean == pytest.approx(hand_nf(length, node=0), abs=0.2)


def test_noise_record_without_noise_fails(gains):
    with pytest.raises(rxpost.RxPostError, match="no circuit noise"):
        rxpost.noise_figure(rxpost.noise_spectra(noise_record(np.random.default_rng(5), NOISE_WINDOW[1], noise=False),
                                                 *NOISE_WINDOW, gains))


# START-UP

SLOW_START_UPS = {"80 ns": lambda time: 50e-3 * np.exp(-time / 80e-9),
                  "300 ns": lambda time: 50e-3 * np.exp(-time / 300e-9),
                  "80 and 300 ns": lambda time: 25e-3 * (np.exp(-time / 80e-9) + np.exp(-time / 300e-9))}


@pytest.fixture(scope="module")
def full_form():
    # A gain record, 80 noise records of the full form for an error of 0.1 dB, and a quiet run, each test adding
    # its start-up
    rng = np.random.default_rng(12)
    gain = gain_record(rng, stop=GAIN_WINDOW[1] + 10e-9, transient=no_start_up)[::4]
    noise = [noise_record(rng, FULL_NOISE_WINDOW[1], transient=no_start_up) for _ in range(80)]
    quiet = quiet_record(rng, FULL_NOISE_WINDOW[1], transient=no_start_up)
    return gain, noise, quiet


def with_start_up(data, transient):
    found = data.copy()
    for channel, column in rxpost.CHANNELS.items():
        found[:, column] += transient(found[:, column - 1], channel)
    return found


def shares(time, start_ups, gain, window=FULL_NOISE_WINDOW):
    """The highest bin of each channel's start-up over the source's own output density there."""
    found = {}
    for channel in rxpost.CHANNELS:
        spectrum = rxpost.noise_density(time, start_ups[channel], *window, None)
        found[channel] = float(np.max(spectrum.density / rxpost.source_density(gain[channel], spectrum.frequencies)))
    return found


def test_settled_passes_the_block_start_up(full_form):
    gain, _, quiet = full_form
    fitted = rxpost.gains(gain, *GAIN_WINDOW)
    assert rxpost.settled(with_start_up(quiet, start_up), *FULL_NOISE_WINDOW, fitted)
    # 50 mV with 12 ns is 12 uV at 0.1 us
    time = quiet[:, 0]
    own = shares(time, {channel: start_up(time, channel) for channel in rxpost.CHANNELS}, fitted)
    assert max(own.values()) < 1e-4


@pytest.mark.parametrize("channel", ["i", "q"])
@pytest.mark.parametrize("shape", SLOW_START_UPS.values(), ids=SLOW_START_UPS.keys())
def test_settled_refuses_a_slow_start_up(full_form, shape, channel):
    gain, _, quiet = full_form
    fitted = rxpost.gains(gain, *GAIN_WINDOW)
    with pytest.raises(rxpost.RxPostError, match=f"still holds .* in a bin of {channel.upper()} "):
        rxpost.settled(with_start_up(quiet, in_one_channel(channel, shape)), *FULL_NOISE_WINDOW, fitted)


@pytest.mark.parametrize("name, share, refused", [
    ("80 ns", 0.012, True), ("80 ns", 0.008, False),
    ("300 ns", 0.012, True), ("300 ns", 0.008, False),
    ("80 and 300 ns", 0.012, True), ("80 and 300 ns", 0.008, False)])
def test_settled_at_its_limit(full_form, name, share, refused):
    gain, _, quiet = full_form
    fitted = rxpost.gains(gain, *GAIN_WINDOW)

    # Start-up scaled on its own periodogram
    time = quiet[:, 0]
    shape = SLOW_START_UPS[name]
    levels = {channel: math.sqrt(share / found)
              for channel, found in shares(time, dict.fromkeys(rxpost.CHANNELS, shape(time)), fitted).items()}
    scaled = with_start_up(quiet, lambda time, channel: levels[channel] * shape(time))
    if refused:
        with pytest.raises(rxpost.RxPostError, match="still holds .* in a bin of I "):
            rxpost.settled(scaled, *FULL_NOISE_WINDOW, fitted)
    else:
        assert rxpost.settled(scaled, *FULL_NOISE_WINDOW, fitted)


@pytest.mark.parametrize("share, refused", [(0.0104, True), (0.0096, False)])
def test_settled_share_by_hand(share, refused):
    # A 2 MHz sine of amplitude A over 1 us puts A^2 T / 2 in its bin. Through a flat gain of 3 the source's own
    # density is 2 (4 k 290 K 50) 9 / 4, so A = sqrt(share 9 EMF_DENSITY / T) sits at that share.
    length = 1e-6
    amplitude = math.sqrt(share * 9 * EMF_DENSITY / length)
    time = np.linspace(0, NOISE_START + length + 10e-9, 200001)
    sine = amplitude * np.cos(2 * np.pi * 2e6 * (time - NOISE_START) + 0.4)
    quiet = np.column_stack([time, 0.3 * amplitude * np.cos(2 * np.pi * 2e6 * time), time, sine])
    window = (NOISE_START, NOISE_START + length)
    if refused:
        with pytest.raises(rxpost.RxPostError, match="still holds 1% of the source's own noise density in a bin of Q "):
            rxpost.settled(quiet, *window, flat_gain())
    else:
        assert rxpost.settled(quiet, *window, flat_gain())


@pytest.mark.parametrize("strong", ["i", "q"])
def test_quiet_shares_by_hand(strong):
    # As above: a 2 MHz sine of amplitude A over 1 us sits at share = A^2 T / (9 EMF_DENSITY) through a flat gain of 3.
    # The other channel carries 0.3 A, so 0.09 of the share.
    share, length = 0.05, 1e-6
    amplitude = math.sqrt(share * 9 * EMF_DENSITY / length)
    time = np.linspace(0, NOISE_START + length + 10e-9, 200001)
    level = {strong: amplitude, "q" if strong == "i" else "i": 0.3 * amplitude}
    quiet = np.column_stack([time, level["i"] * np.cos(2 * np.pi * 2e6 * time), time,
                             level["q"] * np.cos(2 * np.pi * 2e6 * time + 0.4)])
    found = rxpost.quiet_shares(quiet, NOISE_START, NOISE_START + length, flat_gain())
    weak = "q" if strong == "i" else "i"
    assert found[strong] == pytest.approx(share, rel=0.02)
    assert found[weak] == pytest.approx(0.09 * share, rel=0.02)


def test_a_garbled_quiet_run_has_no_share():
    time = np.linspace(0, NOISE_START + 1.01e-6, 20001)
    quiet = np.column_stack([time, np.zeros_like(time), time, np.zeros_like(time)])
    quiet[5000, 3] = np.nan
    with pytest.raises(rxpost.RxPostError, match="not finite"):
        rxpost.quiet_shares(quiet, NOISE_START, NOISE_START + 1e-6, flat_gain())


def test_first_settled_takes_the_earliest_start_past_the_start_up(full_form):
    # An 80 ns start-up scaled to 1.2% of the source in the full window: every later start holds less of it
    gain, _, quiet = full_form
    fitted = rxpost.gains(gain, *GAIN_WINDOW)
    time = quiet[:, 0]
    shape = SLOW_START_UPS["80 ns"]
    length = 2e-6
    level = math.sqrt(0.012 / max(shares(time, dict.fromkeys(rxpost.CHANNELS, shape(time)), fitted,
                                         (NOISE_START, NOISE_START + length)).values()))
    scaled = with_start_up(quiet, lambda time, channel: level * shape(time))
    starts = [NOISE_START + 50e-9 * index for index in range(6)]
    found = rxpost.first_settled(scaled, starts, length, fitted)
    assert found == starts[1]
    with pytest.raises(rxpost.Unsettled):
        rxpost.settled(scaled, found - 50e-9, found - 50e-9 + length, fitted)
    assert rxpost.first_settled(scaled, starts[::-1], length, fitted) == starts[-1]


def test_first_settled_names_the_channel_and_share_when_none_settles(full_form):
    gain, _, quiet = full_form
    fitted = rxpost.gains(gain, *GAIN_WINDOW)
    slow = with_start_up(quiet, in_one_channel("q", SLOW_START_UPS["300 ns"]))
    with pytest.raises(rxpost.NeverSettled, match=r"still holds [0-9.e+]+% .* of Q over the noise window 0\.35 to 2\.35 us, "
                                                 "the latest that was tried"):
        rxpost.first_settled(slow, [0.1e-6, 0.35e-6], 2e-6, fitted)
    with pytest.raises(rxpost.RxPostError, match="no start"):
        rxpost.first_settled(slow, [], 2e-6, fitted)


def test_first_settled_fails_on_a_short_quiet_run(full_form):
    gain, _, quiet = full_form
    with pytest.raises(rxpost.RxPostError, match="quiet run covers"):
        rxpost.first_settled(quiet[quiet[:, 0] < 1e-6], [0.1e-6], 2e-6, rxpost.gains(gain, *GAIN_WINDOW))


def test_quiet_run_short_of_the_window_fails(full_form):
    gain, _, quiet = full_form
    with pytest.raises(rxpost.RxPostError, match="quiet run covers .* not the noise window"):
        rxpost.settled(quiet[quiet[:, 0] < 3e-6], *FULL_NOISE_WINDOW, rxpost.gains(gain, *GAIN_WINDOW))


# LINEARITY

def test_product_frequencies():
    found = [frequency / 1e6 for frequency in rxpost.product_frequencies()]
    assert found == [2, 10, 12, 20, 22, 30, 32, 34, 42, 44, 54, 66]


@pytest.mark.parametrize("cubic", [{"i": 400.0, "q": -800.0}, {"i": -800.0, "q": 400.0}])
def test_iip3_of_a_cubic_and_the_lower_channel(cubic):
    # 30 mV tones and a product of 0.3 mV at -30 dBm, so IIP3 is -10 dBm for a3 = 400
    record = tones_record(np.random.default_rng(6), cubic=cubic)
    found = rxpost.intercepts(record, *TONES_WINDOW, flat_gain())
    for channel in ("i", "q"):
        assert found[f"iip3_{channel}_dbm"] == pytest.approx(hand_iip3(3.0, cubic[channel]), abs=0.3)
    assert hand_iip3(3.0, 400) == pytest.approx(-10)
    assert found["iip3_oob_dbm"] == pytest.approx(hand_iip3(3.0, 800), abs=0.3)
    assert found["iip3_oob_dbm"] == min(found["iip3_i_dbm"], found["iip3_q_dbm"])


def test_lone_fit_misreads_the_product():
    record = tones_record(np.random.default_rng(7))
    joint = rxpost.im3_amplitudes(record, *TONES_WINDOW)
    for channel, column in rxpost.CHANNELS.items():
        lone = tone_amplitude(record[:, 0], record[:, column], 2e6, *TONES_WINDOW)
        assert 20 * math.log10(joint[channel]["product"] / 0.3e-3) == pytest.approx(0, abs=0.3)
        assert abs(20 * math.log10(lone / 0.3e-3)) > 3


# IIP3 SWEEP

SWEEP_WINDOWS = ((START, START + 0.5e-6), (START + 0.5e-6, START + 1e-6))
SWEEP_STOP = SWEEP_WINDOWS[-1][1] + 10e-9
TOP, LOWEST = -24.0, -60.0


def by_channel(value, channel):
    return value[channel] if isinstance(value, dict) else value


def reading(dbm, intercept=-10.0, fall=0.0, windows=0.0):
    """A drive read as given: each channel's intercept with its second window that much above its first, the product
    on the cube through it, and the blocker that far below its line. Each is a value or a dict by channel."""
    intercepts, products, blockers = {}, {}, {}
    for channel in rxpost.CHANNELS:
        value, apart = by_channel(intercept, channel), by_channel(windows, channel)
        intercepts[channel] = (value - apart / 2, value + apart / 2)
        products[channel] = tuple(3 * dbm - 2 * item for item in intercepts[channel])
        blockers[channel] = (dbm - by_channel(fall, channel),) * 2
    return rxpost.Drive(dbm, intercepts, products, blockers)


def compressed_above(dbm, channel):
    # The blocker 0.5 dB below its line at -26 dBm and above, so the sweep's first clean drive is -28 dBm
    return 0.5 if dbm > -26.5 else 0.0


def model(intercept=lambda dbm, channel: -10.0, fall=compressed_above, windows=lambda dbm, channel: 0.0,
          step=lambda dbm, channel: 0.0):
    """Drives for run_sweep from functions of drive and channel. step moves the intercept at half the step."""
    def read(dbm, fine):
        values = {channel: intercept(dbm, channel) + (step(dbm, channel) if fine else 0.0) for channel in rxpost.CHANNELS}
        return reading(dbm, values, {channel: fall(dbm, channel) for channel in rxpost.CHANNELS},
                       {channel: windows(dbm, channel) for channel in rxpost.CHANNELS})
    return read


def run_sweep(read, top=TOP, lowest=LOWEST):
    """assess_sweep round by round on the drives that read(dbm, fine) gives. Returns the last state, the runs asked
    in each round and the drives at the sweep's step."""
    coarse, fine, rounds = {}, {}, []
    state = rxpost.assess_sweep([], [], top, lowest)
    while not state.done:
        rounds.append((state.coarse, state.fine))
        assert len(rounds) < 40
        coarse.update({dbm: read(dbm, False) for dbm in state.coarse})
        fine.update({dbm: read(dbm, True) for dbm in state.fine})
        state = rxpost.assess_sweep(list(coarse.values()), list(fine.values()), top, lowest)
    return state, rounds, coarse


def at(dbm, value, elsewhere=0.0, channel=None):
    """A function of drive and channel that is value at one drive, in one channel where one is named."""
    return lambda drive, name: value if abs(drive - dbm) < 1e-9 and channel in (None, name) else elsewhere


def test_sweep_of_a_flat_intercept_by_hand():
    state, rounds, _ = run_sweep(model())
    # -24 and -26 leave by the blocker, -28 is clean against -30, so the span runs from -28 down to -34. Compression
    # is then filled in at -27, which is clean, and the span runs again at half the step.
    assert rounds == [((-24.0, -26.0, -28.0, -30.0), ()), ((-32.0, -34.0), ()), ((-27.0,), ()),
                      ((), (-28.0, -30.0, -32.0, -34.0))]
    assert state.undecided is None
    found = state.figures
    assert (found["compression_dbm"], found["compressed"], found["clean_top_dbm"]) == (-26.0, 1.0, -27.0)
    assert (found["span_i_dbm"], found["span_q_dbm"], found["lowest_drive_dbm"]) == (-34.0, -34.0, -34.0)
    assert found["sweep_iip3_dbm"] == found["sweep_iip3_i_dbm"] == found["sweep_iip3_q_dbm"] == pytest.approx(-10.0)
    assert found["sweep_error_db"] == found["sweep_spread_i_db"] == pytest.approx(0.0)
    assert found["im3_slope_i_least"] == found["im3_slope_q_most"] == pytest.approx(3.0)


def drifting(size, below=-32.5):
    # The intercept moves by size between -32 and -34 dBm
    return lambda dbm, channel: -10.0 if dbm > below else -10.0 + size


@pytest.mark.parametrize("size", [0.29, -0.29, 0.31, -0.31])
def test_convergence_just_past_its_limit(size):
    state, rounds, _ = run_sweep(model(drifting(size)))
    found = state.figures
    if abs(size) < 0.3:
        # -28, -30 and -32 at -10 and -34 at -10 + size: spread 0.29 and a mean of -10 + size / 4
        assert found["span_i_dbm"] == -34.0 and found["sweep_spread_q_db"] == pytest.approx(0.29)
        assert found["sweep_iip3_dbm"] == pytest.approx(-10.0 + size / 4)
    else:
        # The step stays in the span down to -38, and -40 to -34 is flat at -10 + size
        assert found["span_i_dbm"] == found["span_q_dbm"] == -40.0 and found["lowest_drive_dbm"] == -40.0
        assert found["sweep_iip3_dbm"] == pytest.approx(-10.0 + size) and found["sweep_spread_i_db"] == pytest.approx(0.0)
        assert [coarse for coarse, _ in rounds[2:5]] == [(-36.0,), (-38.0,), (-40.0,)]
    assert state.undecided is None


# Each estimate at -32 dBm, inside the span and below the drives that compression is judged on
ESTIMATES = {"I against Q": lambda value, channel: {"intercept": at(-32.0, -10.0 + value, -10.0, channel)},
             "window against window": lambda value, channel: {"windows": at(-32.0, value, channel=channel)},
             "the halved step": lambda value, channel: {"step": at(-32.0, value, channel=channel)}}


@pytest.mark.parametrize("channel", ["i", "q"])
@pytest.mark.parametrize("value", [0.14, -0.14, 0.16, -0.16])
@pytest.mark.parametrize("estimate", ESTIMATES)
def test_each_error_estimate_just_past_its_limit(estimate, value, channel):
    state, _, _ = run_sweep(model(**ESTIMATES[estimate](value, channel)))
    found = state.figures
    # I against Q counts in both channels, the others in their own
    other = "q" if channel == "i" else "i"
    assert found[f"sweep_error_{channel}_db"] == pytest.approx(abs(value))
    assert found[f"sweep_error_{other}_db"] == pytest.approx(abs(value) if estimate == "I against Q" else 0.0)
    assert found["sweep_error_db"] == pytest.approx(abs(value))
    if estimate != "I against Q":
        # The figure takes the mean of the windows at the sweep's own step
        assert found["sweep_iip3_dbm"] == pytest.approx(-10.0, abs=1e-9)
    if abs(value) > 0.15:
        assert state.undecided and f"at -32 dBm, {abs(value):.3f} dB from {estimate}, passes 0.15 dB" in state.undecided
        assert f"error of {channel.upper()} " in state.undecided
    else:
        assert state.undecided is None


@pytest.mark.parametrize("worst", ESTIMATES)
def test_error_is_the_worst_of_its_estimates(worst):
    # 0.12 dB from one estimate and 0.05 and 0.08 from the others, in I
    values = dict(zip([name for name in ESTIMATES if name != worst], (0.05, 0.08))) | {worst: 0.12}
    changes = {}
    for name, value in values.items():
        changes |= ESTIMATES[name](value, "i")
    state, _, _ = run_sweep(model(**changes))
    assert state.undecided is None and state.figures["sweep_error_i_db"] == pytest.approx(0.12)


@pytest.mark.parametrize("high", [-28.0, -34.0])
def test_error_is_the_worst_over_the_span(high):
    # 0.12 dB between the windows at one end of the span and 0.06 dB at the other
    low = -62.0 - high
    windows = lambda dbm, channel: 0.12 if dbm == high else 0.06 if dbm == low else 0.0  # noqa: E731
    state, _, _ = run_sweep(model(windows=windows))
    assert state.figures["sweep_error_i_db"] == pytest.approx(0.12)
    assert state.figures["sweep_error_q_db"] == pytest.approx(0.12)


@pytest.mark.parametrize("floor, decided", [(-38.0, False), (-42.0, True)])
def test_a_floor_that_comes_first_leaves_the_figure_undecided(floor, decided):
    # With a 0.31 dB step at -33 dBm the intercept converges over -40 to -34. I against Q passing 0.15 dB at -38 comes
    # before that, at -42 after it.
    intercept = drifting(0.31)
    state, _, _ = run_sweep(model(
        lambda dbm, channel: intercept(dbm, channel) + (0.16 if dbm == floor and channel == "q" else 0.0)))
    if decided:
        assert state.undecided is None and state.figures["sweep_iip3_dbm"] == pytest.approx(-9.69)
    else:
        assert "error of I at -38 dBm, 0.160 dB from I against Q" in state.undecided
        assert "simulator's floor comes first" in state.undecided
        # The best reading is the span above the floor, -38 to -32, with the error that passed
        assert state.figures["span_i_dbm"] == -38.0 and state.figures["sweep_error_i_db"] == pytest.approx(0.16)
        assert state.figures["lowest_drive_dbm"] == -38.0


@pytest.mark.parametrize("channel", ["i", "q"])
def test_a_floor_in_either_channel_is_undecided(channel):
    state, _, _ = run_sweep(model(windows=at(-32.0, 0.2, channel=channel)))
    assert f"error of {channel.upper()} at -32 dBm, 0.200 dB from window against window" in state.undecided


@pytest.mark.parametrize("drift", [0.045, -0.045])
def test_slope_just_inside_its_band(drift):
    # An intercept that falls drift dB per dB of drive puts the product's slope at 3 + 2 drift, 3.09 or 2.91, so no
    # drive leaves: compression lies above the top, and -30 to -24 moves 6 x 0.045 = 0.27 dB about a mean 3 drift
    # below the intercept at -30 dBm
    state, rounds, _ = run_sweep(model(lambda dbm, channel: -10.0 - drift * (dbm + 30), fall=lambda dbm, channel: 0.0))
    found = state.figures
    assert rounds[0] == ((-24.0, -26.0, -28.0, -30.0), ()) and rounds[1] == ((), (-24.0, -26.0, -28.0, -30.0))
    assert (found["compression_dbm"], found["compressed"], found["span_i_dbm"]) == (-24.0, 0.0, -30.0)
    assert found["sweep_iip3_dbm"] == pytest.approx(-10.0 - 3 * drift)
    assert (found["im3_slope_i_least"], found["im3_slope_i_most"]) == (pytest.approx(3 + 2 * drift),) * 2


@pytest.mark.parametrize("channel", ["i", "q"])
@pytest.mark.parametrize("drift", [0.055, -0.055])
def test_slope_just_past_its_band_in_either_channel(drift, channel):
    # Above -30 dBm the product in one channel grows 3.11 or 2.89 dB per dB, so -28 leaves and -30 is clean, and the
    # filled-in -29 leaves too
    def intercept(dbm, name):
        return -10.0 - drift * (dbm + 30) if dbm > -30 and name == channel else -10.0
    state, _, _ = run_sweep(model(intercept, fall=lambda dbm, name: 0.0))
    found = state.figures
    assert (found["compression_dbm"], found["compressed"], found["clean_top_dbm"]) == (-29.0, 1.0, -30.0)
    assert found["span_i_dbm"] == -36.0 and found["sweep_iip3_dbm"] == pytest.approx(-10.0)


@pytest.mark.parametrize("channel", ["i", "q"])
@pytest.mark.parametrize("fall, compression", [(0.09, -26.0), (0.11, -28.0)])
def test_blocker_fall_just_past_its_limit_in_either_channel(fall, compression, channel):
    # The blocker at -28 dBm lies fall dB below its line in one channel, where -26 and above lie 0.5 dB below
    def falls(dbm, name):
        return compressed_above(dbm, name) or (fall if dbm == -28 and name == channel else 0.0)
    state, _, _ = run_sweep(model(fall=falls))
    assert state.figures["compression_dbm"] == compression and state.undecided is None


@pytest.mark.parametrize("lower", ["i", "q"])
def test_sweeps_figure_is_the_lower_channel(lower):
    state, _, _ = run_sweep(model(lambda dbm, channel: -10.1 if channel == lower else -10.0))
    found = state.figures
    assert found["sweep_iip3_dbm"] == found[f"sweep_iip3_{lower}_dbm"] == pytest.approx(-10.1)
    # I against Q is 0.1 dB in both channels
    assert found["sweep_error_db"] == found["sweep_error_i_db"] == found["sweep_error_q_db"] == pytest.approx(0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_local_slopes_of_the_span_by_hand(sign):
    # Intercepts of -10, -10 - 0.08 s, -10 and -10 - 0.04 s at -28, -30, -32 and -34 dBm put the slopes from each
    # drive to the next above at 3 - 0.04 s, 3 + 0.08 s and 3 - 0.08 s (the product runs 3 dBm - 2 IIP3)
    offsets = {-30.0: -0.08, -34.0: -0.04}
    state, _, _ = run_sweep(model(lambda dbm, channel: -10.0 + sign * offsets.get(dbm, 0.0)))
    found = state.figures
    assert (found["im3_slope_q_least"], found["im3_slope_q_most"]) == (pytest.approx(2.92), pytest.approx(3.08))
    assert found["sweep_spread_i_db"] == pytest.approx(0.08)


@pytest.mark.parametrize("slow", ["i", "q"])
def test_each_channel_converges_on_its_own(slow):
    # From -28 to -40 dBm one channel reads -10, -10, -9.86, -10.16, -10, -10 and -10, which spreads 0.30 dB until
    # -40, and the other -10 but -10.05 at -34, within 0.16 dB of the first, so it converges over -34 to -28
    offsets = {"slow": {-32.0: 0.14, -34.0: -0.16}, "fast": {-34.0: -0.05}}
    state, rounds, _ = run_sweep(model(
        lambda dbm, channel: -10.0 + offsets["slow" if channel == slow else "fast"].get(dbm, 0.0)))
    found = state.figures
    fast = "q" if slow == "i" else "i"
    assert state.undecided is None
    assert (found[f"span_{fast}_dbm"], found[f"span_{slow}_dbm"]) == (-34.0, -40.0)
    assert found[f"sweep_iip3_{fast}_dbm"] == pytest.approx(-10.0125)
    assert found[f"sweep_iip3_{slow}_dbm"] == pytest.approx(-10.04)
    # I against Q at -32 and -34 dBm, 0.14 and 0.11 dB, each in its own channel's span
    assert (found[f"sweep_error_{fast}_db"], found[f"sweep_error_{slow}_db"]) == (pytest.approx(0.14), pytest.approx(0.11))
    # The union of both spans runs at half the step
    assert rounds[-1] == ((), (-28.0, -30.0, -32.0, -34.0, -36.0, -38.0, -40.0))


def test_lowest_drive_without_convergence_is_undecided():
    # Below -30 dBm the intercept falls 0.1 dB per dB, 0.6 dB over every 6 dB
    state, rounds, _ = run_sweep(model(lambda dbm, channel: -10.0 if dbm >= -30 else -10.0 - 0.1 * (-30 - dbm)))
    assert rounds[-1] == ((-60.0,), ())
    assert "of I still moves 0.600 dB over the last 6 dB at the lowest drive, -60 dBm" in state.undecided
    # The best reading is the last span, -60 to -54 dBm, whose mean sits 27 dB x 0.1 below -10 dBm
    found = state.figures
    assert found["span_q_dbm"] == found["lowest_drive_dbm"] == -60.0
    assert found["sweep_iip3_q_dbm"] == pytest.approx(-12.7)


def test_sweep_needs_a_full_span():
    # A lowest drive of -32 dBm leaves -32 to -28, short of the 6 dB span below compression at -26
    state, _, _ = run_sweep(model(), lowest=-32.0)
    assert "at the lowest drive, -32 dBm" in state.undecided
    assert state.figures["span_i_dbm"] == -32.0


def test_sweep_that_never_grows_as_the_cube_fails():
    with pytest.raises(rxpost.RxPostError, match="no drive from -24 to -60 dBm grows as the cube"):
        run_sweep(model(lambda dbm, channel: -10.0 - 0.2 * (dbm + 30)))


@pytest.mark.parametrize("apart", [0.14, 0.16, 1.0])
def test_channels_apart_above_compression_read_no_floor(apart):
    # Every drive leaves by its slope of 3.4, and Q sits apart from I from -36 dBm down. Above compression the
    # channels and windows part for reasons of their own, so the sweep goes on down to -60 dBm and finds no cube.
    def intercept(dbm, channel):
        return -10.0 - 0.2 * (dbm + 30) + (apart if dbm <= -36 and channel == "q" else 0.0)
    with pytest.raises(rxpost.RxPostError, match="no drive from -24 to -60 dBm grows as the cube"):
        run_sweep(model(intercept))


def test_sweep_refuses_a_drive_read_twice_or_only_at_half_the_step():
    with pytest.raises(rxpost.RxPostError, match="-30 dBm was read twice"):
        rxpost.assess_sweep([reading(-30.0), reading(-30.0)], [], TOP, LOWEST)
    with pytest.raises(rxpost.RxPostError, match="-32 dBm ran at half the step but not"):
        rxpost.assess_sweep([reading(-30.0)], [reading(-32.0)], TOP, LOWEST)


# Sweeps on two-tone records, without the LO ripple, which would set a floor near -46 dBm

def record_sweep(make):
    return run_sweep(lambda dbm, fine: rxpost.read_drive(make(dbm, fine), dbm, SWEEP_WINDOWS, flat_gain(30.0)))


def test_sweep_of_a_cubic_rises_three_db_per_db():
    # a1 = 3 and a3 = 400 put IIP3 at -10 dBm. A cubic of a1's sign lifts the blocker, so no drive leaves.
    rng = np.random.default_rng(8)
    state, _, coarse = run_sweep(lambda dbm, fine: rxpost.read_drive(
        tones_record(rng, dbm=dbm, stop=SWEEP_STOP, ripple_level=0.0), dbm, SWEEP_WINDOWS, flat_gain()))
    found = state.figures
    assert state.undecided is None and not found["compressed"] and found["span_i_dbm"] == -30.0
    assert (found["im3_slope_i_least"], found["im3_slope_q_most"]) == (pytest.approx(3.0, abs=0.01),) * 2
    assert found["sweep_iip3_dbm"] == pytest.approx(hand_iip3(3.0, 400.0), abs=0.01)
    assert coarse[-24.0].blocker("i") - coarse[-30.0].blocker("i") > 6.5


def test_sweep_of_a_linear_spur_fails():
    rng = np.random.default_rng(9)
    with pytest.raises(rxpost.RxPostError, match="grows as the cube"):
        record_sweep(lambda dbm, fine: tones_record(rng, dbm=dbm, cubic={"i": 0.0, "q": 0.0}, spur=0.03, stop=SWEEP_STOP,
                                                    ripple_level=0.0))


# With a1 = 30, a3 = -4000 puts IIP3 at -10 dBm, and the other channel's a3, 0.1 dB stronger, at -10.1 dBm. A fifth-order
# term of a3's sign, 800 times a3, lifts the product above the cube past a knee: each drive's intercept reads 0.05 dB
# below the cube's at -44 dBm, 0.2 dB at -38 and 3.6 dB at -24, and the product's slope passes 3.1 near -37 dBm.
# The blocker falls 0.1 dB near -34 dBm.
CUBIC_KNEE = -4000.0


@pytest.fixture(scope="module", params=["i", "q"])
def kneeing(request):
    rng = np.random.default_rng(14)
    cubic = {channel: CUBIC_KNEE * (10 ** 0.01 if channel == request.param else 1.0) for channel in rxpost.CHANNELS}
    quintic = {channel: 800 * value for channel, value in cubic.items()}
    state, rounds, coarse = record_sweep(lambda dbm, fine: tones_record(
        rng, dbm=dbm, linear=30.0, cubic=cubic, quintic=quintic, stop=SWEEP_STOP, ripple_level=0.0))
    return request.param, state, rounds, coarse


def test_sweep_reads_slope_and_intercept_below_the_knee_only(kneeing):
    lower, state, rounds, coarse = kneeing
    found = state.figures
    assert state.undecided is None
    assert found["compression_dbm"] == -37.0 and found["clean_top_dbm"] == -38.0 and found["span_i_dbm"] == -44.0
    assert found["im3_slope_i_most"] == pytest.approx(3.08, abs=0.01)
    assert found["sweep_iip3_dbm"] == found[f"sweep_iip3_{lower}_dbm"]
    # The span's mean lies 0.12 dB under the cube's intercept
    assert found["sweep_iip3_dbm"] == pytest.approx(hand_iip3(30.0, 4000.0) - 0.1 - 0.12, abs=0.01)
    assert found["sweep_error_db"] == pytest.approx(0.1, abs=0.005)
    assert rounds[-1] == ((), (-38.0, -40.0, -42.0, -44.0))
    # Taking in every drive would read the intercept 0.7 dB lower and more
    other = "q" if lower == "i" else "i"
    assert np.mean([drive.intercept(other) for drive in coarse.values()]) < found[f"sweep_iip3_{other}_dbm"] - 0.7


def test_read_drive_reads_each_window(kneeing):
    # A fresh record of the lowest drive read window by window agrees with intercepts over each window
    record = tones_record(np.random.default_rng(15), dbm=-44.0, linear=30.0, cubic=dict.fromkeys("iq", CUBIC_KNEE),
                          stop=SWEEP_STOP, ripple_level=0.0)
    drive = rxpost.read_drive(record, -44.0, SWEEP_WINDOWS, flat_gain(30.0))
    for index, window in enumerate(SWEEP_WINDOWS):
        found = rxpost.intercepts(record, *window, flat_gain(30.0), dbm=-44.0)
        assert drive.intercepts["q"][index] == found["iip3_q_dbm"]
    assert drive.intercept("i") == pytest.approx(hand_iip3(30.0, 4000.0), abs=0.01)
    amplitudes = rxpost.im3_amplitudes(record, *SWEEP_WINDOWS[1])["i"]
    assert drive.products["i"][1] == pytest.approx(20 * math.log10(amplitudes["product"]), abs=1e-12)
    assert drive.blockers["i"][1] == pytest.approx(20 * math.log10(amplitudes["tones"][0]), abs=1e-12)


@pytest.fixture(scope="module")
def sweep_record(tmp_path_factory):
    path = tmp_path_factory.mktemp("sweep") / "tones.dat"
    record = tones_record(np.random.default_rng(16), dbm=-40.0, linear=30.0, cubic=dict.fromkeys("iq", CUBIC_KNEE),
                          stop=SWEEP_STOP, ripple_level=0.0)
    return write(path, record[::4]), record


def test_read_drive_of_a_missing_record_fails(sweep_record):
    path, _ = sweep_record
    with pytest.raises(rxpost.RxPostError, match="no such waveform file"):
        rxpost.read_drive(path.parent / "absent.dat", -40.0, SWEEP_WINDOWS, flat_gain(30.0))


def test_read_drive_of_a_garbled_record_fails(sweep_record):
    path, record = sweep_record
    garbled = write(path.parent / "garbled.dat", record[::4], garble=900)
    with pytest.raises(rxpost.RxPostError, match="not a row of numbers"):
        rxpost.read_drive(garbled, -40.0, SWEEP_WINDOWS, flat_gain(30.0))


def test_read_drive_short_of_its_second_window_fails(sweep_record):
    path, record = sweep_record
    short = write(path.parent / "short.dat", record[record[:, 0] < 0.9e-6][::4])
    with pytest.raises(rxpost.RxPostError, match=r"short\.dat over 0\.55 to 1\.05 us: .*does not cover"):
        rxpost.read_drive(short, -40.0, SWEEP_WINDOWS, flat_gain(30.0))
    with pytest.raises(rxpost.RxPostError, match="no window"):
        rxpost.read_drive(path, -40.0, [], flat_gain(30.0))


def test_read_drive_without_its_blocker_fails(sweep_record):
    record = tones_record(np.random.default_rng(17), linear=0.0, cubic={"i": 0.0, "q": 0.0}, spur=0.01, stop=SWEEP_STOP)
    with pytest.raises(rxpost.RxPostError, match="no tone at 10 MHz"):
        rxpost.read_drive(record, -30.0, SWEEP_WINDOWS, flat_gain())


# CHECKS OF THE SWEEP

def checked(**changes):
    """Figures of a sweep that pass: compression at -28 dBm, the CI drive at -34, I at -10 and Q at -10.1 dBm, each
    with an error of 0.1 dB, and the CI figures 0.2 dB above them."""
    return {"compression_dbm": -28.0, "ci_drive_dbm": -34.0, "sweep_iip3_i_dbm": -10.0, "sweep_iip3_q_dbm": -10.1,
            "sweep_iip3_dbm": -10.1, "sweep_error_i_db": 0.1, "sweep_error_q_db": 0.1, "sweep_error_db": 0.1,
            "ci_iip3_i_dbm": -9.8, "ci_iip3_q_dbm": -9.9, "ci_iip3_dbm": -9.9} | changes


def test_check_passes_a_good_sweep():
    assert rxpost.check_sweep(checked()) == checked()


@pytest.mark.parametrize("compression, refused", [(-28.0, False), (-28.01, True)])
def test_ci_drive_just_past_its_backoff(compression, refused):
    if refused:
        with pytest.raises(rxpost.RxPostError, match="CI drive of -34 dBm lies above -34.01 dBm, 6 dB below compression"):
            rxpost.check_sweep(checked(compression_dbm=compression))
    else:
        rxpost.check_sweep(checked(compression_dbm=compression))


@pytest.mark.parametrize("suffix, label", [("_i", "I"), ("_q", "Q"), ("", "the lower channel")])
@pytest.mark.parametrize("apart, error, refused", [
    (0.39, 0.1, False), (0.41, 0.1, True), (-0.39, 0.1, False), (-0.41, 0.1, True), (0.2, 0.29, False), (0.2, 0.31, True)])
def test_intercept_at_the_ci_drive_just_past_its_agreement(suffix, label, apart, error, refused):
    # |CI - intercept| + error, 0.49 or 0.51 dB against 0.5
    figures = checked(**{f"ci_iip3{suffix}_dbm": checked()[f"sweep_iip3{suffix}_dbm"] + apart,
                         f"sweep_error{suffix}_db": error})
    if refused:
        with pytest.raises(rxpost.RxPostError, match=re.escape(f"CI figure of {label}, ") + r"\S+ dBm, lies "
                           + re.escape(f"{apart:+.2f} dB from the intercept")):
            rxpost.check_sweep(figures)
    else:
        rxpost.check_sweep(figures)


@pytest.mark.parametrize("name", rxpost.CHECKED)
def test_check_without_a_figure_fails(name):
    figures = checked()
    del figures[name]
    with pytest.raises(rxpost.RxPostError, match=f"no finite {name}"):
        rxpost.check_sweep(figures)
    with pytest.raises(rxpost.RxPostError, match=f"no finite {name}"):
        rxpost.check_sweep(checked(**{name: math.nan}))


# FORMULAS BY HAND

def test_source_density_by_hand():
    # |G| = 100 from the available voltage: 2 sidebands x 8.008e-19 V^2/Hz x (100 / 2)^2 = 4.004e-15 V^2/Hz
    assert rxpost.source_density(flat_gain(100.0)["i"], [2e6]) == pytest.approx([4.0039e-15], rel=1e-4, abs=0)
    # 100 above the LO and 120 below: 8.008e-19 x (50^2 + 60^2) = 4.885e-15 V^2/Hz, in both orders
    assert rxpost.source_density(flat_gain(100.0, lower=120.0)["i"], [2e6]) == pytest.approx([4.8847e-15], rel=1e-4, abs=0)
    assert rxpost.source_density(flat_gain(120.0, lower=100.0)["i"], [2e6]) == pytest.approx([4.8847e-15], rel=1e-4, abs=0)


def test_gain_parabola_by_hand():
    # |G|^2 of 1, 4 and 9 at 1, 2 and 3 MHz lies on f^2 in MHz
    gain = rxpost.Gain(GAIN_FREQUENCIES, np.array([1, 2j, -3]), np.ones(3), None)
    assert rxpost.gain_squared(gain, [1.5e6, 2e6, 2.5e6]) == pytest.approx([2.25, 4, 6.25], rel=1e-12)


def test_noise_figure_and_error_by_hand():
    # Three bins at 1, 2 and 3 MHz weighted 1/2, 1, 1/2, at twice the source's density: F = 2.
    # M = 2^2 / 1.5 = 2.667 bins, so the error is 10 log10(1 + 0.612) = 2.075 dB.
    gain = flat_gain(100.0)["i"]
    frequencies = np.array(GAIN_FREQUENCIES)
    spectrum = rxpost.Spectrum(frequencies, np.full(3, 2 * 4.0039e-15), np.zeros(3))
    found = rxpost.noise_figure([(gain, spectrum)])
    assert found["nf_dsb_db"] == pytest.approx(3.0103, abs=1e-3)
    assert found["nf_error_db"] == pytest.approx(2.075, abs=1e-3)
    assert found["noise_bins"] == 3


def test_iip3_by_hand():
    # 0.3 mV of product through a gain of 3 is 0.1 mV at the input, 1/100 of the 10 mV tones: IIP3 = -30 + 20 dBm
    assert rxpost.iip3(0.3e-3, 3.0, -30.0) == pytest.approx(-10.0, abs=1e-9)
    assert rxpost.iip3(0.6e-3, 3.0, -30.0) == pytest.approx(-13.010, abs=1e-3)


def test_sfdr_by_hand():
    # 2 (-10 + 174 - 8 - 63.010) / 3 - 4
    assert rxpost.sfdr(-10.0, 8.0) == pytest.approx(57.993, abs=1e-3)


# FIGURES

# With a1 = |G(2 MHz)| = 24.96 in I and Q, a3 = 3328 puts IIP3 at -10 dBm, and twice that 3 dB lower
CUBIC = {"i": 3328.0, "q": 6656.0}


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rx")
    rng = np.random.default_rng(11)
    gain = gain_record(rng)
    return {"gain": write(folder / "gain.dat", gain[::4]),
            "noise": [write(folder / f"noise{index}.dat", noise_record(rng, NOISE_WINDOW[1]))
                      for index in range(2)],
            "tones": write(folder / "tones.dat", tones_record(rng, dbm=plan.default().rx_tones.dbm, linear=24.96, cubic=CUBIC)[::4]),
            "quiet": write(folder / "quiet.dat", quiet_record(rng, NOISE_WINDOW[1])[::2]),
            "folder": folder, "rng": rng}


def figures(files, noise_window=NOISE_WINDOW, **changes):
    paths = {"gain_path": files["gain"], "noise_paths": files["noise"], "tones_path": files["tones"],
             "quiet_path": files["quiet"], **changes}
    return rxpost.figures(**paths, plan=plan.default(), noise_window=noise_window)


def test_figures_of_the_four_records(files):
    found = figures(files)
    assert set(found) == {"nf_dsb_db", "nf_error_db", "iip3_oob_dbm", "sfdr_db", "gain_upper_db", "gain_lower_db",
                          "iip3_i_dbm", "iip3_q_dbm"}
    assert found["gain_upper_db"] == pytest.approx(20 * math.log10(abs(one_pole(2e6))), abs=0.02)
    assert found["gain_lower_db"] == pytest.approx(20 * math.log10(abs(one_pole(2e6, "lower"))), abs=0.02)
    assert found["nf_dsb_db"] == pytest.approx(hand_nf(2e-6), abs=3 * found["nf_error_db"])
    assert found["iip3_i_dbm"] == pytest.approx(hand_iip3(24.96, CUBIC["i"]), abs=0.3)
    assert found["iip3_q_dbm"] == pytest.approx(hand_iip3(24.96, CUBIC["q"]), abs=0.3)
    assert found["iip3_oob_dbm"] == found["iip3_q_dbm"]
    assert found["sfdr_db"] == pytest.approx(rxpost.sfdr(found["iip3_oob_dbm"], found["nf_dsb_db"]), abs=1e-12)


def test_figures_through_the_block_start_up(files, full_form):
    gain, noise, quiet = full_form
    found = figures(files, noise_window=FULL_NOISE_WINDOW, gain_path=with_start_up(gain, start_up),
                    noise_paths=[with_start_up(record, start_up) for record in noise],
                    quiet_path=with_start_up(quiet, start_up))
    assert found["nf_error_db"] == pytest.approx(0.1, abs=0.01)
    length = FULL_NOISE_WINDOW[1] - FULL_NOISE_WINDOW[0]
    assert found["nf_dsb_db"] == pytest.approx(hand_nf(length), abs=0.3)
    # The upper sideband's gain taken for both would read the NF 1.5 dB high or more
    assert hand_nf(length, upper_for_both=True) - hand_nf(length) > 1.5


def test_garbled_line_fails(files):
    path = write(files["folder"] / "garbled.dat", gain_record(files["rng"])[::4], garble=500)
    with pytest.raises(rxpost.RxPostError, match="not a row of numbers"):
        figures(files, gain_path=path)


def test_quiet_record_short_of_the_noise_window_fails(files):
    path = write(files["folder"] / "short_quiet.dat", quiet_record(files["rng"], 1.5e-6)[::2])
    with pytest.raises(rxpost.RxPostError, match="quiet run covers .* not the noise window"):
        figures(files, quiet_path=path)


def test_garbled_quiet_record_fails(files):
    path = write(files["folder"] / "garbled_quiet.dat", quiet_record(files["rng"], NOISE_WINDOW[1])[::2], garble=700)
    with pytest.raises(rxpost.RxPostError, match="not a row of numbers"):
        figures(files, quiet_path=path)


def test_record_short_of_the_window_fails(files):
    path = write(files["folder"] / "short.dat", noise_record(files["rng"], 1.5e-6))
    with pytest.raises(rxpost.RxPostError, match="does not cover"):
        figures(files, noise_paths=[files["noise"][0], path])


def test_missing_record_fails(files):
    with pytest.raises(rxpost.RxPostError, match="no such waveform file"):
        figures(files, tones_path=files["folder"] / "absent.dat")


@pytest.mark.parametrize("missing, side", [({"missing": (2e6,)}, "above"), ({"missing_lower": (2e6,)}, "below"),
                                           ({"missing_lower": (1e6, 2e6, 3e6)}, "below")])
def test_gain_record_without_a_tone_fails(files, missing, side):
    path = write(files["folder"] / "missing.dat", gain_record(files["rng"], **missing)[::4])
    with pytest.raises(rxpost.RxPostError, match=f"no tone [0-9] MHz {side} the LO"):
        figures(files, gain_path=path)


def test_tones_record_without_tones_fails(files):
    spur_only = tones_record(files["rng"], linear=0.0, cubic={"i": 0.0, "q": 0.0}, spur=0.01)
    path = write(files["folder"] / "spur_only.dat", spur_only[::4])
    with pytest.raises(rxpost.RxPostError, match="no tone at 10 MHz"):
        figures(files, tones_path=path)


# EDGES OF THE CHECKS

def test_ci_window_holds_two_bins_a_channel():
    # 0.7 us from 0.15 us puts bins at 1.43 and 2.86 MHz; 0 Hz and 4.29 MHz lie outside 1 to 3 MHz
    time = np.linspace(0, 0.9e-6, 20001)
    signal = white(time, np.random.default_rng(4))
    found = rxpost.noise_density(time, signal, 0.15e-6, 0.85e-6, None)
    assert found.frequencies == pytest.approx([1 / 0.7e-6, 2 / 0.7e-6], rel=1e-9)


def level_record(upper_db, lower_db=None, stop=1.06e-6):
    """A gain run on a 20 ps grid whose tones read the given gains in dB, above the LO and below it."""
    lower_db = upper_db if lower_db is None else lower_db
    time = np.arange(0, stop, 20e-12)
    columns = []
    for channel, (upper_turn, lower_turn) in (("i", (1, 1)), ("q", (1j, -1j))):
        signal = np.zeros_like(time)
        for frequency, upper, lower in zip(GAIN_FREQUENCIES, upper_db, lower_db):
            phasor = upper_turn * 10 ** (upper / 20) + lower_turn * 10 ** (lower / 20) * np.exp(0.4j)
            signal += np.real(phasor * available_voltage(-60) * np.exp(2j * np.pi * frequency * time))
        columns += [time, signal]
    return np.column_stack(columns)


@pytest.mark.parametrize("upper, lower, refused", [
    ((20, 20, -1), None, True), ((20, 20, 1), None, False), ((-41, -41, -41), None, True), ((-39, -39, -39), None, False),
    ((20, 20, 20), (20, -1, 20), True), ((20, 20, 20), (20, 1, 20), False), ((20, 20, 20), (-41, -41, -41), True)])
def test_gain_tone_just_past_each_check(upper, lower, refused):
    # A tone over 20 dB below the strongest of its sideband, or a gain under -40 dB, is a missing tone
    record = level_record(upper, lower)
    if refused:
        with pytest.raises(rxpost.RxPostError, match="no tone"):
            rxpost.gains(record, *GAIN_WINDOW)
    else:
        found = rxpost.gains(record, *GAIN_WINDOW)
        assert 20 * np.log10(np.abs(found["i"].values)) == pytest.approx(upper, abs=0.01)
        assert 20 * np.log10(np.abs(found["q"].lower)) == pytest.approx(lower or upper, abs=0.01)


@pytest.mark.parametrize("below, refused", [(41, True), (39, False)])
def test_blocker_just_past_its_floor(below, refused):
    # Through a flat gain of 3, a blocker at the output 40 dB or more below 3 times the tone level is missing
    record = tones_record(np.random.default_rng(6), linear=3 * 10 ** (-below / 20), cubic={"i": 4.0, "q": 4.0})
    if refused:
        with pytest.raises(rxpost.RxPostError, match="no tone at 10 MHz"):
            rxpost.intercepts(record, *TONES_WINDOW, flat_gain())
    else:
        assert "iip3_oob_dbm" in rxpost.intercepts(record, *TONES_WINDOW, flat_gain())


@pytest.mark.parametrize("order", [0, 1])
def test_settled_takes_each_channels_own_gain(order):
    # The same sine at 1% of a gain of 3 in each channel: against a gain of 30 it holds 0.01%, against 3 it holds 1.04%
    length = 1e-6
    amplitude = math.sqrt(0.0104 * 9 * EMF_DENSITY / length)
    time = np.linspace(0, NOISE_START + length + 10e-9, 200001)
    sine = amplitude * np.cos(2 * np.pi * 2e6 * (time - NOISE_START) + 0.4)
    quiet = np.column_stack([time, sine, time, sine])
    low, high = flat_gain(3.0)["i"], flat_gain(30.0)["i"]
    channel = "q" if order else "i"
    gains = {"i": high, "q": low} if order else {"i": low, "q": high}
    with pytest.raises(rxpost.Unsettled, match=f"in a bin of {channel.upper()} "):
        rxpost.settled(quiet, NOISE_START, NOISE_START + length, gains)


def test_figures_read_each_run_over_its_own_window(files, monkeypatch):
    calls = {}
    for name in ("gains", "settled", "noise_spectra", "intercepts"):
        function = getattr(rxpost, name)
        monkeypatch.setattr(rxpost, name, lambda *arguments, function=function, name=name, **keywords:
                            calls.setdefault(name, arguments[1:3]) and function(*arguments, **keywords))
    figures(files)
    default = plan.default()
    assert calls["gains"] == (default.rx_gain.settle, default.rx_gain.stop)
    assert calls["intercepts"] == (default.rx_tones.settle, default.rx_tones.stop)
    assert calls["settled"] == calls["noise_spectra"] == NOISE_WINDOW
