import math
import re
from pathlib import Path

import numpy as np
import pytest

from lulgm import noise_sources, rx, spice
from lulgm.noise_sources import NoiseSourceError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "rxfe.spice"


def schematic():
    return NETLIST.read_text()


def densities_of(block, value=1e-22):
    return {device.name: value for device in block.noisy}


def extracted_style(text):
    """The schematic as an extraction would give it: devices renumbered, parasitic capacitors added,
    and the lnta_pair cell written twice, the extracted one first."""
    counter = iter(range(100, 10_000))
    renamed = re.sub(r"(?m)^X\w+", lambda match: f"X{next(counter)}", text)
    lnta = re.search(r"(?ms)^\.subckt lnta_pair.*?^\.ends lnta_pair", renamed)[0]
    extracted = lnta.replace(".ends lnta_pair", "C1 GNI VSS 8.19f\nC2 OUTI GNQ 0.2f\n.ends lnta_pair")
    extracted = re.sub(r"(?m)^(X\d+ .*rppd .*)$", r"\1 ps=0 b=0 m=1", extracted)
    others = re.findall(r"(?ms)^\.subckt (?!lnta_pair\b).*?^\.ends \w+", renamed)
    others = [cell.replace(".ends rxfe", "C9 RFIN VSS 12f\n.ends rxfe") for cell in others]
    return f"* extracted-style copy\n{extracted}\n\n* the schematic's own cells\n{lnta}\n\n" + "\n\n".join(others) + "\n"


# FLATTENING AND ROLES
def test_schematic_devices_and_roles():
    block = noise_sources.classify(noise_sources.flatten(schematic()))
    roles = {device.name: device.role for device in block.noisy}
    assert len(block.noisy) == 66
    assert [name for name, role in roles.items() if role == "switch"] == ["XBASEBAND__XMSIP_1", "XBASEBAND__XMSIN_1", "XBASEBAND__XMSQP_1", "XBASEBAND__XMSQN_1"]
    assert roles["XLNTA__XMN1_1"] == roles["XLNTA__XMP2_2"] == roles["XLNTA__XRF1_1"] == "rf"
    assert roles["XRDC_1"] == roles["XRBI_1"] == "rf"
    assert roles["XBASEBAND__XMCGIP_1"] == roles["XBASEBAND__XMBQN_1"] == roles["XBASEBAND__XRLIN_3"] == roles["XBIAS__XMR1_1"] == "baseband"
    nmos = next(device for device in block.devices if device.name == "XLNTA__XMN1_1")
    assert nmos.nodes == ["OUTI", "GNI", "VSS", "VSS"] and nmos.across == ["OUTI", "VSS"]


def test_extracted_style_copy_finds_every_device():
    plain = noise_sources.classify(noise_sources.flatten(schematic()))
    extracted = noise_sources.classify(noise_sources.flatten(extracted_style(schematic())))
    count = lambda block, role: sum(device.role == role for device in block.noisy)
    for role in ("switch", "rf", "baseband"):
        assert count(extracted, role) == count(plain, role)
    # The extracted cell is the one that ngspice reads, being first
    assert any(device.name.startswith("X") and device.params.get("b") == "0" for device in extracted.noisy)
    noisy = noise_sources.insert(extracted, densities_of(extracted))
    assert len(noise_sources.verify(noisy).noisy) == 66


def test_first_definition_wins():
    text = ".subckt rxfe RFIN LOIP LOIN LOQP LOQN VDD VSS\nXA RFIN VSS inner\n.ends rxfe\n"
    first = ".subckt inner A B\nR1 A B 1k\n.ends inner\n"
    second = ".subckt inner A B\nR1 A B 1k\nR2 A B 2k\n.ends inner\n"
    block = noise_sources.flatten(first + second + text)
    assert [device.name for device in block.devices] == ["R__XA__R1"]


@pytest.mark.parametrize("line, said", [
    ("XH1 OUTI GNI VSS VSS sg13_hv_nmos w=1u l=0.45u", "sg13_hv_nmos"),
    ("L1 OUTI VSS 1n", "L1"),
    ("V1 OUTI VSS 0", "V1"),
    ("XD1 OUTI VSS dantenna", "dantenna"),
])
def test_unknown_device_kind_stops(line, said):
    text = schematic().replace(".ends rxfe", f"{line}\n.ends rxfe")
    with pytest.raises(NoiseSourceError, match=said):
        noise_sources.flatten(text)


