import argparse
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lulgm import cli, design, optimise, predict, sizing, spec, spice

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


# WORST CORNERS

# Worst at ss_hot: gain, NF and match; at tt: IIP3, IDD, headroom and settling
STAND_IN = {
    "tt": {"gain_db": 30.0, "nf_db": 6.0, "iip3_dbm": -8.0, "idd_ma": 1.1, "margins": {"lnta_pmos": 0.20, "sink": 0.12},
           "match_c_max": 0.9e-12, "rfin_c": 0.3e-12, "baseband_tau": 30e-9},
    "ss_hot": {"gain_db": 27.0, "nf_db": 7.5, "iip3_dbm": -6.0, "idd_ma": 0.9, "margins": {"lnta_pmos": 0.15, "sink": 0.18},
               "match_c_max": 0.5e-12, "rfin_c": 0.3e-12, "baseband_tau": 25e-9},
}
RESISTANCE = {"tt": 600.0, "ss_hot": 900.0}


class Switch:
    def __init__(self, ohms):
        self.ohms, self.calls = ohms, []

    def on_resistance(self, width, node, vdd, length):
        self.calls.append((width, node, vdd, length))
        return self.ohms


def stand_in_problem(order):
    corners = [spice.corner("tt"), spice.corner("ss_hot")][::-1 if order else 1]
    found = {(corner.process, float(corner.temp)): Switch(RESISTANCE[corner.name]) for corner in corners}
    spread = {corner.name: {} for corner in corners}
    return optimise.Problem(spec.load(SPEC), corners, found, spread, SimpleNamespace(sizes=SimpleNamespace(switch_l=0.13)))


@pytest.mark.parametrize("order", [0, 1])
def test_each_constraint_takes_its_worst_corner_in_both_orders(order, monkeypatch):
    monkeypatch.setattr(optimise.predict, "figures",
                        lambda sizes, table, corner, spread, f_lo, f_if: SimpleNamespace(**STAND_IN[corner.name]))
    sizes = sizing.sizes_of(design.load(ROOT / "designs/rxfe.toml"),
                            {"lnta": 4e-4, "tia": 3e-5, "feed": 1e-5, "supply": 0.95e-3})
    found = stand_in_problem(order).evaluate_sizes(sizes)
    assert not found.error and list(found.figures) == (["ss_hot", "tt"] if order else ["tt", "ss_hot"])
    assert (found.nf_corner, found.nf_db) == ("ss_hot", 7.5)
    picked = {item.name: (item.corner, item.value) for item in found.constraints}
    assert picked["gain"] == ("ss_hot", 27.0)
    assert picked["nf"] == ("ss_hot", 7.5)
    assert picked["iip3"] == ("tt", -8.0)
    assert picked["idd"] == ("tt", 1.1)
    assert picked["headroom"] == ("tt sink", 0.12)
    assert picked["match"] == ("ss_hot", pytest.approx(0.2e-12, rel=1e-9, abs=0))
    assert picked["settle"] == ("tt", 30e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_switch_is_sized_at_its_highest_resistance_corner_in_both_orders(order):
    problem = stand_in_problem(order)
    assert problem.switch_worst(0.45) == 900.0
    assert sorted(call for table in problem.tables.values() for call in table.calls) == [(1.0, 0.45, 1.14, 0.13),
                                                                                          (1.0, 0.45, 1.2, 0.13)]


# STARTS

class Starts:
    """Evaluations by the start's fraction: the least NF is infeasible."""
    POINTS = {0.2: (5.0, -1.0), 0.5: (6.0, 1.0), 0.8: (7.0, 1.0)}

    def evaluate(self, variables):
        nf_db, margin = self.POINTS[round(float(optimise.to_fractions(variables)[0]), 6)]
        return optimise.Evaluation(variables, nf_db=nf_db,
                                   constraints=[optimise.Constraint("gain", margin, 0.0, "min", "tt", "dB")])


@pytest.mark.parametrize("starts", [(0.2, 0.5, 0.8), (0.8, 0.5, 0.2)])
def test_slsqp_keeps_the_feasible_point_of_least_nf(starts, monkeypatch):
    # Each start stands as its own result, so that the choice among results is all that runs
    monkeypatch.setattr(optimise.optimize, "minimize", lambda objective, start, **options: SimpleNamespace(x=start))
    best = optimise.slsqp(Starts(), [np.full(len(optimise.NAMES), start) for start in starts])
    assert best.feasible and best.nf_db == 6.0


@pytest.mark.parametrize("order", [0, 1])
def test_run_keeps_the_lower_nf_of_slsqp_and_tpe_in_both_orders(order, monkeypatch):
    gain = optimise.Constraint("gain", 30.0, 29.0, "min", "tt", "dB")
    found = [optimise.Evaluation(VARIABLES, nf_db=nf_db, constraints=[gain]) for nf_db in (6.0, 5.0)][::-1 if order else 1]
    monkeypatch.setattr(optimise, "tpe", lambda *arguments: found[0])
    monkeypatch.setattr(optimise, "slsqp", lambda *arguments: found[1])
    best, nearest = optimise.run(SimpleNamespace(spec=spec.load(SPEC), nearest=None), starts=(0.5,))
    assert best.nf_db == 5.0 and nearest is None


@pytest.mark.parametrize("value, feasible", [(29.0, True), (28.999, False), (29.001, True)])
def test_a_point_at_its_target_is_feasible(value, feasible):
    found = optimise.Evaluation(VARIABLES, nf_db=6.0, constraints=[optimise.Constraint("gain", value, 29.0, "min", "tt", "dB"),
                                                                    optimise.Constraint("idd", 1.25, 1.25, "max", "tt", "mA")])
    assert found.feasible == feasible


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
