import re
from pathlib import Path

import pytest

from lulgm import pex, reader, spice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def operating_point(folder, netlist, circuit, probes):
    """Named probes, {name: expression}, of an operating point of the circuit around the netlist."""
    deck = "\n".join(["* operating point", *spice.models(spice.corner("tt")), f".include {netlist}", *circuit,
                      ".control", "op", *(f"let {name} = {expression}" for name, expression in probes.items()),
                      f"print {' '.join(probes)}", ".endc", ".end"])
    found = spice.values(spice.run(deck, folder, "op"))
    missing = [name for name in probes if name not in found]
    assert not missing, f"the operating point printed no {missing}"
    return {name: found[name] for name in probes}


# CLEANING

def test_clean_strips_trailing_r_and_orders_ports(tmp_path):
    text, farads = pex.clean((CASES / "pex_trailing_r.spice").read_text(), "inv", ["IN", "OUT", "VDD", "VSS"])
    lines = text.splitlines()
    assert lines[0] == ".subckt inv IN OUT VDD VSS"
    assert "R1 net_I7 VDD 12.5" in lines
    assert not re.search(r"\d[Rr]\b", text)
    assert "ptap1" not in text and "ntap1" not in text and "sub!" not in text and "$" not in text
    assert "X3 OUT IN VSS VSS sg13_lv_nmos" in text
    assert "X4 OUT IN net_I7 VDD sg13_lv_pmos" in text
    assert "C3 OUT VSS 0.3f" in lines
    assert farads == pytest.approx(0.3623e-15, rel=1e-3, abs=0)

    netlist = tmp_path / "inv.spice"
    netlist.write_text(text)
    values = operating_point(tmp_path, netlist, ["X1 in out vdd 0 inv", "Vdd vdd 0 1.2", "Vin in 0 0.6"],
                             {"out": "v(out)"})
    assert 0 < values["out"] < 1.2


@pytest.mark.parametrize("case, message", [
    ("pex_other_cell.spice", "no subcircuit inv"),
    ("pex_truncated.spice", "needs two nodes and a value"),
    ("pex_garbled.spice", "unreadable value"),
])
def test_clean_refuses(case, message):
    with pytest.raises(pex.PexError, match=message):
        pex.clean((CASES / case).read_text(), "inv", ["IN", "OUT", "VDD", "VSS"])


@pytest.mark.parametrize("case, ports, message", [
    ("pex_tap_joins_ports.spice", ["IN", "OUT", "VDD", "VSS"], "ptap1 X\\$1 joins ports"),
    ("pex_merged_labels.spice", ["IN", "OUT", "VDD", "VSS", "EN"], "ports IN EN are one net in the layout"),
    ("pex_extra_port.spice", ["IN", "OUT", "VDD", "VSS"], "extracted ports BIAS are not in the schematic"),
    ("pex_floating_substrate.spice", ["IN", "OUT", "VDD", "VSS"], "the substrate reaches no ptap1"),
    ("pex_unflattened.spice", ["IN", "OUT", "VDD", "VSS"], "a subcircuit of the layout: flatten it first"),
])
def test_clean_refuses_a_netlist_that_differs_from_the_schematic(case, ports, message):
    with pytest.raises(pex.PexError, match=message):
        pex.clean((CASES / case).read_text(), "inv", ports)


@pytest.mark.parametrize("script, message", [
    ("exit 3", "kpex failed on inv \\(exit 3\\)"),
    ("exit 0", "kpex wrote no netlist"),
    ('while [ "$1" != --out-netlist ]; do shift; done; : > "$2"', "kpex wrote no netlist"),
])
def test_failed_or_empty_kpex_run_is_refused(tmp_path, monkeypatch, script, message):
    fake = tmp_path / "kpex"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setattr(pex, "KPEX", fake)
    with pytest.raises(pex.PexError, match=message):
        pex.run_kpex(tmp_path / "inv.gds", "inv", tmp_path / "run", tmp_path / "inv_kpex.spice")


def test_clean_refuses_missing_port():
    with pytest.raises(pex.PexError, match="ports EN missing"):
        pex.clean((CASES / "pex_trailing_r.spice").read_text(), "inv", ["IN", "OUT", "VDD", "VSS", "EN"])


