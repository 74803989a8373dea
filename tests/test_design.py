import re
from pathlib import Path

import pytest

from lulgm import design, netlist

ROOT = Path(__file__).resolve().parent.parent
POINT = (ROOT / "designs/rxfe.toml").read_text()


def test_default_point_reads():
    point = design.parse(POINT)
    for group, members in design.GROUPS.items():
        for name, (_, least) in members.items():
            assert point[f"{group}.{name}"].count >= least
    assert design.GROUPS["lnta"]["nmos"][1] == design.GROUPS["lnta"]["pmos"][1] == 2
    assert design.GROUPS["tia"]["cg"][1] == 2 and design.GROUPS["tia"]["rl"][1] == 4


def test_split_bias_devices_keep_their_sizes_in_total():
    point = design.parse(POINT)

    def total(name):
        device = point[f"bias.{name}"]
        return device.w * device.count, device.l, device.ng * device.count

    assert {name: total(name) for name in ("reference", "degenerated", "mirror", "replica_feed")} == {
        "reference": (20, 1, 4), "degenerated": (80, 1, 16), "mirror": (16, 0.5, 4), "replica_feed": (28, 0.5, 7)}
    assert point["bias.degenerated"].count == 4 and point["bias.mirror"].count == 2


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[mixer]", "[mixes]"), "group \\[mixer\\] is missing"),
    (lambda text: re.sub(r"(?m)^rf = .*\n", "", text), "has no rf"),
    (lambda text: text.replace("rs = {w = 0.5,", "rs = {"), "rs: w is missing"),
    (lambda text: re.sub(r"lbw_nh = \S+", "lbw_nh = \"5.6n\"", text), "is not a number"),
    (lambda text: re.sub(r"lbw_nh = \S+", "lbw_nh = 10.01", text), "outside 3.0 to 10.0"),
    (lambda text: re.sub(r"lbw_nh = \S+", "lbw_nh = 2.99", text), "outside 3.0 to 10.0"),
    (lambda text: text.replace("cin = {w = 10,", "cin = {w = -10,"), "outside"),
    (lambda text: text.replace("ng = 16, count = 2}", "ng = 16, count = 1}", 1), "below the 2 instances"),
    (lambda text: text.replace("ng = 4, count = 2}", "ng = 4, count = 1}", 1), "below the 2 instances"),
    (lambda text: text.replace("ng = 16, count = 2}", "ng = 2.5, count = 2}", 1), "whole number of fingers"),
    (lambda text: text + "\n[other]\nextra = 1\n", "unknown groups"),
    (lambda text: text.replace("cin = {w = 10,", "cin = {depth = 1, w = 10,"), "unknown keys"),
    (lambda text: text.replace("[lnta]", "[lnta"), "not readable as TOML"),
    (lambda text: "", "group \\[lnta\\] is missing"),
])
def test_garbled_or_incomplete_point_is_refused(edit, message):
    with pytest.raises(design.DesignError, match=message):
        design.parse(edit(POINT))


@pytest.mark.parametrize("switch, message", [
    ("{w = 1.16, l = 0.13, ng = 4}", "a finger of 0.29 um is under 0.3 um"),
    ("{w = 1.22, l = 0.13, ng = 4}", "a finger of 0.305 um is under 0.3 um or off the 10 nm grid"),
    ("{w = 40.04, l = 0.13, ng = 4}", "a finger of 10.01 um is wider than the 10 um"),
])
def test_fingers_just_past_each_edge_are_refused(switch, message):
    with pytest.raises(design.DesignError, match=re.escape(message)):
        design.parse(POINT.replace("switch = {w = 20, l = 0.13, ng = 4}", f"switch = {switch}"))


@pytest.mark.parametrize("switch", ["{w = 1.2, l = 0.13, ng = 4}", "{w = 40, l = 0.13, ng = 4}"])
def test_fingers_at_each_edge_are_taken(switch):
    point = design.parse(POINT.replace("switch = {w = 20, l = 0.13, ng = 4}", f"switch = {switch}"))
    assert point["mixer.switch"].finger in (0.3, 10.0)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(design.DesignError, match="no such design point"):
        design.load(tmp_path / "absent.toml")


def test_refused_point_writes_no_netlist(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text(POINT.replace("[tia]", "[tia]\nrl = 3"))
    with pytest.raises(design.DesignError):
        netlist.write_all(broken, tmp_path / "rxfe.spice", tmp_path / "benches")
    assert not (tmp_path / "rxfe.spice").exists()


def test_netlist_has_no_multiplier_and_names_its_generator(tmp_path):
    netlist.write_all(ROOT / "designs/rxfe.toml", tmp_path / "rxfe.spice", tmp_path / "benches")
    text = (tmp_path / "rxfe.spice").read_text()
    assert text.startswith("* rxfe schematic, written by lulgm netlist")
    assert not re.search(r"(?im)^x.*\bm\s*=", text)
    lnta = re.search(r"(?ms)^\.subckt lnta_pair (.*?)$(.*?)^\.ends", text)
    assert lnta[1].split() == netlist.LNTA_PORTS.split()
    count = design.parse(POINT)["lnta.nmos"].count
    assert len(re.findall(r"(?m)^XMN1_\d+ OUTI GNI VSS VSS sg13_lv_nmos", lnta[2])) == count
    assert len(re.findall(r"(?m)^XMN2_\d+ OUTQ GNQ VSS VSS sg13_lv_nmos", lnta[2])) == count
    bias = re.search(r"(?ms)^\.subckt bias .*?$(.*?)^\.ends", text)[1]
    for device, name in (("MR1", "reference"), ("MR2", "degenerated"), ("MR3", "mirror"), ("MRS", "mirror")):
        units = re.findall(rf"(?m)^X{device}_(\d+) ", bias)
        assert units == [str(k) for k in range(1, design.parse(POINT)[f"bias.{name}"].count + 1)]
    for bench in netlist.BENCHES:
        title = (tmp_path / "benches" / f"{bench}.sp").read_text().split("\n")[0]
        assert title.startswith(f"* {bench.split('_')[0]} ") and ", written by lulgm netlist from " in title


def test_committed_views_equal_a_fresh_write(tmp_path):
    (tmp_path / "netlist").mkdir()
    netlist.write_all(ROOT / "designs/rxfe.toml", tmp_path / "netlist/rxfe.spice", tmp_path / "benches")
    assert (tmp_path / "netlist/rxfe.spice").read_text() == (ROOT / "netlist/rxfe.spice").read_text()
    for bench in netlist.BENCHES:
        assert (tmp_path / "benches" / f"{bench}.sp").read_text() == (ROOT / "benches" / f"{bench}.sp").read_text()


def test_cin_may_be_left_out_but_is_kept_by_default(tmp_path):
    kept = re.sub(r"(?m)^cin = .*$", "cin = {w = 10, l = 10}", POINT)
    assert design.parse(kept)["lnta.cin"].count == 1
    point = re.sub(r"(?m)^cin = .*$", "cin = {w = 10, l = 10, count = 0}", POINT)
    assert design.parse(point)["lnta.cin"].count == 0
    path = tmp_path / "point.toml"
    path.write_text(point)
    netlist.write_all(path, tmp_path / "rxfe.spice", tmp_path / "benches")
    assert "XCIN" not in (tmp_path / "rxfe.spice").read_text()
