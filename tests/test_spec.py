import re
from pathlib import Path

import pytest

from lulgm import spec

ROOT = Path(__file__).resolve().parent.parent
TEXT = (ROOT / "specs/zigbee.toml").read_text()
SOURCE = "specs/zigbee.toml"


def refused(text, message):
    with pytest.raises(spec.SpecError, match=message):
        spec.parse(text, SOURCE)


def test_default_specification_reads():
    found = spec.load(ROOT / "specs/zigbee.toml")
    assert (found.f_lo, found.f_if, found.band) == (2.44e9, 2e6, (2.40e9, 2.48e9))
    assert (found.vdd, found.vdd_range, found.temperature_range) == (1.2, (1.14, 1.26), (-40, 85))
    assert found.rows["gain"] == spec.Row("gain", 26, "min", "dB", False)
    assert found.rows["idd"].limit == 1.5 and found.idd_vdd == 1.2 and found.samples == 40
    assert found.rows["area"].stretch and not found.rows["nf"].stretch


def test_rows_match_the_locked_limits():
    import tomllib

    locked = {row["figure"].split(".")[1]: row for row in tomllib.loads((ROOT / "signoff/rxfe.limits.toml").read_text())["spec"]}
    names = {"gain": "gain_db", "nf": "nf_dsb_db", "iip3": "iip3_oob_dbm", "idd": "idd_ma", "iq_mismatch": "iq_mismatch_db",
             "s11": "s11_worst_db", "sfdr": "sfdr_db", "area": "area_um2"}
    for name, row in spec.load(ROOT / "specs/zigbee.toml").rows.items():
        entry = locked[names[name]]
        assert row.limit == entry.get(row.bound) and row.stretch == entry.get("stretch", False), name


def edges():
    for group, fields in spec.FIELDS.items():
        for name, field in fields.items():
            for key in field.keys:
                for value in (field.low - 0.01 * abs(field.low or 1), field.high + 0.01 * abs(field.high or 1)):
                    yield group, name, key, value


def replaced(text, name, key, value):
    line = re.search(rf"(?m)^{name} = \{{.*\}}$", text)[0]
    new = re.sub(rf"\b{key} = [-0-9.e]+", f"{key} = {value!r}", line)
    assert new != line
    return text.replace(line, new)


@pytest.mark.parametrize("group, name, key, value", list(edges()))
def test_value_just_past_each_range_limit_is_refused(group, name, key, value):
    refused(replaced(TEXT, name, key, value), re.escape(f"{SOURCE}: [{group}] {name}.{key} = {value:g} lies outside"))


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^nf = .*\n", "", text), r"\[rows\] has no nf"),
    (lambda text: text.replace("f_if = {value", "f_if = {depth = 1, value"), r"\[rf\] f_if has unknown keys depth"),
    (lambda text: text + "\n[other]\nvalue = 1\n", "unknown tables other"),
    (lambda text: text.replace("gain = {min = 26, unit = \"dB\"}", "gain = {min = 26, unit = \"dBm\"}"),
     r"\[rows\] gain.unit = 'dBm' where dB is wanted"),
    (lambda text: text.replace("unit = \"mA\"", "unit = \"A\""), r"idd.unit = 'A' where mA is wanted"),
    (lambda text: text.replace("{value = 2.44,", "{value = \"2.44\","), "f_lo.value = '2.44' is not a number"),
    (lambda text: text.replace("[rows]", "[rows"), "not readable as TOML"),
    (lambda text: text.replace("{value = 2.44,", "{value = 2.49,"), "f_lo = 2.49 GHz lies outside the band"),
    (lambda text: text.replace("nominal = 1.2", "nominal = 1.3"), "vdd.nominal lies outside"),
    (lambda text: text.replace("samples = 40", "samples = 9"), "samples = 9 is no whole number"),
    (lambda text: text.replace("samples = 40", "samples = 1001"), "samples = 1001 is no whole number"),
    (lambda text: text.replace("vdd = 1.2}", "vdd = 1.27}"), "idd.vdd = 1.27 lies outside the supply range"),
    (lambda text: text.replace("stretch = true}", "stretch = 1}", 1), "stretch = 1 is not true or false"),
    (lambda text: "", r"the table \[rf\] is missing"),
])
def test_garbled_or_incomplete_specification_is_refused(edit, message):
    refused(edit(TEXT), message)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="no such specification"):
        spec.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("f_lo", [2.40, 2.48])
