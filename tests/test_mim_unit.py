import re
from pathlib import Path

import pytest

from lulgm import pex, reader

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "mim_unit"
UNIT = 0.6e-12
# A tenth of the unit, far under the doubled plate that the kit's extraction once reported
LIMIT = 0.1 * UNIT
GROUNDS = {"0", "vss", "sub!", "gnd", "vss|sub!"}


def draw_unit(gds, wire_layer):
    """One cmim unit of 20 x 20 um with a wire on wire_layer under its middle, and a tap for VSS."""
    from lulgm.layout import kit

    db = kit.load_library()
    layout = kit.new_layout()
    top = layout.create_cell(CELL)
    unit = layout.create_cell("cmim", "SG13_dev", {"w": "20u", "l": "20u"})
    tap = layout.create_cell("ptap1", "SG13_dev", {})
    assert unit is not None and tap is not None, "the kit's PCell library SG13_dev did not load"
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(-4000, -4000)))
    number = {"Metal1": 8, "Metal2": 10}[wire_layer]
    top.shapes(layout.layer(number, 0)).insert(db.Box(-3000, 9500, 23000, 10500))
    for name, layer, x, y in [("TOP", 126, 10000, 10000), ("BOTTOM", 67, 20300, 10000),
                              ("WIRE", number, -2500, 10000), ("VSS", 8, -3610, -3610)]:
        top.shapes(layout.layer(layer, 25)).insert(db.Text(name, db.Trans(x, y)))
    layout.write(str(gds))


def plate_parasitics(text, plate="TOP"):
    """Capacitance from plate to ground and to every other net, summed, skipping the cmim device itself."""
    found, _ = reader.read(text, "the extracted netlist")
    circuit = found[CELL.lower()]
    sums = {}
    for element in circuit.elements:
        if element.letter != "C":
            continue
        nodes = [node.lower() for node in element.nodes[:2]]
        if plate.lower() not in nodes:
            continue
        other = nodes[1] if nodes[0] == plate.lower() else nodes[0]
        key = "ground" if other in GROUNDS else other
        sums[key] = sums.get(key, 0.0) + reader.number(element.value)
    return sums


def over_limit(sums):
    return {net: value for net, value in sums.items() if value >= LIMIT}


@pytest.mark.parametrize("wire_layer", ["Metal1", "Metal2"])
def test_extracted_mim_top_plate_is_not_counted_twice(tmp_path, wire_layer):
    assert pex.KPEX.exists(), f"kpex is not installed at {pex.KPEX}: run scripts/setup-kpex"
    gds = tmp_path / f"{CELL}.gds"
    draw_unit(gds, wire_layer)
    # The raw kpex netlist, as pex.extract runs it, since its cleaning refuses the wire's port on no device
    flat = tmp_path / f"{CELL}_flat.gds"
    raw = tmp_path / f"{CELL}_kpex.spice"
    pex.flatten(gds, CELL, flat)
    pex.run_kpex(flat, CELL, tmp_path / "kpex", raw)
    text = raw.read_text()
    assert len(re.findall(r"(?mi)^X\S* TOP BOTTOM .*cap_cmim", text)) == 1, text
    sums = plate_parasitics(text)
    print(f"{wire_layer}: " + ", ".join(f"TOP-{net} {value * 1e15:.3f} fF" for net, value in sums.items()))
    assert sums.get("wire", 0.0) < LIMIT
    assert not over_limit(sums), f"top plate parasitics near the unit's {UNIT * 1e12:g} pF: {sums}"


def test_doubled_plate_capacitance_is_caught():
    sums = plate_parasitics((CASES / "pex_mim_doubled.spice").read_text())
    assert over_limit(sums) == {"ground": pytest.approx(0.6e-12)}
