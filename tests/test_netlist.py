import re
from pathlib import Path

import pytest

from lulgm import design, netlist, noise_sources

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
# Instances of the cells that the hierarchy added, whose names prefix their devices and inner nets when flattened
ADDED = ("XBASEBAND", "XBIAS", "XCAPACITORS")


def devices(text):
    """(name, model, nodes, parameters) of every device of rxfe flattened, with the added cells' prefixes taken off."""
    prefix = re.compile(rf"(?i)^(?:([A-Z]){noise_sources.JOIN})?(?:{'|'.join(ADDED)}){noise_sources.JOIN}")

    def plain(name):
        return prefix.sub(lambda match: match[1] or "", name)

    block = noise_sources.flatten(text)
    return sorted((plain(device.name), device.model.lower(), tuple(plain(node) for node in device.nodes),
                   tuple(sorted(device.params.items())), device.value) for device in block.devices)


def test_flattened_cells_hold_the_flat_netlists_devices(tmp_path):
    path = tmp_path / "rxfe.spice"
    netlist.write_netlist(design.load(CASES / "rxfe_f294dfc.toml"), path)
    found, before = devices(path.read_text()), devices((CASES / "rxfe_flat_f294dfc.spice").read_text())
    assert len(found) == len(before) == 169
    assert found == before


def test_the_small_drive_mend_moved_only_c1_and_cm(tmp_path):
    path = tmp_path / "rxfe.spice"
    netlist.write_netlist(design.load(CASES / "rxfe_f294dfc.toml"), path)
    before, after = devices(path.read_text()), devices((ROOT / "netlist/rxfe.spice").read_text())

    def group(found, name):
        return [device for device in found if re.match(rf"XC{name}[IQ]", device[0])]

    assert len(group(before, "1")) == 20 and len(group(after, "1")) == 40
    assert len(group(before, "M")) == 80 and len(group(after, "M")) == 60
    assert [d for d in before if not re.match("XC(1|M)[IQ]", d[0])] == \
        [d for d in after if not re.match("XC(1|M)[IQ]", d[0])]


def test_a_moved_device_is_seen(tmp_path):
    # One switch's drain on the other LNTA output
    text = (ROOT / "netlist/rxfe.spice").read_text().replace("XMSIP_1 OUTI LOIP", "XMSIP_1 OUTQ LOIP")
    assert devices(text) != devices((CASES / "rxfe_flat_f294dfc.spice").read_text())


def test_every_cell_is_a_subcircuit_of_the_netlist():
    text = (ROOT / "netlist/rxfe.spice").read_text()
    assert re.findall(r"(?m)^\.subckt (\w+)", text) == ["lnta_pair", "baseband", "bias", "capacitor_arrays", "rxfe"]
    calls = re.findall(r"(?m)^(X[A-Z]+) .* (\w+)$", text.split(".subckt rxfe")[1])
    assert [call for call in calls if call[1] not in ("rppd", "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")] == [
        ("XLNTA", "lnta_pair"), ("XBASEBAND", "baseband"), ("XBIAS", "bias"), ("XCAPACITORS", "capacitor_arrays")]
    # No own subcircuit carries a multiplier
    assert not re.search(r"(?m)^X\w+ .*\b(lnta_pair|baseband|bias|capacitor_arrays)\b.*\bm=", text)
