import argparse
from pathlib import Path

import pytest

from lulgm import cli, optimise, predict, sizing, spec, spice

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs/zigbee.toml"
VARIABLES = sizing.Variables(gm=10e-3, gm_id=16.0, rf=3000.0, rsw=80.0, r_tia=2500.0, rl=12e3, c1=2e-12, cm=5e-12, lbw=8e-9)


@pytest.fixture(scope="module")
def problem(table_folder, tmp_path_factory):
    build = tmp_path_factory.mktemp("size")
    return optimise.problem_for(spec.load(SPEC), ROOT / "designs/rxfe.toml", build, table_folder, [spice.corner("tt")],
                                report=lambda line: None)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_corner_in_both_orders(order):
    items = [("ss_hot", 28.5), ("ff_cold", 31.0)]
    values = dict(items[::-1] if order else items)
    assert optimise.worst(values, "min") == ("ss_hot", 28.5)
    assert optimise.worst(values, "max") == ("ff_cold", 31.0)


def test_same_seed_and_trials_give_the_same_point(problem, tmp_path):
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    first, _ = optimise.run(problem, seed=3, trials=12, storage=storage, starts=(0.5,), iterations=6)
    second, _ = optimise.run(problem, seed=3, trials=12, storage=storage, starts=(0.5,), iterations=6)
    assert first is not None and first.variables == second.variables and first.nf_db == second.nf_db


def test_specification_past_reach_names_the_binding_constraint(problem, tmp_path):
    text = SPEC.read_text().replace("gain = {min = 26,", "gain = {min = 45,")
    path = tmp_path / "reach.toml"
    path.write_text(text)
    far = optimise.Problem(spec.load(path), problem.corners, problem.tables, problem.spread, problem.hand)
    best, nearest = optimise.run(far, seed=1, trials=12, storage=f"sqlite:///{tmp_path / 'study.db'}", starts=(0.5,),
                                 iterations=6)
    assert best is None and nearest.binding.name == "gain" and nearest.binding.margin < 0


def test_size_command_writes_nothing_out_of_reach(table_folder, tmp_path):
    path = tmp_path / "reach.toml"
    path.write_text(SPEC.read_text().replace("gain = {min = 26,", "gain = {min = 45,"))
    out = tmp_path / "point.toml"
    arguments = argparse.Namespace(spec=path, hand=ROOT / "designs/rxfe.toml", build=tmp_path / "build",
                                   tables=table_folder, seed=1, trials=8, storage=None)
    original = optimise.conditions
    optimise.conditions = lambda: [spice.corner("tt")]
    try:
        with pytest.raises(optimise.OptimiseError, match=r"is out of reach: gain misses by [0-9.]+ dB at tt \(limit 45 dB, "
                                                         r"tool margin 3 dB, target 48 dB\)"):
            cli.sized(arguments, out)
    finally:
        optimise.conditions = original
    assert not out.exists()


# MARGINS AND TARGETS

@pytest.mark.parametrize("name, limit, bound, expected", [
    ("idd", 1.5, "max", 1.25), ("idd", 0.5, "max", 0.25), ("idd", 0.49, "max", 0.245), ("idd", 0.2, "max", 0.1),
    ("nf", 10.0, "max", 8.5), ("nf", 3.0, "max", 1.5), ("nf", 2.9, "max", 1.45), ("nf", 1.0, "max", 0.5),
    ("gain", 26.0, "min", 29.0), ("iip3", -12.0, "min", -10.0)])
def test_a_margin_never_takes_a_target_past_zero(name, limit, bound, expected):
    row = spec.Row(name, limit, bound, "unit", False)
    found = optimise.target(row, optimise.allowance(row, optimise.MARGINS[name]))
    assert found == pytest.approx(expected)
    if name in optimise.POSITIVE:
        assert found > 0


def test_nf_is_a_constraint_at_its_worst_corner(problem):
    found = problem.evaluate(VARIABLES)
    constraint = next(item for item in found.constraints if item.name == "nf")
    assert constraint.value == found.nf_db and constraint.corner == found.nf_corner
    assert constraint.target == pytest.approx(10.0 - optimise.MARGINS["nf"]) and constraint.bound == "max"
    assert constraint.describe() == "limit 10 dB, tool margin 1.5 dB, target 8.5 dB"