def test_band_edges_belong_to_the_band(f_lo):
    found = spec.parse(TEXT.replace("{value = 2.44,", f"{{value = {f_lo},"), SOURCE)
    assert found.f_lo == pytest.approx(f_lo * 1e9)


@pytest.mark.parametrize("f_lo", [2.3999, 2.4801])
def test_just_past_a_band_edge_is_refused(f_lo):
    refused(TEXT.replace("{value = 2.44,", f"{{value = {f_lo},"), f"f_lo = {f_lo:g} GHz lies outside the band")


def test_band_upside_down_is_refused():
    refused(TEXT.replace("band = {low = 2.40, high = 2.48", "band = {low = 2.48, high = 2.40"), "band.low is not below band.high")


# RANGE ENDS

VALUES = {"f_lo": 2.44, "f_if": 2.0, "band_low": 2.40, "band_high": 2.48, "source": 50, "nominal": 1.2, "vdd_low": 1.14,
          "vdd_high": 1.26, "cold": -40, "hot": 85, "gain": 26, "nf": 10, "iip3": -12, "idd": 1.5, "idd_vdd": 1.2,
          "iq": 0.2, "samples": "samples = 40, ", "s11": -8, "sfdr": 55, "area": 80000}


def written(**changes):
    value = VALUES | changes
    return f"""[rf]
f_lo = {{value = {value['f_lo']}, unit = "GHz"}}
f_if = {{value = {value['f_if']}, unit = "MHz"}}
band = {{low = {value['band_low']}, high = {value['band_high']}, unit = "GHz"}}
source = {{value = {value['source']}, unit = "ohm"}}

[range]
vdd = {{nominal = {value['nominal']}, low = {value['vdd_low']}, high = {value['vdd_high']}, unit = "V"}}
temperature = {{low = {value['cold']}, high = {value['hot']}, unit = "C"}}

[rows]
gain = {{min = {value['gain']}, unit = "dB"}}
nf = {{max = {value['nf']}, unit = "dB"}}
iip3 = {{min = {value['iip3']}, unit = "dBm"}}
idd = {{max = {value['idd']}, unit = "mA", vdd = {value['idd_vdd']}}}
iq_mismatch = {{max = {value['iq']}, {value['samples']}unit = "dB"}}
s11 = {{max = {value['s11']}, unit = "dB", stretch = true}}
sfdr = {{min = {value['sfdr']}, unit = "dB", stretch = true}}
area = {{max = {value['area']}, unit = "um2", stretch = true}}
"""


def test_written_default_reads_as_the_default():
    assert spec.parse(written(), SOURCE) == spec.parse(TEXT, SOURCE)


@pytest.mark.parametrize("changes", [
    {"f_lo": 1.0, "band_low": 1.0}, {"f_lo": 6.0, "band_high": 6.0}, {"f_if": 0.1}, {"f_if": 20.0},
    {"band_low": 1.0}, {"band_high": 6.0}, {"source": 10}, {"source": 200},
    {"nominal": 0.9, "vdd_low": 0.9, "vdd_high": 0.9, "idd_vdd": 0.9},
    {"nominal": 1.5, "vdd_low": 1.5, "vdd_high": 1.5, "idd_vdd": 1.5},
    {"nominal": 1.14}, {"nominal": 1.26}, {"idd_vdd": 1.14}, {"idd_vdd": 1.26}, {"cold": -55}, {"hot": 150},
    {"gain": 0}, {"gain": 60}, {"nf": 0.5}, {"nf": 30}, {"iip3": -40}, {"iip3": 20}, {"idd": 0.1}, {"idd": 20},
    {"iq": 0.01}, {"iq": 2.0}, {"s11": -40}, {"s11": 0}, {"sfdr": 20}, {"sfdr": 100}, {"area": 1000},
    {"area": 1e7}, {"samples": "samples = 10, "}, {"samples": "samples = 1000, "}], ids=str)
def test_each_range_end_belongs_to_the_range(changes):
    spec.parse(written(**changes), SOURCE)


def test_samples_default_to_forty():
    assert spec.parse(written(samples=""), SOURCE).samples == 40