# EXTRACTION OF A DRAWN NMOS

def draw_nmos(gds, cell):
    from lulgm.layout import kit

    db = kit.load_library()

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(cell)
    fet = layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "0.13u", "ng": "2"})
    tap = layout.create_cell("ptap1", "SG13_dev", {})
    assert fet is not None and tap is not None, "the kit's PCell library SG13_dev did not load"
    top.insert(db.CellInstArray(fet.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(-2000, 0)))
    metal1, poly, contact, label = (layout.layer(8, 0), layout.layer(5, 0),
                                    layout.layer(6, 0), layout.layer(8, 25))

    def boxes(layer):
        return sorted((item.shape().bbox().transformed(item.trans()) for item in fet.begin_shapes_rec(layer)),
                      key=lambda box: box.left)

    strips, fingers = boxes(metal1), boxes(poly)
    sources, drains = strips[0::2], strips[1::2]
    above = max(finger.top for finger in fingers)

    # Gate bar with its contact
    top.shapes(poly).insert(db.Box(-700, above - 10, fingers[-1].right, above + 300))
    top.shapes(contact).insert(db.Box(-600, above + 60, -440, above + 220))
    top.shapes(metal1).insert(db.Box(-650, above + 10, -390, above + 270))

    # Sources below, drains above
    for strip in sources:
        top.shapes(metal1).insert(db.Box(strip.left, -500, strip.right, strip.bottom + 10))
    top.shapes(metal1).insert(db.Box(sources[0].left, -700, sources[-1].right, -500))
    for strip in drains:
        top.shapes(metal1).insert(db.Box(strip.left, strip.top - 10, strip.right, above + 700))
    top.shapes(metal1).insert(db.Box(drains[0].left, above + 700, drains[-1].right, above + 900))

    for name, x, y in [("D", drains[0].center().x, above + 800), ("S", sources[0].center().x, -600),
                       ("G", -520, above + 140), ("B", -1610, 390)]:
        top.shapes(label).insert(db.Text(name, db.Trans(x, y)))
    layout.write(str(gds))


def test_kpex_extracts_drawn_nmos(tmp_path):
    assert pex.KPEX.exists(), f"kpex is not installed at {pex.KPEX}: run scripts/setup-kpex"
    gds = tmp_path / "pex_nmos.gds"
    schematic = tmp_path / "pex_nmos_schematic.spice"
    draw_nmos(gds, "pex_nmos")
    schematic.write_text(".subckt pex_nmos D G S B\nXM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=2\n.ends pex_nmos\n")

    netlist, farads = pex.extract("pex_nmos", gds, schematic, tmp_path / "pex")
    text = netlist.read_text()
    assert ".subckt pex_nmos D G S B" in text
    assert len(re.findall(r"(?m)^X\d+ .* sg13_lv_nmos w=2e-06 l=1.3e-07 ng=2 .*pre_layout=0$", text)) == 1
    fingers = (tmp_path / "pex" / "pex_nmos_fingers.spice").read_text()
    assert len(re.findall(r"(?m)^X\d+ .* sg13_lv_nmos w=1e-06 l=1.3e-07 .*pre_layout=0$", fingers)) == 2
    assert 0.1e-15 < farads < 10e-15

    values = operating_point(tmp_path, netlist, ["X1 d g 0 0 pex_nmos", "Vd d 0 0.6", "Vg g 0 0.8"],
                             {"drain": "i(Vd)"})
    assert 20e-6 < -values["drain"] < 2e-3


# MERGED FINGERS

def finger(name, nodes, l=1.3e-7, areas=(1.7e-12, 0.95e-12), perimeters=(10.68e-6, 5.38e-6)):
    return pex.Element(name, nodes.split(), "sg13_lv_nmos", params={
        "w": "5e-06", "l": f"{l:g}", "as": f"{areas[0]:g}", "ad": f"{areas[1]:g}", "ps": f"{perimeters[0]:g}",
        "pd": f"{perimeters[1]:g}"})


