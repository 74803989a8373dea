import re
from pathlib import Path

import numpy as np
import pytest

from lulgm import headroom, reader, spice
from lulgm.headroom import Margin, SwitchCurrent

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist/rxfe.spice"


def margin(group, value, corner="tt"):
    return Margin(corner, "I+Q+", group, f"xdut.x{group.lower()}_1", 0.3 + value, 0.3)


@pytest.mark.parametrize("value, passes", [(0.0501, True), (0.0499, False)])
def test_margin_just_either_side_of_fifty_millivolts(value, passes):
    bad = headroom.failures(*headroom.worst([margin("MRF", value)], []))
    assert (not bad) == passes


@pytest.mark.parametrize("current, passes", [(4.99e-6, True), (5.0e-6, False), (-5.01e-6, False)])
def test_switch_current_just_either_side_of_five_microamps(current, passes):
    bad = headroom.failures(*headroom.worst([], [SwitchCurrent("tt", "I+Q+", "MSIP", current)]))
    assert (not bad) == passes


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_in_both_orders(order):
    rows = [margin("MCGIP", 0.120, "tt"), margin("MCGIP", 0.070, "ss_hot")]
    least, _ = headroom.worst(rows[::-1] if order else rows, [])
    assert least["MCGIP"].corner == "ss_hot" and least["MCGIP"].margin == pytest.approx(0.070)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_switch_current_in_both_orders(order):
    rows = [SwitchCurrent("tt", "I+Q+", "MSIP", 1e-6), SwitchCurrent("ff_cold", "I-Q-", "MSIP", -3e-6)]
    _, largest = headroom.worst([], rows[::-1] if order else rows)
    assert largest["MSIP"].corner == "ff_cold"


def test_missing_value_fails():
    found = headroom.instances(NETLIST)
    log = "\n".join(f"@n.{path}.n{model}[ids] = 1e-6" for path, (group, model) in found.items() if group in headroom.SWITCHES)
    with pytest.raises(headroom.HeadroomError, match="printed no vds"):
        headroom.parse(log, found, spice.corner("tt"), "I+Q+")


def test_garbled_value_fails():
    found = headroom.instances(NETLIST)
    path, (_, model) = next(iter(found.items()))
    with pytest.raises(headroom.HeadroomError, match="unreadable value"):
        headroom.parse(f"@n.{path}.n{model}[vds] = 0.3x\n", found, spice.corner("tt"), "I+Q+")


def test_netlist_without_a_group_fails(tmp_path):
    broken = tmp_path / "rxfe.spice"
    broken.write_text(re.sub(r"(?m)^XMRF_\d+ .*\n", "", NETLIST.read_text()))
    with pytest.raises(headroom.HeadroomError, match="no instance of MRF"):
        headroom.instances(broken)


def test_limits_without_corners_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(spice.SpiceError, match="no \\[\\[corner\\]\\]"):
        spice.locked_corners(limits)
    limits.write_text("[[corner]\n")
    with pytest.raises(spice.SpiceError, match="can't read"):
        spice.locked_corners(limits)


def test_nokit_process_is_refused():
    with pytest.raises(spice.SpiceError, match="not one of"):
        spice.Corner("odd", "nokit", 1.2, 27)


def test_report_agrees_with_node_voltages_and_kirchhoff(tmp_path):
    margins, switches = headroom.measure(NETLIST, spice.corner("tt"), "I+Q+", tmp_path)
    # A second operating point of the same block, read through node voltages and device currents
    found = headroom.instances(NETLIST)
    paths = [path for path, (group, _) in found.items() if group in ("MBIP", "MCGIP")]
    text = headroom.deck(NETLIST, found, "I+Q+").replace(
        "op\n", "op\nprint v(vdd)-v(xdut.vcg)\n" + "".join(f"print @n.{path}.nsg13_lv_nmos[ids]\n" for path in paths), 1)
    log = spice.run(spice.prepare(text, spice.corner("tt")), tmp_path / "second", "second")
    feed = float(re.search(r"(?m)^v\(vdd\)-v\(xdut\.vcg\) = (\S+)", log)[1])
    currents = {name: sum(float(value) for value in re.findall(rf"(?m)^@n\.xdut\.xbaseband\.x{name}_\d+\.nsg13_lv_nmos\[ids\] = (\S+)", log))
                for name in ("mbip", "mcgip")}
    assert all(currents.values())
    replica = [row for row in margins if row.group == "MRF"]
    assert replica and replica[0].vds == pytest.approx(feed, abs=1e-4)
    switch = next(row for row in switches if row.switch == "MSIP")
    # The sink takes what the common-gate device and the switch bring into the node. The switch's
    # current flows either way between its ends, and the report keeps its size.
    assert switch.current == pytest.approx(abs(currents["mbip"] - currents["mcgip"]), abs=0.05e-6)


def test_sink_vdsat_sits_at_the_knee_of_its_own_vds_sweep(tmp_path):
    # The sink is a long device in strong inversion, so its output conductance falls nearly as a square law,
    # gds = k (Vdsat - vds), and reaches a tenth of its value at vds = 0 at 0.9 Vdsat.
    margins, _ = headroom.measure(NETLIST, spice.corner("tt"), "I+Q+", tmp_path)
    sink = next(row for row in margins if row.group == "MBIP")
    found = headroom.instances(NETLIST)
    text = headroom.deck(NETLIST, found, "I+Q+").replace("op\n", "op\nprint v(xdut.vbn)\n", 1)
    log = spice.run(spice.prepare(text, spice.corner("tt")), tmp_path / "gate", "gate")
    gate = float(re.search(r"(?m)^v\(xdut\.vbn\) = (\S+)", log)[1])
    device = next(element for element in reader.subcircuit(NETLIST, "baseband").elements if element.name == "XMBIP_1")
    sweep = "\n".join([
        "* sink output sweep", *spice.models(spice.corner("tt")), ".temp 27",
        f"X1 d g 0 0 sg13_lv_nmos {' '.join(f'{key}={value}' for key, value in device.params.items())}",
        "VD d 0 0", f"VG g 0 {gate}", ".control", "save @n.x1.nsg13_lv_nmos[ids]", "dc VD 0 1.2 0.002",
        "wrdata sweep.txt @n.x1.nsg13_lv_nmos[ids]", ".endc", ".end"])
    spice.run(sweep, tmp_path / "sweep", "sweep")
    data = np.loadtxt(tmp_path / "sweep" / "sweep.txt")
    vds, current = data[:, 0], data[:, 1]
    conductance = np.gradient(current, vds)
    knee = vds[np.argmax(conductance < 0.1 * conductance[1])]
    assert knee / 0.9 == pytest.approx(sink.vdsat, rel=0.1)


def test_design_point_meets_both_rules_at_the_locked_corners(tmp_path):
    assert headroom.main(["--no-crossings", "--build", str(tmp_path), "--jobs", "2"]) == 0
