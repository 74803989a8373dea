import re
from pathlib import Path

import pytest

from lulgm.layout import baseband
from lulgm.layout.baseband import BRANCHES, PORTS, build_baseband, centroid_order, devices, pack
from lulgm.layout.export import write_gds
from lulgm.layout.netlist import Device, LayoutError

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "layout_baseband.spice"
PARTNER = {"IP": "QP", "IN": "QN", "QP": "IP", "QN": "IN"}


# NETLIST

def test_roles_and_load_strings_come_from_the_nets():
    kinds = devices(GOOD)
    assert {branch: [device.name for device in kinds["cg"][branch]] for branch in BRANCHES} == {
        branch: [f"XMCG{branch}_1", f"XMCG{branch}_2"] for branch in BRANCHES}
    assert [device.name for device in kinds["switch"]["QN"]] == ["XMSQN_1"]
    assert [device.name for device in kinds["sink"]["IN"]] == ["XMBIN_1"]
    # VDD end first, whatever order the units are written in
    assert [device.name for device in kinds["load"]["QP"]] == ["XRLQP_1", "XRLQP_2", "XRLQP_3", "XRLQP_4"]


def test_load_string_written_backwards_keeps_its_vdd_end_first(tmp_path):
    text = GOOD.read_text()
    lines = text.splitlines()
    units = [line for line in lines if line.startswith("XRLIN_")]
    rest = [line for line in lines if not line.startswith("XRLIN_")]
    netlist = tmp_path / "backwards.spice"
    netlist.write_text("\n".join(rest[:-1] + units[::-1] + rest[-1:]) + "\n")
    assert [device.name for device in devices(netlist)["load"]["IN"]] == ["XRLIN_1", "XRLIN_2", "XRLIN_3", "XRLIN_4"]


@pytest.mark.parametrize("case, message", [
    ("layout_baseband_missing_sink", "baseband has no sink on branch QN; expected the sink of QN: "
                                     "d=XQN g=VBN s=VSS b=VSS"),
    ("layout_baseband_wrong_net", "XMBQP_1: expected the sink of QP: d=XQP g=VBN s=VSS b=VSS, got XQP VCG VSS VSS"),
    ("layout_baseband_crossed_branch", "XMCGQP_2: IOUTP VCG XQP VSS is none of the common-gate device of IP: "
                                       "d=IOUTP g=VCG s=XIP b=VSS; the common-gate device of QP: "
                                       "d=QOUTP g=VCG s=XQP b=VSS"),
    ("layout_baseband_broken_load", "the load string of IN ends at RLIN_3 after XRLIN_4; expected it to reach VDD"),
    ("layout_baseband_garbled", "XMSQN_1 names no nodes"),
    ("layout_small", "has no subcircuit baseband"),
    ("absent", "there is no netlist"),
])
def test_wrong_netlists_are_refused(case, message):
    with pytest.raises(LayoutError, match=re.escape(message)):
        devices(CASES / f"{case}.spice")


@pytest.mark.parametrize("nodes, nearest", [
    (("XQP", "VCG", "VSS", "VSS"), "the sink of QP"),
    (("QOUTP", "VBN", "XQP", "VSS"), "the common-gate device of QP"),
])
def test_a_device_on_a_wrong_net_is_named_with_its_nearest_role(nodes, nearest):
    with pytest.raises(LayoutError, match=f"XM1: expected {nearest}: .* got {' '.join(nodes)}$"):
        baseband.classify(Device("XM1", nodes, "sg13_lv_nmos", {}))


def test_odd_common_gate_count_is_refused(tmp_path):
    with pytest.raises(LayoutError, match="the common-gate row needs the same even count on each branch for its "
                                          "common centroid; got IP 2, IN 2, QP 2, QN 1"):
        build_baseband(CASES / "layout_baseband_odd_cg.spice", tmp_path / "templates.json")


def test_other_kit_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(LayoutError, match="nokit"):
        build_baseband(GOOD, tmp_path / "templates.json")


# ROW ORDERS

def test_centroid_order_centres_every_branch():
    members = {branch: [f"{branch}{index}" for index in range(4)] for branch in BRANCHES}
    order = centroid_order(members, "load")
    assert [branch for branch, _ in order] == ["D", *"IP IN QP QN QN QP IN IP IP IN QP QN QN QP IN IP".split(), "D"]
    for branch in BRANCHES:
        places = [index for index, (name, _) in enumerate(order) if name == branch]
        assert sum(places) / len(places) == (len(order) - 1) / 2
    assert [device for _, device in order if device and device.startswith("IP")] == ["IP0", "IP1", "IP2", "IP3"]