def test_two_fingers_merge_into_the_kit_device():
    # The second finger is written drain first on the other side, as kpex does. Summed per net, the
    # areas are the kit's own for w = 10 um and ng = 2: as = 5 um x 2 x 0.34 um, ad = 5 um x 0.38 um.
    elements = [finger("X$1", "D G S B"), finger("X$2", "S G D B", areas=(0.95e-12, 1.7e-12), perimeters=(5.38e-6, 10.68e-6))]
    [(merged, names)] = pex.merge_fingers(elements, {"X$1": 0, "X$2": 0})
    assert names == ["X$1", "X$2"]
    assert merged.nodes == ["D", "G", "S", "B"]
    values = pex.finger_parameters(merged)
    assert values == pytest.approx({"w": 10e-6, "l": 0.13e-6, "ng": 2, "as": 3.4e-12, "ad": 1.9e-12,
                                    "ps": 21.36e-6, "pd": 10.76e-6}, abs=0)


@pytest.mark.parametrize("second, where", [
    (finger("X$2", "D G2 S B"), 0),
    (finger("X$2", "D G S2 B"), 0),
    (finger("X$2", "D G S B", l=2.6e-7), 0),
    (finger("X$2", "D G S B"), 1),
])
def test_fingers_of_other_nets_lengths_or_diffusions_stay_apart(second, where):
    merged = pex.merge_fingers([finger("X$1", "D G S B"), second], {"X$1": 0, "X$2": where})
    assert [names for _, names in merged] == [["X$1"], ["X$2"]]


def test_shorted_dummy_is_dropped():
    merged = pex.merge_fingers([finger("X$1", "VSS VSS VSS VSS"), finger("X$2", "D G S B")], {"X$1": 0, "X$2": 1})
    assert [names for _, names in merged] == [["X$2"]]


def resistor(name, nodes):
    return pex.Element(name, nodes.split(), "rppd", params={"w": "1e-06", "l": "1.35e-05"})


def test_shorted_dummy_resistor_is_dropped():
    # The second keeps its bulk apart from its ends, so it is no dummy
    merged = pex.merge_fingers([resistor("X$1", "VSS VSS VSS"), resistor("X$2", "A A VSS"),
                                resistor("X$3", "VDD A VSS")], {})
    assert [element.name for element, _ in merged] == ["X$2", "X$3"]


def test_finger_without_position_is_refused():
    with pytest.raises(pex.PexError, match="X\\$2 has no position"):
        pex.merge_fingers([finger("X$1", "D G S B"), finger("X$2", "D G S B")], {"X$1": 0})


def test_missing_extraction_database_is_refused(tmp_path):
    with pytest.raises(pex.PexError, match="no extraction database"):
        pex.diffusions(tmp_path / "absent.lvsdb.gz", tmp_path / "absent.gds", "inv")


def extract_drawn(cell, build, tmp_path_factory):
    """The cell drawn from the schematic and extracted. Returns the merged netlist and the one with every finger."""
    from lulgm.layout.export import write_gds

    folder = tmp_path_factory.mktemp(cell)
    design, _, _ = build(ROOT / "netlist" / "rxfe.spice", folder / "templates.json")
    write_gds(design, folder / f"{cell}.gds")
    merged, _ = pex.extract(cell, folder / f"{cell}.gds", ROOT / "netlist" / "rxfe.spice", folder / "pex")
    return merged, folder / "pex" / f"{cell}_fingers.spice"


@pytest.fixture(scope="module")
def lnta_pair_extracted(tmp_path_factory):
    from lulgm.layout.lnta_pair import build_lnta_pair

    return extract_drawn("lnta_pair", build_lnta_pair, tmp_path_factory)


def device_currents(netlist, folder):
    devices = re.findall(r"(?m)^(X\d+) \S+ \S+ \S+ \S+ (sg13_lv_[np]mos) ", netlist.read_text())
    reads = [f"let i_{name.lower()} = @n.x1.{name.lower()}.n{model}[ids]" for name, model in devices]
    deck = "\n".join([
        "* lnta_pair operating point", *spice.models(spice.corner("tt")), f".include {netlist}",
        "X1 GNI GNQ PGI PGQ OUTI OUTQ VDD 0 lnta_pair",
        "VGNI GNI 0 0.44", "VGNQ GNQ 0 0.44", "VPGI PGI 0 0.73", "VPGQ PGQ 0 0.73",
        "VOUTI OUTI 0 0.45", "VOUTQ OUTQ 0 0.45", "VDD VDD 0 1.2",
        ".control", "op", *reads, *(f"print i_{name.lower()}" for name, _ in devices), ".endc", ".end"])
    found = spice.values(spice.run(deck, folder, "op"))
    return {name: found[f"i_{name.lower()}"] for name, _ in devices}


