import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    kind: str
    w: float
    l: float
    ng: int
    count: int

    @property
    def finger(self):
        return self.w / self.ng


@dataclass(frozen=True)
class Resistor:
    w: float
    l: float
    count: int


@dataclass(frozen=True)
class Capacitor:
    w: float
    l: float
    count: int

    def farads(self, density=1.5e-15, edge=40e-18):
        return self.count * (self.w * self.l * density + 2 * (self.w + self.l) * edge)


# Each group, its devices and the least instance count each one takes
GROUPS = {
    "lnta": {"nmos": ("nmos", 2), "pmos": ("pmos", 2), "rf": ("rppd", 1), "ccn": ("cmim", 1), "ccp": ("cmim", 1),
             "rb": ("rppd", 1), "cin": ("cmim", 0), "rdc": ("rppd", 1)},
    "mixer": {"switch": ("nmos", 1)},
    "tia": {"cg": ("nmos", 2), "sink": ("nmos", 1), "rl": ("rppd", 4), "c1": ("cmim", 1), "cm": ("cmim", 1)},
    "bias": {"reference": ("nmos", 1), "degenerated": ("nmos", 1), "rs": ("rppd", 1), "mirror": ("pmos", 1), "sink_diode": ("nmos", 1),
             "lnta_feed": ("nmos", 1), "lnta_diode": ("pmos", 1), "startup_load": ("pmos", 1), "startup_sense": ("nmos", 1),
             "startup_kick": ("nmos", 1), "replica_feed": ("pmos", 1), "replica_cg": ("nmos", 1), "replica_lnta": ("nmos", 1),
             "decouple": ("cmim", 1)},
}
BENCH = {"lbw_nh": (3.0, 10.0)}
SIZE_RANGE = {"w": (0.15, 200.0), "l": (0.13, 200.0)}
RPPD_RANGE = {"w": (0.4, 20.0), "l": (0.4, 500.0)}
CMIM_RANGE = {"w": (1.14, 75.0), "l": (1.14, 75.0)}


@dataclass(frozen=True)
class Design:
    source: str
    devices: dict
    bench: dict
    specification: str = ""

    def __getitem__(self, key):
        return self.devices[key]


def _number(where, table, key, low, high):
    if key not in table:
        raise DesignError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where}: {key} = {value!r} is not a number")
    if not low <= value <= high:
        raise DesignError(f"{where}: {key} = {value} lies outside {low} to {high}")
    return float(value)


def _count(where, table, least, default):
    value = table.get("count", default)
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{where}: count = {value!r} is not a whole number")
    if value < least:
        raise DesignError(f"{where}: count = {value} is below the {least} instances this device needs")
    return value


def _device(where, kind, least, table):
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table of sizes, got {table!r}")
    if kind in ("nmos", "pmos"):
        known = {"w", "l", "ng", "count"}
        size = {key: _number(where, table, key, *SIZE_RANGE[key]) for key in ("w", "l")}
        ng = table.get("ng")
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise DesignError(f"{where}: ng = {ng!r} is not a whole number of fingers")
        finger = size["w"] / ng
        if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise DesignError(f"{where}: a finger of {finger:g} um is under 0.3 um or off the 10 nm grid")
        if finger > 10:
            raise DesignError(f"{where}: a finger of {finger:g} um is wider than the 10 um the models hold to")
        device = Mos(kind, size["w"], size["l"], ng, _count(where, table, least, max(least, 1)))
    elif kind == "rppd":
        known = {"w", "l", "count"}
        device = Resistor(*(_number(where, table, key, *RPPD_RANGE[key]) for key in ("w", "l")), _count(where, table, least, max(least, 1)))
    else:
        known = {"w", "l", "count"}
        device = Capacitor(*(_number(where, table, key, *CMIM_RANGE[key]) for key in ("w", "l")), _count(where, table, least, max(least, 1)))
    if extra := set(table) - known:
        raise DesignError(f"{where}: unknown keys {', '.join(sorted(extra))}")
    return device


def parse(text, source="<text>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{source}: not readable as TOML: {error}") from None
    devices = {}
    for group, members in GROUPS.items():
        table = data.get(group)
        if not isinstance(table, dict):
            raise DesignError(f"{source}: the group [{group}] is missing")
        if extra := set(table) - set(members):
            raise DesignError(f"{source}: [{group}] has unknown devices {', '.join(sorted(extra))}")
        for name, (kind, least) in members.items():
            if name not in table:
                raise DesignError(f"{source}: [{group}] has no {name}")
            devices[f"{group}.{name}"] = _device(f"{source}: {group}.{name}", kind, least, table[name])
    bench_table = data.get("bench")
    if not isinstance(bench_table, dict):
        raise DesignError(f"{source}: the group [bench] is missing")
    bench = {key: _number(f"{source}: bench", bench_table, key, *limits) for key, limits in BENCH.items()}
    if extra := set(data) - set(GROUPS) - {"bench", "specification"}:
        raise DesignError(f"{source}: unknown groups {', '.join(sorted(extra))}")
    specification = data.get("specification", "")
    if not isinstance(specification, str):
        raise DesignError(f"{source}: specification = {specification!r} is not a path")
    return Design(source, devices, bench, specification)


ROOT = Path(__file__).resolve().parent.parent


def project_path(path):
    """A path as the project names it: from its root where it lies inside, whole otherwise."""
    resolved = Path(path).resolve()
    return (resolved.relative_to(ROOT) if resolved.is_relative_to(ROOT) else resolved).as_posix()


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no such design point")
    name = path.resolve()
    name = name.relative_to(ROOT) if name.is_relative_to(ROOT) else path
    return parse(path.read_text(), name.as_posix())
