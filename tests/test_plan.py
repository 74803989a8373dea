import math
from pathlib import Path

import pytest

from lulgm import plan, spec

ROOT = Path(__file__).resolve().parent.parent
ZIGBEE = (ROOT / "specs/zigbee.toml").read_text()


def plan_of(text):
    return plan.for_spec(spec.parse(text, "case.toml"))


def images_apart(found, grid):
    tones = found.s11_tones
    return all(abs(2 * found.f_lo - tone - other) >= grid / 2 for tone in tones for other in tones)


# DEFAULT SPECIFICATION

def test_default_plan_is_that_of_the_signed_off_benches():
    found = plan.default()
    assert (found.f_lo, found.f_if, found.radio) == (2.44e9, 2e6, 2.442e9)
    assert found.gain_offsets == (1e6, 2e6, 3e6) and found.blocker_offsets == (10e6, 22e6)
    assert found.noise_band == (1e6, 3e6)
    # 2.400 GHz is the image of 2.480 GHz about the LO, so the low tone steps up to 2.404 GHz
    assert found.s11_tones == (2.404e9, 2.444e9, 2.480e9)
    assert (found.conv.settle, found.conv.window, found.conv.step) == (50e-9, 0.5e-6, 5e-12)
    assert found.rx_gain.window == 1e-6 and found.rx_tones.window == 0.5e-6
    assert (found.rx_noise.settle, found.rx_noise.window) == (150e-9, pytest.approx(0.7e-6))
    assert (found.s11.window, found.s11.step, found.s11.dbm) == (0.25e-6, 2.5e-12, -50.0)


def test_committed_plan_is_the_default():
    assert plan.load(ROOT / "benches") == plan.default()


# OTHER FREQUENCIES

def test_another_lo_and_if_move_every_tone():
    found = plan.for_spec(spec.load(ROOT / "specs/channel_2420.toml"))
    assert (found.f_lo, found.f_if) == (2.42e9, 2.5e6)
    assert found.gain_offsets == (1.25e6, 2.5e6, 3.75e6)
    # The product 2 f1 - f2 falls on the IF
    first, second = found.blocker_offsets
    assert abs(2 * first - second) == found.f_if
    assert found.noise_band == (1.25e6, 3.75e6)
    # Two DFT bins of the noise window lie in the noise band
    bins = [k / found.rx_noise.window for k in range(1, 10)]
    assert len([frequency for frequency in bins if found.noise_band[0] <= frequency <= found.noise_band[1]]) == 2
    assert found.s11_tones == (2.40e9, 2.424e9, 2.48e9) and images_apart(found, 4e6)
    assert found.conv.window == pytest.approx(0.4e-6)


def test_records_hold_whole_lo_and_if_periods():
    # 2.405 GHz over 3 MHz is 801.67, so a whole number of LO periods takes three IF periods
    found = plan_of(ZIGBEE.replace("{value = 2.44,", "{value = 2.405,").replace("{value = 2.0,", "{value = 3.0,"))
    assert found.conv.window == pytest.approx(1e-6)
    assert math.isclose(found.conv.window * found.f_lo, round(found.conv.window * found.f_lo), abs_tol=1e-6)
    # 2.405 GHz lies on a 5 MHz grid, not on a 4 MHz one
    assert found.s11.window == pytest.approx(0.2e-6) and images_apart(found, 5e6)
    assert all(round(tone / 5e6) * 5e6 == tone for tone in found.s11_tones)


@pytest.mark.parametrize("f_lo, tones", [(2.48, (2.400e9, 2.472e9, 2.476e9)), (2.40, (2.404e9, 2.408e9, 2.480e9))])
def test_lo_at_a_band_edge_gets_its_tones(f_lo, tones):
    # The tone on the LO's own edge steps inward, and the tone beside the LO must not be its image
    found = plan_of(ZIGBEE.replace("{value = 2.44,", f"{{value = {f_lo},"))
    assert found.s11_tones == tones and images_apart(found, 4e6)


@pytest.mark.parametrize("f_lo", [2.40, 2.48])
def test_lo_on_a_band_edge_writes_a_plan_that_reads_back(f_lo, tmp_path):
    found = plan_of(ZIGBEE.replace("{value = 2.44,", f"{{value = {f_lo},"))
    assert found.f_lo in found.band
    assert plan.load(plan.write(found, tmp_path).parent) == found


def test_eight_if_periods_are_searched():
    # 2.44025 GHz over 2 MHz is 1220.125 LO periods an IF period, and 2.441 GHz over 1.6 MHz 1525.625, each whole
    # only over eight. The second also holds its s11 tones on a 1 MHz grid.
    assert plan.if_periods(2.44025e9, 2e6) == plan.LO_PERIODS_SEARCH == 8
    found = plan_of(ZIGBEE.replace("{value = 2.44,", "{value = 2.441,").replace("{value = 2.0,", "{value = 1.6,"))
    assert found.conv.window == pytest.approx(5e-6)


def test_no_whole_record_is_refused():
    # 2.4401 GHz over 2.3 MHz needs 23 IF periods for whole LO periods
    with pytest.raises(plan.PlanError, match="holds whole LO periods"):
        plan_of(ZIGBEE.replace("{value = 2.44,", "{value = 2.4401,").replace("{value = 2.0,", "{value = 2.3,"))


@pytest.mark.parametrize("settle, refused", [(149e-9, True), (150e-9, False), (1.2e-6, False), (1.21e-6, True)])
def test_noise_start_just_past_each_end(settle, refused):
    found = spec.parse(ZIGBEE, "case.toml")
    if refused:
        with pytest.raises(plan.PlanError, match="lies outside"):
            plan.for_spec(found, settle)
    else:
        assert plan.for_spec(found, settle).rx_noise.settle == settle


# PLAN FILE

def test_plan_file_reads_back(tmp_path):
    found = plan.for_spec(spec.load(ROOT / "specs/channel_2420.toml"), 300e-9)
    assert plan.load(plan.write(found, tmp_path).parent) == found
    assert (tmp_path / plan.NAME).read_text().startswith("# Frequencies and records of the benches beside this file, "
                                                         "written by lulgm netlist")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("f_if = 2000000\n", ""), "f_if is missing"),
    (lambda text: text.replace("f_if = 2000000", 'f_if = "2 MHz"'), "f_if = '2 MHz' is not a number"),
    (lambda text: text.replace("f_if = 2000000", "f_if = 0"), "f_if = 0 is not positive"),
    (lambda text: text.replace("[conv]\ndbm = -60\n", "[conv]\n"), "conv is not a table of"),
    (lambda text: text.replace("window = 5e-07\n", "window = -5e-07\n", 1), "conv has a negative settle"),
    (lambda text: text.replace("f_lo = 2.44e+09", "f_lo = 2.5e+09"), "lies outside the band"),
    (lambda text: text.replace("noise_band = [1000000, 3000000]", "noise_band = [3000000, 1000000]"), "not a rising pair"),
    (lambda text: text.replace("specification =", "extra = 1\nspecification ="), "unknown keys extra"),
    (lambda text: text.replace("[conv]", "[conv"), "not readable as TOML"),
])
def test_garbled_plan_is_refused(edit, message):
    text = plan.text(plan.default())
    with pytest.raises(plan.PlanError, match=message):
        plan.parse(edit(text), "plan.toml")


def test_missing_plan_is_refused(tmp_path):
    with pytest.raises(plan.PlanError, match="no bench plan"):
        plan.load(tmp_path)
