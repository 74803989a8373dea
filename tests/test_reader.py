import re
from pathlib import Path

import pytest

from lulgm import headroom, pex, reader
from lulgm.layout.netlist import read_subcircuit

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("text, value", [
    ("20u", 20e-6), ("1meg", 1e6), ("1M", 1e-3), ("1a", 1e-18), ("2mil", 50.8e-6), ("0.13um", 0.13e-6),
    ("5uF", 5e-6), ("1kohm", 1e3), ("12.5R", 12.5), ("1e-3", 1e-3), (".5p", 0.5e-12), ("-3.3n", -3.3e-9), ("7", 7.0),
])
def test_numbers_read_as_ngspice_reads_them(text, value):
    assert reader.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["0.01#3f", "x1", "", "1.2.3"])
def test_garbled_number_is_refused(text):
    with pytest.raises(reader.NetlistError, match="no SPICE number"):
        reader.number(text)


def test_comments_and_continuations():
    text = "\n".join([
        "* title",
        "R1 a b 1k $ a comment after a dollar sign",
        "R2 b c 2k ; and after a semicolon",
        "  * an indented comment line",
        "X$1 \\$I3 b",
        "* a comment between a line and its continuation",
        "+ sg13_lv_nmos w = 1u",
        "+ l=0.13u;tight",
        "",
    ])
    lines = [line for _, line in reader.logical_lines(text)]
    assert lines == ["R1 a b 1k", "R2 b c 2k", "X$1 \\$I3 b sg13_lv_nmos w = 1u l=0.13u"]
    found = reader.element(lines[2])
    assert (found.name, found.nodes, found.model) == ("X$1", ["\\$I3", "b"], "sg13_lv_nmos")
    assert found.params == {"w": "1u", "l": "0.13u"}
    assert found.number("l") == pytest.approx(0.13e-6)


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\nR1 a b 1k\n", "continuation line with nothing before it"),
    (".subckt a x y\nR1 x y 1k\n", "subcircuit a has no .ends"),
    (".ends a\n", ".ends without .subckt"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "a .subckt inside a"),
    (".subckt a x y\nR1 x\n.ends\n", "needs two nodes and a value"),
])
def test_broken_netlists_are_refused(text, message):
    with pytest.raises(reader.NetlistError, match=message):
        reader.read(text)


def split_netlist(tmp_path):
    # The first common-gate instance of each branch written over two lines
    text = (ROOT / "netlist/rxfe.spice").read_text()
    text, count = re.subn(r"(?m)^(XMCG\w\w_1 \S+ \S+) (.*)$", r"\1\n+ \2", text)
    assert count == 4
    path = tmp_path / "rxfe.spice"
    path.write_text(text)
    return path


def test_every_reader_keeps_a_device_written_over_two_lines(tmp_path):
    split = split_netlist(tmp_path)
    whole = headroom.instances(ROOT / "netlist/rxfe.spice")
    assert headroom.instances(split) == whole
    assert "xdut.xbaseband.xmcgip_1" in whole
    assert read_subcircuit(split, "rxfe") == read_subcircuit(ROOT / "netlist/rxfe.spice", "rxfe")
    assert pex.subcircuit_ports(split.read_text(), "rxfe") == "RFIN LOIP LOIN LOQP LOQN IOUTP IOUTN QOUTP QOUTN VDD VSS".split()


def test_every_reader_takes_the_same_suffixes(tmp_path):
    cell = ".subckt inv A Y VSS\nC1 A Y 1a\nC2 A VSS 2mil\nX1 Y A VSS VSS sg13_lv_nmos w=2mil l=1a\n.ends inv\n"
    path = tmp_path / "inv.spice"
    path.write_text(cell)
    _, devices = read_subcircuit(path, "inv")
    assert [device.params for device in devices if device.name == "X1"] == [{"w": pytest.approx(50.8e-6), "l": 1e-18}]
    _, farads = pex.clean(cell, "inv", ["A", "Y", "VSS"])
    assert farads == pytest.approx(1e-18 + 50.8e-6)