def test_merged_lnta_pair_keeps_each_device_current(lnta_pair_extracted, tmp_path):
    merged, fingers = lnta_pair_extracted
    groups = re.findall(r"(?m)^\* fingers (.*)\n(X\d+) ", merged.read_text())
    schematic = (ROOT / "netlist" / "rxfe.spice").read_text().split(".ends lnta_pair")[0]
    assert len(groups) == len(re.findall(r"(?m)^XM\w+ .* sg13_lv_[np]mos ", schematic))
    whole = device_currents(merged, tmp_path / "merged")
    parts = device_currents(fingers, tmp_path / "fingers")
    for names, device in groups:
        assert abs(whole[device]) > 1e-6
        assert sum(parts[name] for name in names.split()) == pytest.approx(whole[device], rel=0.005), device


@pytest.fixture(scope="module")
def baseband_extracted(tmp_path_factory):
    from lulgm.layout.baseband import build_baseband

    return extract_drawn("baseband", build_baseband, tmp_path_factory)


# Each device group by its model and nets, which the schematic's instance names must agree with
GROUPS = {
    "lnta_pair": {
        "MN1": lambda model, nodes, size: model == "sg13_lv_nmos" and "OUTI" in (nodes[0], nodes[2]),
        "MP1": lambda model, nodes, size: model == "sg13_lv_pmos" and "OUTI" in (nodes[0], nodes[2]),
        "MN2": lambda model, nodes, size: model == "sg13_lv_nmos" and "OUTQ" in (nodes[0], nodes[2]),
        "MP2": lambda model, nodes, size: model == "sg13_lv_pmos" and "OUTQ" in (nodes[0], nodes[2]),
        "RF": lambda model, nodes, size: model == "rppd",
    },
    "baseband": {
        "MS": lambda model, nodes, size: model == "sg13_lv_nmos" and nodes[1].startswith("LO"),
        "MCG": lambda model, nodes, size: model == "sg13_lv_nmos" and nodes[1] == "VCG",
        "MB": lambda model, nodes, size: model == "sg13_lv_nmos" and nodes[1] == "VBN",
        "RL": lambda model, nodes, size: model == "rppd",
    },
    # Its inner nets carry no labels, so sizes in um and the diodes tell its devices apart
    "bias": {
        "MR1": lambda model, nodes, size: model == "sg13_lv_nmos" and size == (20, 1) and nodes[0] == nodes[1],
        "MR2": lambda model, nodes, size: model == "sg13_lv_nmos" and size == (20, 1) and nodes[0] != nodes[1],
        "RS": lambda model, nodes, size: model == "rppd",
        "MR3": lambda model, nodes, size: model == "sg13_lv_pmos" and size == (8, 0.5) and nodes[0] == nodes[1],
        "MR4": lambda model, nodes, size: (model == "sg13_lv_pmos" and size == (8, 0.5)
                                           and nodes[0] not in (nodes[1], "VBN")),
        "MRS": lambda model, nodes, size: model == "sg13_lv_pmos" and size == (8, 0.5) and nodes[0] == "VBN",
        "MSU1": lambda model, nodes, size: model == "sg13_lv_pmos" and size == (0.3, 20),
        "MSU2": lambda model, nodes, size: model == "sg13_lv_nmos" and size == (4, 0.5),
        "MSU3": lambda model, nodes, size: model == "sg13_lv_nmos" and size == (1, 0.5),
        "MBD": lambda model, nodes, size: model == "sg13_lv_nmos" and size == (2, 2),
        "MBF": lambda model, nodes, size: model == "sg13_lv_nmos" and size == (3.1, 2),
        "MPB": lambda model, nodes, size: model == "sg13_lv_pmos" and size == (3.33, 0.13),
        "MRF": lambda model, nodes, size: model == "sg13_lv_pmos" and size == (28, 0.5),
        "MRC": lambda model, nodes, size: model == "sg13_lv_nmos" and size == (18, 0.26),
        "MRL": lambda model, nodes, size: model == "sg13_lv_nmos" and size == (4, 0.13),
    },
}