def test_specification_whose_nf_cannot_be_met_is_out_of_reach(problem, tmp_path):
    path = tmp_path / "quiet.toml"
    path.write_text(SPEC.read_text().replace("nf = {max = 10,", "nf = {max = 1,"))
    far = optimise.Problem(spec.load(path), problem.corners, problem.tables, problem.spread, problem.hand)
    best, nearest = optimise.run(far, seed=1, trials=12, storage=f"sqlite:///{tmp_path / 'study.db'}", starts=(0.5,),
                                 iterations=6)
    assert best is None and nearest.binding.name == "nf" and nearest.binding.margin < 0
    assert nearest.binding.describe() == "limit 1 dB, tool margin 0.5 dB, target 0.5 dB"


# SIZING AGAINST NGSPICE

def operating_point(folder, lines, reads):
    """Named reads, {name: expression}, of an operating point of the given lines at tt."""
    deck = "\n".join(["* sizing check", *spice.models(spice.corner("tt")), ".temp 27", *lines, ".control", "op",
                      *(f"let {name} = {expression}" for name, expression in reads.items()), f"print {' '.join(reads)}",
                      ".endc", ".end"])
    found = spice.values(spice.run(deck, folder, "check"))
    assert not [name for name in reads if name not in found]
    return found


def instance(model, width, length):
    total, count = sizing.fingers(width, sizing.SETTINGS["finger_um"])
    return f"{model} w={total:.4f}u l={length}u ng={count}"


@pytest.fixture(scope="module")
def sized(problem):
    sizes = sizing.size(VARIABLES, problem.table(problem.corners[0]), problem.switch_worst, problem.hand)
    figures = predict.figures(sizes, problem.table(problem.corners[0]), problem.corners[0], problem.spread["tt"], 2.44e9, 2e6)
    return sizes, figures


def test_sized_inverter_gm_holds_in_ngspice(sized, tmp_path):
    # The nmos takes its own gate voltage, as RF holds it, and the pmos gate sits where the table puts it.
    sizes, figures = sized
    found = operating_point(tmp_path, [
        f"XN out out 0 0 {instance('sg13_lv_nmos', sizes.nmos_w, sizes.lnta_l)}",
        f"XP out g vdd vdd {instance('sg13_lv_pmos', sizes.pmos_w, sizes.lnta_l)}",
        "VDD vdd 0 1.2", f"VG g 0 {1.2 - figures.pmos.vgs:.6f}"],
        {"gm_n": "@n.xn.nsg13_lv_nmos[gm]", "gm_p": "@n.xp.nsg13_lv_pmos[gm]", "drain": "@n.xn.nsg13_lv_nmos[ids]"})
    assert found["gm_n"] + found["gm_p"] == pytest.approx(VARIABLES.gm, rel=0.05)
    assert found["drain"] == pytest.approx(sizes.lnta_current, rel=0.05)


def test_sized_switch_resistance_holds_in_ngspice(sized, tmp_path):
    sizes, figures = sized
    node = figures.nmos.vgs
    found = operating_point(tmp_path, [
        f"X1 d g s 0 {instance('sg13_lv_nmos', sizes.switch_w, sizes.switch_l)}",
        f"VD d 0 {node + 0.005:.6f}", f"VS s 0 {node - 0.005:.6f}", "VG g 0 1.2"],
        {"drain": "@n.x1.nsg13_lv_nmos[ids]"})
    assert 0.01 / found["drain"] == pytest.approx(VARIABLES.rsw, rel=0.05)


def test_sized_common_gate_input_resistance_holds_in_ngspice(sized, tmp_path):
    # The source finds its own voltage with the TIA current drawn from it, as in the block.
    sizes, figures = sized
    gate = figures.nmos.vgs + figures.cg.vgs
    found = operating_point(tmp_path, [
        f"X1 d g s 0 {instance('sg13_lv_nmos', sizes.cg_w, sizes.cg_l)}",
        f"VD d 0 {gate - figures.cg.vgs + figures.cg.vds:.6f}", f"VG g 0 {gate:.6f}", f"IS s 0 {sizes.tia_current}"],
        {"gm": "@n.x1.nsg13_lv_nmos[gm]", "gmb": "@n.x1.nsg13_lv_nmos[gmb]"})
    assert 1 / (found["gm"] + found["gmb"]) == pytest.approx(VARIABLES.r_tia, rel=0.05)
