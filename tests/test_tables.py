import json
import math

import numpy as np
import pytest

from lulgm import spice, tables

TINY = {
    "format": 1,
    "finger": {"w_um": 5.0, "ng": 1},
    "lengths_um": [0.13],
    "vgs": {"start": 0.0, "stop": 1.2, "step": 0.05},
    "vds": [0.3, 0.6],
    "vsb": [0.0, 0.45],
    "output": {"vgs": [0.6], "vds": {"start": 0.0, "stop": 1.2, "step": 0.05}},
    "switch": {"gate": {"start": 0.0, "stop": 1.2, "step": 0.1}, "node": [0.0, 0.3], "vds": 0.01},
    "spline": {"degree": 5, "relative": 1e-8, "floor_a": 1e-18},
}


def operating_point(folder, instance, sources, names, model="sg13_lv_nmos"):
    reads = [f"let {name} = @n.x1.n{model}[{name}]" for name in names]
    text = "\n".join(["* table check", *spice.models(spice.corner("tt")), ".temp 27", instance, *sources,
                      ".control", "op", *reads, f"print {' '.join(names)}", ".endc", ".end"])
    found = spice.values(spice.run(text, folder, "check"))
    missing = [name for name in names if name not in found]
    assert not missing, f"the operating point printed no {missing}"
    return found


def files(folder):
    return sorted(path.name for path in folder.iterdir() if path.is_file())


# AGAINST NGSPICE

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_gm_id_matches_an_operating_point(table, tmp_path, device):
    vgs, vds = 0.5025, 0.6
    sign = 1 if device == "nmos" else -1
    model = tables.DEVICES[device]
    found = operating_point(tmp_path, f"X1 d g 0 0 {model} w=5u l=0.13u ng=1",
                            [f"VD d 0 {sign * vds}", f"VG g 0 {sign * vgs}"], ["gm", "ids"], model)
    assert table.at(device, "gm_id", 0.13, vgs, vds, 0.0) == pytest.approx(found["gm"] / found["ids"], rel=0.01)
    assert table.at(device, "id", 0.13, vgs, vds, 0.0) * 5 == pytest.approx(found["ids"], rel=0.01)


def test_bulk_below_source_matches_an_operating_point(table, tmp_path):
    vgs, vds, vsb = 0.75, 0.3, 0.45
    found = operating_point(tmp_path, "X1 d g 0 b sg13_lv_nmos w=5u l=0.26u ng=1",
                            [f"VD d 0 {vds}", f"VG g 0 {vgs}", f"VB b 0 {-vsb}"], ["gm", "ids", "gmb"])
    assert table.at("nmos", "gm_id", 0.26, vgs, vds, vsb) == pytest.approx(found["gm"] / found["ids"], rel=0.01)
    assert table.at("nmos", "gmb", 0.26, vgs, vds, vsb) * 5 == pytest.approx(found["gmb"], rel=0.01)


def test_switch_resistance_matches_a_separate_run(table, tmp_path):
    node, gate = 0.31, 1.2
    found = operating_point(tmp_path, "X1 d g s 0 sg13_lv_nmos w=5u l=0.13u ng=1",
                            [f"VD d 0 {node + 0.005}", f"VS s 0 {node - 0.005}", f"VG g 0 {gate}"], ["ids"])
    assert table.on_resistance(5, node, gate) == pytest.approx(0.01 / found["ids"], rel=0.01)
    # a switch twice as wide has half the resistance
    assert table.on_resistance(10, node, gate) == pytest.approx(table.on_resistance(5, node, gate) / 2, rel=1e-6)


# SPLINE

def test_spline_returns_the_cubic_coefficient():
    voltage = np.arange(0, 1.2601, 0.005)
    a, b, c, d = 1e-6, 2e-4, 3e-3, -1.5e-3
    current = a + b * voltage + c * voltage**2 + d * voltage**3
    slope, second, third = tables.taylor(voltage, current, tables.SETTINGS["spline"])
    assert np.allclose(third, d, rtol=1e-6, atol=0)
    assert np.allclose(second, c + 3 * d * voltage, rtol=1e-6, atol=1e-12)
    assert np.allclose(slope, b + 2 * c * voltage + 3 * d * voltage**2, rtol=1e-6, atol=1e-12)