@pytest.mark.parametrize("intervals", [
    [(0, 10000, "long"), (2000, 4000, "inner"), (4600, 8000, "next")],
    [(4600, 8000, "next"), (2000, 4000, "inner"), (0, 10000, "long")],
])
def test_links_share_a_track_only_with_room_between(intervals):
    found, count = pack(intervals)
    assert count == 2
    assert found["long"] == 0 and found["inner"] == found["next"] == 1


def test_links_just_too_close_take_another_track():
    found, count = pack([(0, 4000, "first"), (4595, 8000, "second")])
    assert count == 2 and found == {"first": 0, "second": 1}


def netlist_with(tmp_path, name, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / f"{name}.spice"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("width, passes", [("18.36u", True), ("18.34u", False)])
def test_common_gate_fingers_just_short_of_nine_tracks_are_refused(tmp_path, width, passes):
    netlist = netlist_with(tmp_path, "short", "w=20u l=0.26u", f"w={width} l=0.26u")
    if passes:
        build_baseband(netlist, tmp_path / "templates.json")
    else:
        with pytest.raises(LayoutError, match="the common-gate fingers of 4585 nm hold no 9 tracks"):
            build_baseband(netlist, tmp_path / "templates.json")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("baseband")
    design, rows, box = build_baseband(GOOD, folder / "templates.json")
    gds = folder / "baseband.gds"
    write_gds(design, gds)
    return design, rows, box, gds


def centres(design, cellname, low=None, high=None):
    """{instance name: x of its centre} of one PCell, between two heights, left to right."""
    placed = [instance for instance in design.instances.values() if instance.cellname == cellname
              and (low is None or low <= instance.xy[1] < high)]
    # laygo2's bounding box of an instance leaves out its template's offset, so the body's own pins place it
    pin = "activ" if cellname == "nmos" else "minus"
    return {instance.name: int(instance.pins[pin].xy[:, 0].mean())
            for instance in sorted(placed, key=lambda one: one.xy[0])}


def branch_of(name):
    return "D" if name.startswith("XDUMMY") else re.fullmatch(r"XM?(?:S|CG|B|RL)(IP|IN|QP|QN)_\d+", name)[1]


def rows_of(design):
    nmos = [instance for instance in design.instances.values() if instance.cellname == "nmos"]
    heights = sorted({int(instance.xy[1]) for instance in nmos})
    assert len(heights) == 3
    found = {row: centres(design, "nmos", y, y + 1) for row, y in zip(("switch", "sink", "cg"), heights)}
    found["rl"] = centres(design, "rppd")
    return found


def test_generator_prints_each_row(drawn):
    _, rows, _, _ = drawn
    assert rows == {"switch": "IP IN QN QP".split(), "sink": "D IP IN QN QP D".split(),
                    "cg": "D IP IN QP QN QN QP IN IP D".split(),
                    "rl": ["D", *"IP IN QP QN QN QP IN IP IP IN QP QN QN QP IN IP".split(), "D"]}


def test_drawn_rows_follow_the_printed_orders(drawn):
    design, rows, _, _ = drawn
    for row, placed in rows_of(design).items():
        assert [branch_of(name) for name in placed] == rows[row], row


def test_common_centroid_rows_centre_each_branch_on_the_axis(drawn):
    design, _, box, _ = drawn
    axis = (box[0] + box[2]) / 2
    for row in ("cg", "rl"):
        placed = rows_of(design)[row]
        for branch in BRANCHES:
            xs = [x for name, x in placed.items() if branch_of(name) == branch]
            assert len(xs) >= 2 and sum(xs) / len(xs) == pytest.approx(axis, abs=1), (row, branch)
        names = list(placed)
        assert branch_of(names[0]) == branch_of(names[-1]) == "D"
        assert placed[names[0]] + placed[names[-1]] == pytest.approx(2 * axis, abs=1)


def test_switches_and_sinks_mirror_i_onto_q(drawn):
    design, _, box, _ = drawn
    axis = (box[0] + box[2]) / 2
    rows = rows_of(design)
    for row in ("switch", "sink"):
        at = {branch_of(name): x for name, x in rows[row].items() if branch_of(name) != "D"}
        for branch in ("IP", "IN"):
            assert at[branch] < axis < at[PARTNER[branch]]
            assert at[branch] + at[PARTNER[branch]] == pytest.approx(2 * axis, abs=1), (row, branch)
    # Each switch stands under its own sink
    sinks = {branch_of(name): x for name, x in rows["sink"].items()}
    assert all(x == sinks[branch_of(name)] for name, x in rows["switch"].items())


def test_switches_face_the_lnta_pair_edge(drawn):
    rows = rows_of(drawn[0])
    heights = {row: min(instance.xy[1] for instance in drawn[0].instances.values() if instance.name in placed)
               for row, placed in rows.items()}
    assert heights["switch"] < heights["sink"] < heights["cg"] < heights["rl"]


def test_gds_labels_every_port_on_metal(drawn):
    import klayout.db as db

    *_, gds = drawn
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "baseband"
    found = {}
    for number in (8, 10, 30):
        metal = db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged()
        pins = db.Region(top.begin_shapes_rec(layout.layer(number, 2)))
        for shape in top.shapes(layout.layer(number, 25)).each():
            if shape.is_text():
                at = db.Box(shape.text.x, shape.text.y, shape.text.x + 1, shape.text.y + 1)
                found[shape.text.string] = (not (db.Region(at) - metal).is_empty(),
                                            not (db.Region(at) - pins).is_empty())
    assert sorted(found) == sorted(PORTS)
    assert all(outside == (False, False) for outside in found.values()), found


def test_no_two_devices_share_an_activ_region(drawn):
    import klayout.db as db

    design, _, _, gds = drawn
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ = db.Region(top.begin_shapes_rec(layout.layer(1, 0))).merged()
    gates = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    placed = [instance for instance in design.instances.values() if instance.cellname == "nmos"]
    assert len(placed) == 4 + 6 + 10
    assert activ.interacting(gates).count() == len(placed)


def test_ring_encloses_the_widest_row_whichever_it_is(tmp_path):
    # Eight load units a branch make the load row wider than the sink row
    text = GOOD.read_text()
    lines = [line for line in text.splitlines() if not line.startswith("XRL")]
    for branch, output in (("IP", "IOUTP"), ("IN", "IOUTN"), ("QP", "QOUTP"), ("QN", "QOUTN")):
        nets = ["VDD", *(f"RL{branch}_{index}" for index in range(1, 8)), output]
        lines.insert(-1, "\n".join(f"XRL{branch}_{index + 1} {nets[index]} {nets[index + 1]} VSS rppd w=1u l=13.5u"
                                   for index in range(8)))
    netlist = tmp_path / "long_load.spice"
    netlist.write_text("\n".join(lines) + "\n")
    import klayout.db as db

    for case in (GOOD, netlist):
        design, rows, (left, bottom, right, top) = build_baseband(case, tmp_path / "templates.json")
        gds = tmp_path / f"{case.stem}.gds"
        write_gds(design, gds)
        layout = db.Layout()
        layout.read(str(gds))
        cell = layout.top_cell()
        # Gate poly of every nmos and the resistor block of every rppd
        devices_drawn = db.Region()
        for number, datatype in ((5, 0), (111, 0)):
            devices_drawn += db.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))
        hole = db.Region(db.Box(left + 1000, bottom + 1000, right - 1000, top - 1000))
        assert not devices_drawn.is_empty()
        assert (devices_drawn - hole).is_empty(), case.name
    assert len(rows["rl"]) == 2 + 32