def group_counts(text, cell, where):
    found, _ = reader.read(text, where)
    counts = dict.fromkeys(GROUPS[cell], 0)
    for element in found[cell].elements:
        if element.letter != "X":
            continue
        size = tuple(round(element.number(key) * 1e6, 4) for key in ("w", "l"))
        groups = [group for group, member in GROUPS[cell].items()
                  if member(element.model.lower(), element.nodes, size)]
        assert len(groups) == 1, f"{where}: {element.name} {' '.join(element.nodes)} falls in {groups}"
        counts[groups[0]] += 1
        if where == "the schematic":
            assert re.fullmatch(f"X{groups[0]}(IP|IN|QP|QN)?\\d*_\\d+", element.name), element.name
    return counts


@pytest.fixture(scope="module")
def bias_extracted(tmp_path_factory):
    from lulgm.layout.bias import build_bias

    return extract_drawn("bias", build_bias, tmp_path_factory)


@pytest.mark.parametrize("cell", ["lnta_pair", "baseband", "bias"])
def test_extraction_keeps_every_instance_of_every_group(cell, request):
    merged, _ = request.getfixturevalue(f"{cell}_extracted")
    merged = merged[0] if isinstance(merged, tuple) else merged
    schematic = group_counts((ROOT / "netlist" / "rxfe.spice").read_text(), cell, "the schematic")
    extracted = group_counts(merged.read_text(), cell, str(merged))
    assert all(schematic.values()), schematic
    assert extracted == schematic


def test_bias_units_are_extracted_one_by_one(bias_extracted):
    merged, _ = bias_extracted
    extracted = group_counts(merged.read_text(), "bias", str(merged))
    assert extracted == {group: {"MR2": 4, "MR3": 2, "MR4": 2, "MRS": 2}.get(group, 1) for group in GROUPS["bias"]}


# INSTANCE COUNTS

PAIR = """.subckt half A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2 A B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends half
.subckt top A B C VSS
X1 A B VSS half
XC1 A C cap_cmim w=20u l=20u
XT1 VSS VSS ptap1 w=1u l=1u
.ends top
"""


def flat(*lines):
    return ".subckt top A B C VSS\n" + "\n".join(lines) + "\n.ends top\n"


NMOS = "X{} A B VSS VSS sg13_lv_nmos w=2e-06 l=1.3e-07 ng=1"
CMIM = "X9 A C cap_cmim w=2e-05 l=2e-05"


def test_instances_are_counted_through_the_hierarchy():
    counts = pex.check_instances(PAIR, flat(NMOS.format(1), NMOS.format(2), CMIM), "top")
    assert counts == {("sg13_lv_nmos", 2.0, 0.13): 2, ("cap_cmim", 20.0, 20.0): 1}


@pytest.mark.parametrize("lines, message", [
    ((NMOS.format(1), CMIM), "sg13_lv_nmos w=2u l=0.13u: 1 extracted against 2"),
    ((NMOS.format(1), NMOS.format(2), NMOS.format(3), CMIM), "sg13_lv_nmos w=2u l=0.13u: 3 extracted against 2"),
    ((NMOS.format(1), NMOS.format(2)), "cap_cmim w=20u l=20u: 0 extracted against 1"),
    ((NMOS.format(1), NMOS.format(2).replace("w=2e-06", "w=2.1e-06"), CMIM), "w=2.1u l=0.13u: 1 extracted against 0"),
    ((NMOS.format(1), NMOS.format(2).replace("w=2e-06", "w=two"), CMIM), "w = 'two' is no SPICE number"),
])
def test_a_lost_extra_or_resized_instance_is_named(lines, message):
    with pytest.raises(pex.PexError, match=re.escape(message)):
        pex.check_instances(PAIR, flat(*lines), "top")


def test_missing_subcircuit_is_named():
    with pytest.raises(pex.PexError, match="X1 calls half, no subcircuit of the schematic and no sized device"):
        pex.check_instances(PAIR.split(".ends half\n")[1], flat(CMIM), "top")