def test_spline_finds_no_third_order_in_a_square_law():
    voltage = np.arange(0.45, 1.2601, 0.005)
    k, threshold = 2e-3, 0.4
    _, second, third = tables.taylor(voltage, k * (voltage - threshold) ** 2, tables.SETTINGS["spline"])
    # tolerance: one part in a million of k per volt
    assert np.max(np.abs(third)) < 1e-6 * k
    assert np.allclose(second, k, rtol=1e-6)


def test_table_gm3_agrees_with_the_curvature_of_gm(table):
    voltage, gm = table.curve("nmos", "gm", 0.13, 0.6, 0.0)
    _, gm3 = table.curve("nmos", "gm3", 0.13, 0.6, 0.0)
    curvature = np.gradient(np.gradient(gm, voltage), voltage) / 6
    strong = (voltage > 0.3) & (voltage < 1.1)
    scale = np.max(np.abs(gm3[strong]))
    assert np.max(np.abs(gm3[strong] - curvature[strong])) < 0.02 * scale


def synthetic_sweeps(folder, device, settings, grid_current, output_current):
    """The two wrdata files of a device sweep, with the drain current given as functions of vgs and vds."""
    sign = 1 if device == "nmos" else -1
    lengths = len(settings["lengths_um"])
    filler = [1e-6] * (len(tables.GRID_OUTPUTS) - 1)
    with open(folder / "grid.txt", "w") as handle:
        for _ in tables.axis(settings["vsb"]):
            for _ in tables.axis(settings["vds"]):
                for vgs in tables.axis(settings["vgs"]):
                    handle.write(" ".join(f"{value:.12e}" for value in [sign * vgs, *([grid_current(vgs), *filler] * lengths)]) + "\n")
    with open(folder / "output.txt", "w") as handle:
        for _ in tables.axis(settings["vsb"]):
            for _ in settings["output"]["vgs"]:
                for vds in tables.axis(settings["output"]["vds"]):
                    handle.write(" ".join(f"{value:.12e}" for value in [sign * vds, *([output_current(vds), 1e-6] * lengths)]) + "\n")


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_go3_and_gm3_of_known_polynomials_through_the_table(tmp_path, monkeypatch, device):
    # id = 1e-6 + 2e-4 vgs + 3e-3 vgs^2 - 1.5e-3 vgs^3 and id = 2e-5 + 1e-4 vds - 4e-5 vds^2 + 6e-6 vds^3 for one
    # 5 um finger, so gm3 = -1.5e-3 / 5 = -3e-4 A/V^3/um and go3 = 6e-6 / 5 = 1.2e-6 A/V^3/um everywhere.
    monkeypatch.setattr(tables.spice, "run", lambda deck, folder, name: synthetic_sweeps(
        folder, name, TINY, lambda v: 1e-6 + 2e-4 * v + 3e-3 * v**2 - 1.5e-3 * v**3,
        lambda v: 2e-5 + 1e-4 * v - 4e-5 * v**2 + 6e-6 * v**3))
    arrays = tables.run_device(device, "tt", 27.0, TINY, tmp_path)
    tables.write_table(tmp_path, "tt", 27.0, TINY, tables.model_hashes(), arrays)
    table = tables.Table.load("tt", 27, tmp_path)
    assert table.output(device, "go3", 0.13, 0.6, 0.35, 0.0) == pytest.approx(1.2e-6, rel=1e-4)
    assert table.output(device, "go2", 0.13, 0.6, 0.35, 0.0) == pytest.approx((-4e-5 + 3 * 6e-6 * 0.35) / 5, rel=1e-4)
    assert table.output(device, "id", 0.13, 0.6, 0.35, 0.0) == pytest.approx(
        (2e-5 + 1e-4 * 0.35 - 4e-5 * 0.35**2 + 6e-6 * 0.35**3) / 5, rel=1e-6)
    assert table.at(device, "gm3", 0.13, 0.5, 0.3, 0.0) == pytest.approx(-3e-4, rel=1e-4)


