import math
import re
from pathlib import Path

import numpy as np
import pytest

from lulgm import netlist, noise_check, noise_sources, plan, spice, waveform

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "rxfe.spice"


# SPECTRA BY HAND
def test_band_spectrum_of_known_white_noise():
    # Samples of variance s^2 every 1 ns are white with a one-sided density 2 s^2 x 1 ns. Sixteen records of 800 bins
    # pooled hold a relative error of 1/sqrt(12800) = 0.9%, so 3% is over three sigma.
    generator = np.random.default_rng(5)
    time = np.arange(400_000) * 1e-9
    means = []
    for _ in range(16):
        signal = generator.normal(0.0, 1e-3, len(time)) + 0.4
        frequencies, density = noise_check.band_spectrum(time, signal, 0.0, time[-1], (1e6, 3e6), 1e-9)
        assert len(frequencies) == pytest.approx(2e6 * time[-1], abs=2)
        means.append(np.mean(density))
    assert np.mean(means) == pytest.approx(2 * 1e-6 * 1e-9, rel=0.03, abs=0)


def test_band_spectrum_of_a_tone_on_a_bin():
    time = np.arange(100_001) * 1e-9
    signal = 1e-3 * np.cos(2 * np.pi * 2e6 * time)
    frequencies, density = noise_check.band_spectrum(time, signal, 0.0, 100e-6, (1.9e6, 2.1e6), 1e-9)
    # The tone's power a^2/2 sits in one bin of width 1/T
    assert np.sum(density) * 1e4 == pytest.approx(1e-6 / 2, rel=1e-3)
    assert frequencies[np.argmax(density)] == pytest.approx(2e6)


def test_short_record_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(noise_check.CheckError, match="short of"):
        noise_check.band_spectrum(time, np.zeros_like(time), 0.0, 2e-6, (1e6, 3e6), 1e-9)


@pytest.mark.parametrize("first, second", [(2.0, 1.0), (1.0, 2.0)])
def test_compare_pools_unequal_channels_in_either_order(first, second):
    frequencies = np.linspace(1e6, 3e6, 101)
    predicted = [(frequencies, np.full(101, 1.0)), (frequencies, np.full(101, 1.0))]
    records = [(frequencies, np.full(101, first)), (frequencies, np.full(101, second))]
    found = noise_check.compare("pooled", records, predicted)
    assert found.ratio_db == pytest.approx(10 * math.log10(1.5), abs=1e-9)
    assert found.error_db == pytest.approx(10 * math.log10(1 + 1 / math.sqrt(202)), abs=1e-9)
    assert not found.passed


def test_compare_at_the_limit():
    frequencies = np.linspace(1e6, 3e6, 11)
    predicted = [(frequencies, np.ones(11))]
    inside = noise_check.compare("inside", [(frequencies, np.full(11, 10 ** (0.49 / 10)))], predicted)
    outside = noise_check.compare("outside", [(frequencies, np.full(11, 10 ** (-0.51 / 10)))], predicted)
    assert inside.passed and not outside.passed


def test_missing_density_record_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such waveform file"):
        noise_check.read_density(tmp_path / "absent.dat")


# LTI CIRCUIT
def test_switches_become_resistors_and_roles_are_kept():
    block = noise_sources.classify(noise_sources.flatten(NETLIST.read_text()))
    densities = {device.name: 1e-22 for device in block.noisy}
    resistances = {device.name: 100.0 for device in block.noisy if device.role == "switch"}
    text = noise_check.lti_text(block, densities, resistances, {"baseband"})
    assert "RON__XBASEBAND__XMSIP_1 XBASEBAND__XMSIP_1__NS XIP 100" in text
    assert "VNS__XBASEBAND__XMSIP_1 OUTI XBASEBAND__XMSIP_1__NS dc 0\n" in text + "\n"
    assert not re.search(r"(?m)^XBASEBAND__XMSIP_1 ", text)
    assert "GNS__XLNTA__XMN1_1" not in text and "GNS__XBASEBAND__XMCGIP_1 IOUTP XIP" in text


@pytest.mark.parametrize("form", ["pulse", "trapezoid"])
def test_the_lti_transient_holds_the_lo_at_zero(form, tmp_path):
    template = (ROOT / "benches" / "rx_noise.sp").read_text()
    template = re.sub(r"(?m)^[BV]LO\w+ .*\n", "", template).replace(
        "\nVDD VDD 0", "\n" + "\n".join(netlist.lo_sources(plan.default(), form)) + "\nVDD VDD 0")
    deck = noise_check.transient_deck(template, tmp_path / "header.spice", NETLIST, 1e-18, (0, 1e-6), 1e-9,
                                      ["v(IOUTP,IOUTN)"], 1)
    assert sorted(re.findall(r"(?m)^V(LO\w+) \1 0 dc 0$", deck)) == ["LOIN", "LOIP", "LOQN", "LOQP"]
    assert "pulse(" not in deck and "floor(" not in deck


def test_an_lti_transient_without_its_lo_fails(tmp_path):
    template = re.sub(r"(?m)^[BV]LO\w+ .*\n", "", (ROOT / "benches" / "rx_noise.sp").read_text())
    with pytest.raises(noise_check.CheckError, match="0 LO sources where four were expected"):
        noise_check.transient_deck(template, tmp_path / "header.spice", NETLIST, 1e-18, (0, 1e-6), 1e-9,
                                   ["v(IOUTP,IOUTN)"], 1)


# THE CHECK
def test_transient_sources_agree_with_noise(tmp_path):
    results, seconds = noise_check.check(NETLIST, spice.corner("tt"), tmp_path, jobs=2)
    print("\n".join(result.line() for result in results))
    print(", ".join(f"{name} {cpu:.0f} CPU-s" for name, cpu in seconds.items()))
    for result in results:
        assert result.error_db < 0.2
        assert result.passed, result.line()