# COMMAND LINE

def test_command_line_draws_either_cell_and_a_picture(tmp_path, capsys):
    from lulgm.layout.__main__ import main

    cache = str(tmp_path / "templates.json")
    assert main([str(GOOD), "--cell", "baseband", "-o", str(tmp_path / "baseband.gds"), "--cache", cache]) == 0
    assert main([str(CASES / "layout_small.spice"), "-o", str(tmp_path / "lnta_pair.gds"), "--cache", cache]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[:4] == ["switch: IP IN QN QP", "sink: D IP IN QN QP D", "cg: D IP IN QP QN QN QP IN IP D",
                           "rl: D IP IN QP QN QN QP IN IP IP IN QP QN QN QP IN IP D"]
    assert re.fullmatch(r".*baseband\.gds: [\d.]+ x [\d.]+ um at .*", printed[4])
    assert re.fullmatch(r".*lnta_pair\.gds: columns D I Q I Q D; [\d.]+ x [\d.]+ um at .*", printed[5])
    assert main(["picture", str(tmp_path / "baseband.gds"), "-o", str(tmp_path / "baseband.png")]) == 0
    assert (tmp_path / "baseband.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("content, message", [
    (None, "no layout"),
    (b"not a GDS file at all", "KLayout can't read"),
])
def test_picture_of_a_missing_or_garbled_gds_fails(tmp_path, capsys, content, message):
    from lulgm.layout.__main__ import main

    gds = tmp_path / "baseband.gds"
    if content is not None:
        gds.write_bytes(content)
    assert main(["picture", str(gds), "-o", str(tmp_path / "baseband.png")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "baseband.png").exists()


def test_wrong_netlist_fails_the_command_line(tmp_path, capsys):
    from lulgm.layout.__main__ import main

    output = tmp_path / "baseband.gds"
    assert main([str(CASES / "layout_baseband_wrong_net.spice"), "--cell", "baseband", "-o", str(output),
                 "--cache", str(tmp_path / "templates.json")]) == 1
    assert "XMBQP_1: expected the sink of QP" in capsys.readouterr().err
    assert not output.exists()