def test_missing_and_garbled_netlists_stop(tmp_path):
    with pytest.raises(rx.RxError, match="can't read"):
        rx.read_block(tmp_path / "none.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(schematic().replace(".ends rxfe", ""))
    with pytest.raises(NoiseSourceError, match="no .ends"):
        rx.read_block(garbled)
    other = tmp_path / "other.spice"
    other.write_text(schematic().replace(".subckt rxfe", ".subckt rxfe2").replace(".ends rxfe", ".ends rxfe2"))
    with pytest.raises(NoiseSourceError, match="no subcircuit rxfe"):
        rx.read_block(other)


def test_a_missing_lo_switch_stops():
    text = schematic().replace("XMSQN_1 OUTQ LOQN XQN", "XMSQN_1 OUTQ VDD XQN")
    with pytest.raises(NoiseSourceError, match="LOQN"):
        noise_sources.classify(noise_sources.flatten(text))


# INSERTION
def test_every_noisy_device_gets_its_source():
    block = noise_sources.classify(noise_sources.flatten(schematic()))
    text = noise_sources.insert(block, densities_of(block))
    assert len(re.findall(r"(?m)^GNS__", text)) == len(re.findall(r"(?m)^VNC__", text)) == 62
    assert len(re.findall(r"(?m)^VNS__", text)) == 4
    assert "GNS__XLNTA__XMN1_1 OUTI VSS XLNTA__XMN1_1__NC 0 1" in text
    assert "VNC__XLNTA__XMN1_1 XLNTA__XMN1_1__NC 0 dc 0 trrandom(2 1e-11 0 " in text
    assert "GNS__XBASEBAND__XMCGIP_1 IOUTP XIP XBASEBAND__XMCGIP_1__NC 0 1" in text
    assert "VNS__XBASEBAND__XMSIP_1 OUTI XBASEBAND__XMSIP_1__NS dc 0 trrandom(2 1e-11 0 " in text
    assert "XBASEBAND__XMSIP_1 XBASEBAND__XMSIP_1__NS LOIP XIP VSS sg13_lv_nmos" in text
    noise_sources.verify(text)


@pytest.mark.parametrize("change, said", [
    (lambda text: re.sub(r"(?m)^GNS__XBASEBAND__XMBIP_1 .*\n", "", text), "XBASEBAND__XMBIP_1 has noise sources VNC"),
    (lambda text: re.sub(r"(?m)^VNS__XBASEBAND__XMSQP_1 .*\n", "", text), "XBASEBAND__XMSQP_1"),
    (lambda text: text.replace("GNS__XBASEBAND__XRLIN_2 XBASEBAND__RLIN_1 XBASEBAND__RLIN_2", "GNS__XBASEBAND__XRLIN_2 XBASEBAND__RLIN_1 VSS"), "XBASEBAND__XRLIN_2 is not across"),
    (lambda text: text.replace("GNS__XBASEBAND__XRLIN_3 XBASEBAND__RLIN_2 XBASEBAND__RLIN_3 XBASEBAND__XRLIN_3__NC 0 1", "GNS__XBASEBAND__XRLIN_3 XBASEBAND__RLIN_2 XBASEBAND__RLIN_3 XBASEBAND__XRLIN_3__NC 0 2"),
     "XBASEBAND__XRLIN_3 is not a unit transconductance"),
    (lambda text: text.replace(".ends rxfe", "VNC__XGHOST A 0 dc 0 trrandom(2 1e-11 0 1e-6 0)\n.ends rxfe"), "xghost"),
    (lambda text: re.sub(r"(?m)^(GNS__XBIAS__XMR2_1 .*)$", r"\1\n\1", text), "XBIAS__XMR2_1 has noise sources GNS, GNS, VNC"),
])
def test_verify_refuses_a_wrong_copy(change, said):
    block = noise_sources.classify(noise_sources.flatten(schematic()))
    text = change(noise_sources.insert(block, densities_of(block)))
    with pytest.raises(NoiseSourceError, match=said):
        noise_sources.verify(text)


def test_every_source_draws_beside_the_others(tmp_path):
    # A trrandom current source froze at its first values beside a trrandom voltage source, which is why
    # currents come from a voltage and a unit transconductance. Each source here must change every 10 ps.
    deck = "\n".join([
        "source forms", ".option seed=1", "VNS a 0 dc 0 " + noise_sources.source_function(2e-11), "Ra a 0 1",
        "GNS 0 b c 0 1", "VNC c 0 dc 0 " + noise_sources.source_function(2e-11), "Rb b 0 1",
        ".tran 5p 20n 0 5p", ".control", "run", "wrdata record.dat v(a) v(b)", ".endc", ".end", ""])
    spice.run(deck, tmp_path, "forms")
    rows = np.loadtxt(tmp_path / "record.dat")
    for column in (1, 3):
        values = rows[:, column]
        assert len(np.unique(values)) > 1500
        # Density 2e-11 at 10 ps is a sigma of 1
        assert np.std(values) == pytest.approx(1.0, abs=0.06)


def test_a_device_without_density_stops():
    block = noise_sources.classify(noise_sources.flatten(schematic()))
    densities = densities_of(block)
    del densities["XBIAS__XRS_1"]
    with pytest.raises(NoiseSourceError, match="XBIAS__XRS_1 has no density"):
        noise_sources.insert(block, densities)


# SIZE OF A SOURCE
def test_sigma_by_hand():
    # A staircase of variance s^2 held for T has a one-sided density 2 s^2 T at low frequency
    assert noise_sources.sigma(1e-18, 10e-12) == pytest.approx(math.sqrt(1e-18 / 20e-12), rel=1e-12)
    assert noise_sources.source_function(8e-19) == "trrandom(2 1e-11 0 2.000000e-04 0)"
    assert noise_sources.source_function(8e-19, "trnoise") == "trnoise(2.000000e-04 1e-11 0 0)"
    with pytest.raises(NoiseSourceError):
        noise_sources.source_function(1e-18, "pink")


def test_sizing_of_a_resistor_and_the_source_by_hand(tmp_path):
    corner = spice.corner("tt")
    text = (".subckt rxfe RFIN LOIP LOIN LOQP LOQN VDD VSS\n"
            "XM1 A LOIP B VSS sg13_lv_nmos w=10u l=0.13u ng=2\nXM2 A LOIN C VSS sg13_lv_nmos w=10u l=0.13u ng=2\n"
            "XM3 D LOQP E VSS sg13_lv_nmos w=10u l=0.13u ng=2\nXM4 D LOQN F VSS sg13_lv_nmos w=10u l=0.13u ng=2\n"
            "R1 RFIN VSS 1k\n.ends rxfe\n")
    block = noise_sources.classify(noise_sources.flatten(text))
    voltages = {net: 0.3 for net in "ABCDEF"} | {"RFIN": 0.0, "VSS": 0.0, "LOIP": 0.0, "LOIN": 1.2, "LOQP": 0.0, "LOQN": 1.2}
    header = rx.corner_header(corner, tmp_path)
    deck = noise_sources.sizing_deck(block, voltages, f".include {header}", corner.vdd, temperature=corner.temp)
    densities, source = noise_sources.read_densities(spice.run(deck, tmp_path, "sizing"), block)
    kelvin = corner.temp + 273.15
    assert densities["R1"] == pytest.approx(4 * noise_sources.BOLTZMANN * kelvin / 1e3, rel=1e-3, abs=0)
    assert source == pytest.approx(4 * noise_sources.BOLTZMANN * 290 * 50, rel=1e-3, abs=0)
    # Switches are sized on, whatever their LO at t = 0: near 4kT/gds of a 10 um device at 0.3 V
    on, off = densities["XM1"], densities["XM2"]
    assert on == pytest.approx(off, rel=1e-6, abs=0)
    assert 4 * noise_sources.BOLTZMANN * kelvin * 100 < on < 4 * noise_sources.BOLTZMANN * kelvin * 1000


@pytest.mark.parametrize("edit, message", [
    (lambda log: log.replace("density_1 = 2e-20\n", ""), "no density for XM2 .density_1 = None"),
    (lambda log: log.replace("density_1 = 2e-20", "density_1 = 0"), "no density for XM2 .density_1 = 0"),
    (lambda log: log.replace("density_source = 8e-19\n", ""), "no density for the source resistance"),
    (lambda log: log.replace("density_source = 8e-19", "density_source = -8e-19"), "no density for the source resistance")])
def test_missing_or_empty_density_fails(edit, message):
    text = (".subckt rxfe RFIN LOIP LOIN LOQP LOQN VDD VSS\n"
            "XM1 A LOIP B VSS sg13_lv_nmos w=10u l=0.13u ng=2\nXM2 A LOIN C VSS sg13_lv_nmos w=10u l=0.13u ng=2\n"
            "XM3 D LOQP E VSS sg13_lv_nmos w=10u l=0.13u ng=2\nXM4 D LOQN F VSS sg13_lv_nmos w=10u l=0.13u ng=2\n"
            ".ends rxfe\n")
    block = noise_sources.classify(noise_sources.flatten(text))
    log = "density_0 = 1e-20\ndensity_1 = 2e-20\ndensity_2 = 3e-20\ndensity_3 = 4e-20\ndensity_source = 8e-19\n"
    densities, source = noise_sources.read_densities(log, block)
    assert (densities, source) == ({"XM1": 1e-20, "XM2": 2e-20, "XM3": 3e-20, "XM4": 4e-20}, 8e-19)
    with pytest.raises(NoiseSourceError, match=message):
        noise_sources.read_densities(edit(log), block)
