import re
from pathlib import Path

import klayout.db as db
import pytest

from lulgm.layout import guard_ring
from lulgm.layout.bias import EXPECTED, PORTS, build_bias, devices
from lulgm.layout.export import write_gds
from lulgm.layout.netlist import LayoutError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "rxfe.spice"


def bias_text():
    text = NETLIST.read_text()
    return text[text.index(".subckt bias "):text.index(".ends bias")] + ".ends bias\n"


def edited(tmp_path, old, new):
    text = bias_text()
    assert old in text
    path = tmp_path / "bias.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    design, rows, box = build_bias(NETLIST, folder / "templates.json")
    gds = folder / "bias.gds"
    write_gds(design, gds)
    return design, rows, box, gds


# NETLIST

def test_sizes_come_from_the_netlist(tmp_path):
    named = devices(edited(tmp_path, "XMSU1_1 SX VSS VDD VDD sg13_lv_pmos w=0.3u l=20u",
                           "XMSU1_1 SX VSS VDD VDD sg13_lv_pmos w=0.5u l=18u"))
    assert named["XMSU1_1"].params["w"] == pytest.approx(0.5e-6)
    assert named["XMSU1_1"].params["l"] == pytest.approx(18e-6)
    assert set(named) == set(EXPECTED)


@pytest.mark.parametrize("old, new, message", [
    ("XMBD_1 VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1\n",
     "XMBD_1 VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1\nXMEXTRA_1 VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u\n",
     "XMEXTRA_1: not a device of the bias layout"),
    ("XMRL_1 VCMR VCMR VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1\n", "", "bias in .* lacks XMRL_1"),
    ("XMR2_4 P1 VBR NS VSS sg13_lv_nmos w=20u l=1u ng=4\n", "", "bias in .* lacks XMR2_4"),
    ("XMR4_1 VBR P1 VDD VDD", "XMR4_1 VBN P1 VDD VDD",
     "XMR4_1: expected sg13_lv_pmos VBR P1 VDD VDD, got sg13_lv_pmos VBN P1 VDD VDD"),
    ("XRS_1 NS VSS VSS rppd", "XRS_1 NS VSS VSS rsil", "XRS_1: expected rppd NS VSS VSS, got rsil NS VSS VSS"),
    (".subckt bias VBP VBN VCG VDD VSS", ".subckt bias VBP VBN VDD VSS", "bias in .* lacks the ports VCG"),
])
def test_a_wrong_or_missing_device_is_named(tmp_path, old, new, message):
    with pytest.raises(LayoutError, match=message):
        devices(edited(tmp_path, old, new))


# DRAWN CELL

def test_generator_prints_each_row(drawn):
    _, rows, _, _ = drawn
    assert rows == {"reference": "D XMR2_1 XMR2_2 XMR1_1 XMR2_3 XMR2_4 D".split(),
                    "nmos": "XMSU2_1 XMSU3_1 XMBD_1 XMBF_1 XMRC_1 XMRL_1 XRS_1".split(),
                    "mirror": "D XMRS_1 XMR3_1 XMR4_1 XMRF_1 XMR4_2 XMR3_2 XMRS_2 D".split(),
                    "pmos": "XMSU1_1 XMPB_1".split()}


@pytest.mark.parametrize("row", ["reference", "mirror"])
def test_matched_devices_share_one_centroid(drawn, row):
    design, rows, _, _ = drawn
    named = devices(NETLIST)
    placed = {instance.name: instance for instance in design.instances.values()}
    order = rows[row]
    assert order[0] == order[-1] == "D" and "D" not in order[1:-1]
    moments = {}
    for name in order[1:-1]:
        fingers = named[name].params["ng"]
        x = placed[name].bbox[:, 0].mean()
        device = name.rsplit("_", 1)[0]
        moment, weight = moments.get(device, (0.0, 0))
        moments[device] = (moment + fingers * x, weight + fingers)
    centres = {device: moment / weight for device, (moment, weight) in moments.items()}
    assert len(centres) == {"reference": 2, "mirror": 4}[row]
    assert max(centres.values()) - min(centres.values()) <= 10, centres


def test_every_device_is_its_own_pcell(drawn):
    design, _, _, _ = drawn
    names = [instance.name for instance in design.instances.values() if instance.cellname in ("nmos", "pmos", "rppd")]
    assert sorted(name for name in names if not name.startswith("XDUMMY")) == sorted(EXPECTED)
    assert len([name for name in names if name.startswith("XDUMMY")]) == 4


def test_no_two_devices_share_an_activ_region(drawn):
    design, _, _, gds = drawn
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    gates = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    placed = [instance for instance in design.instances.values() if instance.cellname in ("nmos", "pmos")]
    assert len(placed) == 20 + 4
    assert activ.interacting(gates).count() == len(placed)


def test_gds_labels_every_port_on_metal(drawn):
    _, _, _, gds = drawn
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text() and info.layer in (8, 10, 30):
                found.add(shape.text.string)
    assert found >= set(PORTS)


def test_drawn_cell_passes_the_guard_ring_rule(drawn):
    _, _, _, gds = drawn
    name, failures, summary = guard_ring.check(gds)
    assert name == "bias"
    assert failures == [], failures
    assert re.search(r"\d+ nmos .* \d+ pmos", summary), summary
