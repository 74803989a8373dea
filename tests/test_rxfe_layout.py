import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from lulgm.layout import guard_ring, kit
from lulgm.layout.baseband import build_baseband
from lulgm.layout.bias import build_bias
from lulgm.layout.capacitor_arrays import build_capacitor_arrays
from lulgm.layout.export import write_gds
from lulgm.layout.lnta_pair import build_lnta_pair
from lulgm.layout.netlist import LayoutError
from lulgm.layout.rxfe import PORTS, SPACE, Board, build_rxfe, write_rxfe

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "rxfe.spice"
BUILDERS = {"lnta_pair": build_lnta_pair, "baseband": build_baseband, "bias": build_bias,
            "capacitor_arrays": build_capacitor_arrays}


def edited(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "rxfe.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    for name, build in BUILDERS.items():
        design = build(NETLIST, folder / "templates.json")[0]
        write_gds(design, folder / f"{name}.gds")
    return folder


@pytest.fixture(scope="module")
def drawn(cells):
    gds = cells / "rxfe.gds"
    box, summary = write_rxfe(NETLIST, cells / "templates.json", cells, gds)
    layout = db.Layout()
    layout.read(str(gds))
    return layout, box, summary, gds


def labels(layout):
    top = layout.top_cell()
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((info.layer, shape.text.x, shape.text.y))
    return found


# FLOORPLAN

def test_every_port_is_labelled_on_metal_at_its_edge(drawn):
    layout, box, _, _ = drawn
    found = labels(layout)
    assert sorted(found) == sorted(PORTS)
    metals = {8, 10, 30, 50, 67, 126}
    assert all(layer in metals for places in found.values() for layer, _, _ in places)
    (_, x, y), = found["RFIN"]
    assert y - box.bottom < 1000
    for port in ("IOUTP", "IOUTN", "QOUTP", "QOUTN"):
        (_, x, y), = found[port]
        assert box.top - y < 1000, port
    for port in ("LOIP", "LOIN"):
        (_, x, y), = found[port]
        assert x - box.left < 1000, port
    for port in ("LOQP", "LOQN"):
        (_, x, y), = found[port]
        assert box.right - x < 1000, port


def test_lo_wires_cross_rfin_instead_of_running_beside_it(drawn):
    layout, *_ = drawn
    top = layout.top_cell()
    wires = {}
    for name, places in labels(layout).items():
        for layer, x, y in places:
            region = db.Region(top.shapes(layout.layer(layer, 0))).merged()
            wires[name] = next(polygon.bbox() for polygon in region.each() if polygon.inside(db.Point(x, y)))
    rfin = wires["RFIN"]
    assert rfin.height() > rfin.width()
    for port in ("LOIP", "LOIN", "LOQP", "LOQN"):
        assert wires[port].width() > 10 * wires[port].height(), port


def test_area_is_under_the_stretch_row(drawn):
    _, box, summary, _ = drawn
    area = box.width() * box.height() / 1e6
    assert 60000 < area < 80000
    arrays = summary["capacitor_arrays"]
    assert arrays.width() * arrays.height() / 1e6 > 0.9 * area


def test_lnta_pair_and_the_switches_lie_below_the_first_c1_plate(drawn, cells):
    _, _, summary, _ = drawn
    _, _, _, geometry = build_capacitor_arrays(NETLIST, cells / "templates.json")
    first_c1 = min(low for group, _, low in geometry["rows"] if group == "C1") + summary["capacitor_arrays"].bottom
    assert summary["lnta_pair"].top < first_c1
    # The switches and their LO tracks fill the lowest 9 um of the baseband row
    assert summary["baseband"].bottom + 9000 < first_c1


def test_guard_rings_hold_on_the_top_cell(drawn, capsys):
    *_, gds = drawn
    assert guard_ring.main([str(gds)]) == 0
    assert "rxfe" in capsys.readouterr().out


# REFUSALS

def test_missing_cell_is_named(cells, tmp_path):
    for name in BUILDERS:
        if name != "bias":
            shutil.copy(cells / f"{name}.gds", tmp_path / f"{name}.gds")
    with pytest.raises(LayoutError, match="no layout of bias at .*bias.gds; draw it first"):
        build_rxfe(NETLIST, cells / "templates.json", tmp_path)


def test_gds_of_another_cell_is_refused(cells, tmp_path):
    for name in BUILDERS:
        shutil.copy(cells / f"{name}.gds", tmp_path / f"{name}.gds")
    shutil.copy(cells / "lnta_pair.gds", tmp_path / "bias.gds")
    with pytest.raises(LayoutError, match="bias.gds holds lnta_pair; expected bias alone"):
        build_rxfe(NETLIST, cells / "templates.json", tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("XRBQ_1 VBP PGQ VSS rppd", "XRBQ_1 VBP PGI VSS rppd", "XRBQ_1 joins VBP and PGI; expected VBP and PGQ"),
    ("XRDC_1 RFIN VSS VSS rppd w=0.5u l=40u\n", "", "rxfe holds the resistors XRBI_1 XRBQ_1; expected"),
    ("XBIAS VBP VBN VCG VDD VSS bias\n", "", "places no bias"),
    (".subckt rxfe RFIN LOIP", ".subckt rxfe RF LOIP", "lacks the ports RFIN"),
])
def test_wrong_top_netlist_is_refused(cells, tmp_path, old, new, message):
    with pytest.raises(LayoutError, match=message):
        build_rxfe(edited(tmp_path, old, new), cells / "templates.json", cells)


def test_cell_without_a_port_label_is_named(cells, tmp_path):
    for name in BUILDERS:
        shutil.copy(cells / f"{name}.gds", tmp_path / f"{name}.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "bias.gds"))
    texts = layout.top_cell().shapes(layout.layer(10, 25))
    for shape in list(texts.each()):
        if shape.is_text() and shape.text.string == "VBP":
            texts.erase(shape)
    layout.write(str(tmp_path / "bias.gds"))
    with pytest.raises(LayoutError, match="bias has no Metal2 track labelled VBP"):
        build_rxfe(NETLIST, cells / "templates.json", tmp_path)


# SPACING

@pytest.mark.parametrize("gap, passes", [(SPACE, True), (SPACE - 5, False)])
def test_wire_of_another_net_keeps_its_space(gap, passes):
    kit.load_library()
    layout = kit.new_layout()
    board = Board(db, layout, layout.create_cell("probe"))
    board.draw("Metal3", db.Box(0, 0, 300, 10000), "A")
    board.draw("Metal3", db.Box(0, 10000 + SPACE, 300, 20000), "A")
    if passes:
        board.draw("Metal3", db.Box(300 + gap, 0, 600 + gap, 10000), "B")
    else:
        with pytest.raises(LayoutError, match=re.escape(f"B: Metal3 at (0.{300 + gap}, 0; ")):
            board.draw("Metal3", db.Box(300 + gap, 0, 600 + gap, 10000), "B")
