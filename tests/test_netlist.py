import re
from pathlib import Path

import pytest

from lulgm import design, netlist, noise_sources, reader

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


def summed(found):
    """Each MOS device by its instance group, model, nodes and L, with its W in um and fingers summed over its units."""
    totals = {}
    for name, model, nodes, params, _ in found:
        if model.startswith("sg13_lv_"):
            size = dict(params)
            key = (name.rsplit("_", 1)[0], model, nodes, size["l"])
            width, fingers = totals.get(key, (0.0, 0))
            totals[key] = (width + reader.number(size["w"]) * 1e6, fingers + int(size["ng"]))
    return {key: (round(width, 6), fingers) for key, (width, fingers) in totals.items()}


def test_the_small_drive_mend_moved_only_c1_and_cm(tmp_path):
    path = tmp_path / "rxfe.spice"
    netlist.write_netlist(design.load(CASES / "rxfe_f294dfc.toml"), path)
    before, after = devices(path.read_text()), devices((ROOT / "netlist/rxfe.spice").read_text())

    def group(found, name):
        return [device for device in found if re.match(rf"XC{name}[IQ]", device[0])]

    def passives(found):
        return [d for d in found if not d[1].startswith("sg13_lv_") and not re.match("XC(1|M)[IQ]", d[0])]

    assert len(group(before, "1")) == 20 and len(group(after, "1")) == 40
    assert len(group(before, "M")) == 80 and len(group(after, "M")) == 60
    assert passives(before) == passives(after)
    # The matched bias devices have since been split into units, so the MOS are compared device by device in total
    assert summed(before) == summed(after)


def test_only_the_matched_bias_devices_are_split():
    found = devices((ROOT / "netlist/rxfe.spice").read_text())
    mos = [(name, dict(params)) for name, model, _, params, _ in found if model.startswith("sg13_lv_")]
    units = {name: (size["w"], size["ng"]) for name, size in mos if re.fullmatch(r"XMR[1-4S]_\d+", name)}
    assert units == {"XMR1_1": ("20u", "4"), **{f"XMR2_{k}": ("20u", "4") for k in range(1, 5)},
                     **{f"X{device}_{k}": ("8u", "2") for device in ("MR3", "MR4", "MRS") for k in (1, 2)}}
    totals = {key[0]: total for key, total in summed(found).items()}
    assert {name: totals[name] for name in ("XMR1", "XMR2", "XMR3", "XMR4", "XMRS", "XMRF")} == {
        "XMR1": (20, 4), "XMR2": (80, 16), "XMR3": (16, 4), "XMR4": (16, 4), "XMRS": (16, 4), "XMRF": (28, 7)}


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