def third_difference(folder, device, vgs, vds, swept, step=0.025):
    """Third Taylor coefficient of the drain current in vgs or vds by central differences of five operating points."""
    sign = 1 if device == "nmos" else -1
    model = tables.DEVICES[device]
    lines = ["* third difference", *spice.models(spice.corner("tt")), ".temp 27", f"X1 d g 0 0 {model} w=5u l=0.13u ng=1",
             "VD d 0 0", "VG g 0 0", ".control"]
    for index, offset in enumerate((-2, -1, 0, 1, 2)):
        gate, drain = (vgs + offset * step, vds) if swept == "vgs" else (vgs, vds + offset * step)
        lines += [f"alter VG dc = {sign * gate}", f"alter VD dc = {sign * drain}", "op",
                  f"let point = @n.x1.n{model}[ids]", f'set current{index} = "$&point"']
    lines += [f"echo current{index} = $current{index}" for index in range(5)] + [".endc", ".end"]
    found = spice.values(spice.run("\n".join(lines), folder, "difference"))
    current = [found[f"current{index}"] for index in range(5)]
    return (current[4] - 2 * current[3] + 2 * current[1] - current[0]) / (2 * step**3) / 6


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_go3_and_gm3_agree_with_differences_of_operating_points(table, tmp_path, device):
    # Near the knee go3 is large, and at vgs = 0.7 V, vds = 0.6 V gm3 has turned negative for both devices.
    go3 = third_difference(tmp_path / "go3", device, 0.8, 0.15, "vds")
    assert table.output(device, "go3", 0.13, 0.8, 0.15, 0.0) * 5 == pytest.approx(go3, rel=0.08)
    for vgs in (0.5, 0.7):
        gm3 = third_difference(tmp_path / f"gm3_{vgs}", device, vgs, 0.6, "vgs")
        assert table.at(device, "gm3", 0.13, vgs, 0.6, 0.0) * 5 == pytest.approx(gm3, rel=0.06)


# CHECKS THAT FAIL

