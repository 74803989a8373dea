import hashlib
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

from . import design, headroom, netlist, predict, sizing, spice, tables

# The tool's own margins on the specification's rows, printed with every result. They never change a row.
# NF keeps 1.5 dB for the short bench's statistical error. A figure that cannot fall below zero
# keeps at most half its limit as margin, so that no target passes zero.
MARGINS = {"gain": 3.0, "nf": 1.5, "iip3": 2.0, "idd": 0.25}
POSITIVE = ("nf", "idd")
HEADROOM_V = 0.050
# The conv bench settles for 50 ns and fits one decaying exponential, which read the hand point, whose
# baseband time constant R_TIA (CM + 2 C1) is 35 ns, within 0.01 dB. A point of 106 ns read 0.13 dB of
# I/Q mismatch with none drawn, so the optimiser holds the time constant to 40 ns.
BASEBAND_TAU = 40e-9
BOUNDS = {"gm": (5e-3, 40e-3), "gm_id": (8.0, 22.0), "rf": (500.0, 6000.0), "rsw": (140.0, 600.0), "r_tia": (400.0, 4000.0),
          "rl": (4e3, 30e3), "c1": (0.6e-12, 12e-12), "cm": (0.6e-12, 12e-12), "lbw": (3e-9, 10e-9)}
NAMES = tuple(BOUNDS)
# Rsw is the switch's on-resistance at its worst corner. The LO drive is not modelled, so the least Rsw
# holds the switch to about four times the hand point's width, whose Rsw is 570 ohm at ss, -40 C, 1.14 V. SLSQP starts from fixed fractions of each variable's log range and from the best TPE trial,
# and keeps each constraint 0.3 of its unit inside, which covers the rounding of the written point.
STARTS = (0.5, 0.35, 0.65)
INSIDE = 0.3


class OptimiseError(ValueError):
    pass


@dataclass
class Constraint:
    name: str
    value: float
    target: float
    bound: str
    corner: str
    unit: str
    limit: float | None = None
    allowance: float = 0.0

    def describe(self):
        """What the constraint holds to: the row's limit and the tool's margin, or the tool's own target."""
        if self.limit is None:
            return f"target {self.target:.4g} {self.unit}, the tool's own"
        return (f"limit {self.limit:.4g} {self.unit}, tool margin {self.allowance:.4g} {self.unit}, "
                f"target {self.target:.4g} {self.unit}")

    @property
    def margin(self):
        return self.value - self.target if self.bound == "min" else self.target - self.value


@dataclass
class Evaluation:
    variables: sizing.Variables
    sizes: predict.Sizes = None
    figures: dict = field(default_factory=dict)
    nf_db: float = math.inf
    nf_corner: str = ""
    constraints: list = field(default_factory=list)
    error: str = ""

    @property
    def feasible(self):
        return not self.error and all(constraint.margin >= 0 for constraint in self.constraints)

    @property
    def binding(self):
        """The constraint with the least margin, scaled by its own size."""
        return min(self.constraints, key=lambda constraint: constraint.margin / SCALE[constraint.name])


# Sizes of one unit of each constraint, so that SLSQP weighs them alike
SCALE = {"gain": 1.0, "nf": 0.5, "iip3": 1.0, "idd": 0.05, "headroom": 0.01, "match": 0.05e-12, "area": 2000.0,
         "settle": 4e-9}


def allowance(row, margin):
    """The tool's margin on a row, at most half the limit where the figure cannot fall below zero."""
    if row.name in POSITIVE:
        return min(margin, row.limit / 2)
    return margin


def target(row, margin):
    """The row's limit moved inward by the tool's margin."""
    return row.limit + margin if row.bound == "min" else row.limit - margin


def worst(values, bound):
    """(corner, value) of the least value for a lower bound or the greatest for an upper bound."""
    pick = min if bound == "min" else max
    return pick(values.items(), key=lambda item: item[1])


