import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

SCALE = {"GHz": 1e9, "MHz": 1e6, "ohm": 1.0, "V": 1.0, "C": 1.0, "dB": 1.0, "dBm": 1.0, "mA": 1e-3, "um2": 1e-12}


@dataclass(frozen=True)
class Field:
    unit: str
    keys: tuple
    low: float
    high: float
    extra: tuple = ()


# Each entry, its unit, the keys it takes and the range they must lie in
FIELDS = {
    "rf": {
        "f_lo": Field("GHz", ("value",), 1.0, 6.0),
        "f_if": Field("MHz", ("value",), 0.1, 20.0),
        "band": Field("GHz", ("low", "high"), 1.0, 6.0),
        "source": Field("ohm", ("value",), 10.0, 200.0),
    },
    "range": {
        "vdd": Field("V", ("nominal", "low", "high"), 0.9, 1.5),
        "temperature": Field("C", ("low", "high"), -55.0, 150.0),
    },
    "rows": {
        "gain": Field("dB", ("min",), 0.0, 60.0, ("stretch",)),
        "nf": Field("dB", ("max",), 0.5, 30.0, ("stretch",)),
        "iip3": Field("dBm", ("min",), -40.0, 20.0, ("stretch",)),
        "idd": Field("mA", ("max",), 0.1, 20.0, ("stretch", "vdd")),
        "iq_mismatch": Field("dB", ("max",), 0.01, 2.0, ("stretch", "samples")),
        "s11": Field("dB", ("max",), -40.0, 0.0, ("stretch",)),
        "sfdr": Field("dB", ("min",), 20.0, 100.0, ("stretch",)),
        "area": Field("um2", ("max",), 1e3, 1e7, ("stretch",)),
    },
}
SAMPLES = (10, 1000)


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    limit: float
    bound: str
    unit: str
    stretch: bool

    def margin(self, value):
        """How far a value sits inside the row, in the row's own unit; negative outside."""
        return value - self.limit if self.bound == "min" else self.limit - value


@dataclass(frozen=True)
class Spec:
    source_file: str
    f_lo: float
    f_if: float
    band: tuple
    source: float
    vdd: float
    vdd_range: tuple
    temperature_range: tuple
    idd_vdd: float
    samples: int
    rows: dict


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} = {value!r} is not a number")
    return float(value)


def _entry(where, table, name, field):
    if name not in table:
        raise SpecError(f"{where} has no {name}")
    entry = table[name]
    if not isinstance(entry, dict):
        raise SpecError(f"{where} {name} = {entry!r} is not a table of values and unit")
    if unknown := sorted(set(entry) - set(field.keys) - set(field.extra) - {"unit"}):
        raise SpecError(f"{where} {name} has unknown keys {', '.join(unknown)}")
    if entry.get("unit") != field.unit:
        raise SpecError(f"{where} {name}.unit = {entry.get('unit')!r} where {field.unit} is wanted")
    values = {}
    for key in field.keys:
        if key not in entry:
            raise SpecError(f"{where} {name} has no {key}")
        value = _number(f"{where} {name}.{key}", entry[key])
        if not field.low <= value <= field.high:
            raise SpecError(f"{where} {name}.{key} = {value:g} lies outside {field.low:g} to {field.high:g} {field.unit}")
        values[key] = value * SCALE[field.unit]
    return values, entry


def parse(text, source="<text>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{source}: not readable as TOML: {error}") from None
    if unknown := sorted(set(data) - set(FIELDS)):
        raise SpecError(f"{source}: unknown tables {', '.join(unknown)}")
    found = {}
    for group, fields in FIELDS.items():
        where = f"{source}: [{group}]"
        table = data.get(group)
        if not isinstance(table, dict):
            raise SpecError(f"{source}: the table [{group}] is missing")
        if unknown := sorted(set(table) - set(fields)):
            raise SpecError(f"{where} has unknown keys {', '.join(unknown)}")
        for name, field in fields.items():
            found[name] = _entry(where, table, name, field)

    rows = {}
    for name, field in FIELDS["rows"].items():
        values, entry = found[name]
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            raise SpecError(f"{source}: [rows] {name}.stretch = {stretch!r} is not true or false")
        bound = field.keys[0]
        rows[name] = Row(name, values[bound] / SCALE[field.unit], bound, field.unit, stretch)

    band, vdd, temperature = found["band"][0], found["vdd"][0], found["temperature"][0]
    f_lo = found["f_lo"][0]["value"]
    if not band["low"] < band["high"]:
        raise SpecError(f"{source}: [rf] band.low is not below band.high")
    if not band["low"] <= f_lo <= band["high"]:
        raise SpecError(f"{source}: [rf] f_lo = {f_lo / 1e9:g} GHz lies outside the band")
    if not vdd["low"] <= vdd["nominal"] <= vdd["high"]:
        raise SpecError(f"{source}: [range] vdd.nominal lies outside vdd.low to vdd.high")
    if not temperature["low"] < temperature["high"]:
        raise SpecError(f"{source}: [range] temperature.low is not below temperature.high")
    idd_vdd = _number(f"{source}: [rows] idd.vdd", found["idd"][1].get("vdd", vdd["nominal"]))
    if not vdd["low"] <= idd_vdd <= vdd["high"]:
        raise SpecError(f"{source}: [rows] idd.vdd = {idd_vdd:g} lies outside the supply range")
    samples = found["iq_mismatch"][1].get("samples", 40)
    if isinstance(samples, bool) or not isinstance(samples, int) or not SAMPLES[0] <= samples <= SAMPLES[1]:
        raise SpecError(f"{source}: [rows] iq_mismatch.samples = {samples!r} is no whole number from "
                        f"{SAMPLES[0]} to {SAMPLES[1]}")
    return Spec(source, f_lo, found["f_if"][0]["value"], (band["low"], band["high"]), found["source"][0]["value"],
                vdd["nominal"], (vdd["low"], vdd["high"]), (temperature["low"], temperature["high"]), idd_vdd, samples,
                rows)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such specification")
    return parse(path.read_text(), str(path))