def test_unknown_corner_is_refused(tmp_path, capsys):
    with pytest.raises(tables.TableError, match=r"no MOS corner 'nokit'.*cornerMOSlv\.lib"):
        tables.build(["nokit"], [27], tmp_path, 1, TINY)
    assert tables.main(["--corners", "nokit", "--temperatures", "27", "--folder", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert files(tmp_path) == []


def test_missing_model_fails_and_writes_no_table(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / spice.KIT / "libs.tech/ngspice"
    (kit / "models").mkdir(parents=True)
    real = spice.kit_root() / "libs.tech/ngspice"
    for name in tables.MODEL_FILES[1:]:
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        (kit / name).symlink_to(real / name)
    (kit / "models/cornerMOSlv.lib").write_text(".LIB mos_tt\n.include sg13g2_moslv_gone.lib\n.ENDL mos_tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    folder = tmp_path / "tables"
    with pytest.raises(spice.SpiceError, match="tt_27C"):
        tables.build(["tt"], [27], folder, 2, TINY)
    assert files(folder) == []


def test_sweep_that_prints_no_data_fails_and_leaves_no_table(tmp_path, monkeypatch):
    tables.build(["tt"], [27], tmp_path, 2, TINY)
    deck = tables.device_deck
    monkeypatch.setattr(tables, "device_deck", lambda *arguments: "\n".join(
        line for line in deck(*arguments).split("\n") if "wrdata" not in line))
    with pytest.raises(spice.SpiceError, match="printed no data"):
        tables.build(["tt"], [27], tmp_path, 2, TINY, force=True)
    assert files(tmp_path) == []


# REBUILD RULE

def test_table_is_rebuilt_only_when_settings_or_models_change(tmp_path, monkeypatch):
    lines = []
    assert tables.build(["tt"], [27], tmp_path, 2, TINY, report=lines.append) == [("tt", 27.0)]
    assert files(tmp_path) == ["tt_27C.json", "tt_27C.npz"]
    written = (tmp_path / "tt_27C.npz").stat().st_mtime_ns
    assert tables.build(folder=tmp_path, jobs=2, settings=TINY, report=lines.append, pairs=[("tt", 27), ("tt", 27.0)]) == []
    assert lines[0].startswith("table 1 of 1: tt_27C built at ") and lines[1] == "table 1 of 1: tt_27C is current"
    assert (tmp_path / "tt_27C.npz").stat().st_mtime_ns == written

    changed = json.loads(json.dumps(TINY))
    changed["vsb"] = [0.0, 0.3]
    assert tables.build(["tt"], [27], tmp_path, 2, changed) == [("tt", 27.0)]
    assert json.loads((tmp_path / "tt_27C.json").read_text())["settings"]["vsb"] == [0.0, 0.3]

    hashes = tables.model_hashes()
    monkeypatch.setattr(tables, "model_hashes", lambda: hashes | {"osdi/psp103.osdi": "0" * 64})
    with pytest.raises(tables.TableError, match="other model files"):
        tables.Table.load("tt", 27, tmp_path)
    assert tables.build(["tt"], [27], tmp_path, 2, changed) == [("tt", 27.0)]


# LOOKUP

@pytest.mark.parametrize("device, vsb", [("nmos", 0.0), ("nmos", 0.45), ("pmos", 0.0)])
def test_width_for_gm_round_trips_through_the_table(table, device, vsb):
    gm, gm_id, length, vds = 10e-3, 12.0, 0.13, 0.6
    point = table.size(device, gm, gm_id, length, vds, vsb)
    assert 10 < point.width_um < 500
    again = table.at(device, "gm", length, point.vgs, vds, vsb) * point.width_um
    assert again == pytest.approx(gm, rel=0.02)
    assert table.at(device, "gm_id", length, point.vgs, vds, vsb) == pytest.approx(gm_id, rel=0.02)
    assert point.id == pytest.approx(gm / gm_id, rel=1e-9)


def test_width_for_gm_holds_in_ngspice(table, tmp_path):
    point = table.size("nmos", 10e-3, 12.0, 0.13, 0.6, 0.0)
    assert point.fingers == math.ceil(point.width_um / 5)
    found = operating_point(tmp_path, f"X1 d g 0 0 sg13_lv_nmos w={point.width_um:.3f}u l=0.13u ng={point.fingers}",
                            ["VD d 0 0.6", f"VG g 0 {point.vgs:.5f}"], ["gm"])
    assert found["gm"] == pytest.approx(10e-3, rel=0.02)


def test_lookups_off_the_table_are_refused(table):
    with pytest.raises(tables.TableError, match="L = 0.14 um is not in the table"):
        table.at("nmos", "gm", 0.14, 0.6, 0.6, 0.0)
    with pytest.raises(tables.TableError, match="vsb = 0.61"):
        table.at("nmos", "gm", 0.13, 0.6, 0.6, 0.61)
    with pytest.raises(tables.TableError, match="vds = 1.27"):
        table.at("nmos", "gm", 0.13, 0.6, 1.27, 0.0)
    with pytest.raises(tables.TableError, match="vds = 0.02 "):
        table.at("pmos", "gm", 0.13, 0.6, 0.02, 0.0)
    with pytest.raises(tables.TableError, match="vds = 1.27"):
        table.output("nmos", "go3", 0.13, 0.6, 1.27, 0.0)
    with pytest.raises(tables.TableError, match="gm/ID = 60"):
        table.size("nmos", 1e-3, 60, 0.13, 0.6, 0.0)