class Problem:
    def __init__(self, spec, corners, tables_by_corner, spread, hand):
        self.spec, self.corners, self.tables, self.spread = spec, corners, tables_by_corner, spread
        self.hand = hand
        self.allowances = {name: allowance(spec.rows[name], MARGINS[name]) for name in MARGINS} | {"area": 0.0}
        self.targets = {name: target(spec.rows[name], self.allowances[name]) for name in self.allowances}
        self.count = 0
        self.nearest = None

    def table(self, corner):
        return self.tables[(corner.process, float(corner.temp))]

    def switch_worst(self, node):
        """The switch's on-resistance per um with its source at node, at the corner where that is highest."""
        return max(self.table(corner).on_resistance(1.0, node, corner.vdd, self.hand.sizes.switch_l) for corner in self.corners)

    def evaluate_sizes(self, sizes, variables=None):
        found = Evaluation(variables, sizes)
        try:
            for corner in self.corners:
                found.figures[corner.name] = predict.figures(sizes, self.table(corner), corner, self.spread[corner.name],
                                                             self.spec.f_lo, self.spec.f_if)
        except (predict.PredictError, tables.TableError, ValueError) as error:
            found.error = str(error)
            return found
        figures = found.figures
        found.nf_corner, found.nf_db = worst({name: item.nf_db for name, item in figures.items()}, "max")
        pairs = [("gain", {name: item.gain_db for name, item in figures.items()}),
                 ("nf", {name: item.nf_db for name, item in figures.items()}),
                 ("iip3", {name: item.iip3_dbm for name, item in figures.items()}),
                 ("idd", {name: item.idd_ma for name, item in figures.items()})]
        for name, values in pairs:
            found.constraints.append(self.row_constraint(name, *worst(values, self.spec.rows[name].bound)))
        corner, value = worst({f"{name} {device}": margin for name, item in figures.items()
                               for device, margin in item.margins.items()}, "min")
        found.constraints.append(Constraint("headroom", value, HEADROOM_V, "min", corner, "V"))
        corner, value = worst({name: item.match_c_max - item.rfin_c for name, item in figures.items()}, "min")
        found.constraints.append(Constraint("match", value, 0.0, "min", corner, "F"))
        corner, value = worst({name: item.baseband_tau for name, item in figures.items()}, "max")
        found.constraints.append(Constraint("settle", value, BASEBAND_TAU, "max", corner, "s"))
        found.constraints.append(self.row_constraint("area", "", predict.area_um2(sizes)))
        if self.nearest is None or self.score(found) > self.score(self.nearest):
            self.nearest = found
        return found

    def row_constraint(self, name, corner, value):
        row = self.spec.rows[name]
        return Constraint(name, value, self.targets[name], row.bound, corner, row.unit, row.limit, self.allowances[name])

    @staticmethod
    def score(found):
        return min(constraint.margin / SCALE[constraint.name] for constraint in found.constraints)

    def evaluate(self, variables):
        self.count += 1
        try:
            sizes = sizing.size(variables, self.table(self.corners[0]), self.switch_worst, self.hand)
        except (sizing.SizingError, tables.TableError, ValueError) as error:
            return Evaluation(variables, error=str(error))
        return self.evaluate_sizes(sizes, variables)


# VARIABLES AS FRACTIONS OF THEIR LOG RANGE

def to_variables(x):
    values = {}
    for fraction, name in zip(x, NAMES):
        low, high = BOUNDS[name]
        values[name] = math.exp(math.log(low) + min(max(float(fraction), 0.0), 1.0) * math.log(high / low))
    return sizing.Variables(**values)


def to_fractions(variables):
    return np.array([math.log(getattr(variables, name) / BOUNDS[name][0]) / math.log(BOUNDS[name][1] / BOUNDS[name][0])
                     for name in NAMES])


# SCIPY

def slsqp(problem, starts, iterations=40):
    cache = {}

    def evaluate(x):
        key = tuple(np.round(x, 12))
        if key not in cache:
            cache[key] = problem.evaluate(to_variables(x))
        return cache[key]

    def objective(x):
        found = evaluate(x)
        return found.nf_db if not found.error else 100.0

    def constraints(x):
        found = evaluate(x)
        if found.error:
            return -np.ones(len(SCALE)) * 100
        return np.array([constraint.margin / SCALE[constraint.name] - INSIDE for constraint in found.constraints])

    best = None
    for start in starts:
        result = optimize.minimize(objective, start, method="SLSQP", bounds=[(0, 1)] * len(NAMES),
                                   constraints=[{"type": "ineq", "fun": constraints}],
                                   options={"maxiter": iterations, "ftol": 1e-4, "eps": 1e-3})
        found = evaluate(result.x)
        if found.feasible and (best is None or found.nf_db < best.nf_db):
            best = found
    return best


# OPTUNA

def tpe(problem, trials, seed, storage, name):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)

    sampler = optuna.samplers.TPESampler(seed=seed)
    try:
        optuna.delete_study(study_name=name, storage=storage)
    except KeyError:
        pass
    study = optuna.create_study(study_name=name, storage=storage, sampler=sampler, direction="minimize")
    found = {}

    def objective(trial):
        x = [trial.suggest_float(name_, 0.0, 1.0) for name_ in NAMES]
        evaluation = problem.evaluate(to_variables(x))
        found[trial.number] = evaluation
        if evaluation.error:
            for key in SCALE:
                trial.set_constraint(key, 100.0)
            return 100.0
        for constraint in evaluation.constraints:
            trial.set_constraint(constraint.name, -constraint.margin / SCALE[constraint.name])
        return evaluation.nf_db

    study.optimize(objective, n_trials=trials, n_jobs=1)
    feasible = [evaluation for evaluation in found.values() if evaluation.feasible]
    return min(feasible, key=lambda evaluation: evaluation.nf_db) if feasible else None


def run(problem, seed=1, trials=120, storage=None, starts=STARTS, iterations=40):
    """The better feasible point of SLSQP from fixed starts and of a seeded TPE study.

    Returns (best, nearest), where best is None when neither found a feasible point and nearest is then
    the point evaluated whose worst constraint missed by least."""
    key = hashlib.sha256(json.dumps([asdict(problem.spec.rows[name]) for name in sorted(problem.spec.rows)]
                                    + [seed, trials]).encode()).hexdigest()[:12]
    explored = tpe(problem, trials, seed, storage, f"lulgm-{key}")
    points = [np.full(len(NAMES), start) for start in starts]
    if explored is not None:
        points.append(to_fractions(explored.variables))
    candidates = [slsqp(problem, points, iterations), explored]
    feasible = [found for found in candidates if found is not None]
    if feasible:
        return min(feasible, key=lambda found: found.nf_db), None
    return None, problem.nearest


# SET-UP

def conditions():
    """The locked corners and the crossings that the operating range allows."""
    return spice.locked_corners() + headroom.CROSSINGS


def load_tables(corners, folder, report=print):
    """The device table of each corner's process and temperature, built where missing."""
    wanted = sorted({(corner.process, float(corner.temp)) for corner in corners})
    tables.build(folder=folder, report=report, pairs=wanted)
    return {key: tables.Table.load(*key, folder) for key in wanted}


def problem_for(spec, hand_point, build, table_folder=tables.FOLDER, corners=None, report=print):
    corners = corners or conditions()
    build = Path(build)
    hand_netlist = build / "hand" / "rxfe.spice"
    netlist.write_netlist(design.load(hand_point), hand_netlist)
    hand = sizing.reference(hand_point, hand_netlist, build / "hand")
    spread = sizing.calibrate(hand_netlist, corners, build / "spread")
    found = load_tables(corners, table_folder, report)
    return Problem(spec, corners, found, spread, hand)
