import cmath
import math
import re
import tomllib
from pathlib import Path

import pytest

from lulgm import benches, design, netlist, plan, reader, spec, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def startup_limits():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/rxfe.toml").read_text())["spec"]}
    return rows["startup_low"]["min"], rows["startup_high"]["max"]


@pytest.mark.parametrize("name", ["conv", "supply"])
def test_source_reaches_rfin_through_dc_block_and_bondwire(name):
    text = deck(name)
    assert re.search(r"(?m)^RS src rs_out 50$", text)
    assert re.search(r"(?m)^CBLOCK rs_out blk 100p$", text)
    inductor = re.search(r"(?m)^LBW blk RFIN (\S+)n$", text)
    assert inductor and 3 <= float(inductor[1]) <= 10
    # nothing else touches RFIN in the bench but the block itself
    assert len(re.findall(r"(?m)^\w+ .*\bRFIN\b", text)) == 2


LO_NAMES = ("LOIP", "LOIN", "LOQP", "LOQN")
LO_SOURCE = re.compile(r"(?m)^[BV]LO\w+ .*$")


def lo_crossings(sources, names, tmp_path):
    """Rising and falling 50% points in the second period, and the 10 to 90% rise, of each LO node."""
    loads = [f"R{name} {name} 0 1k" for name in names]
    measures = []
    for name in names:
        node = name.lower()
        measures += [f"meas tran {node}_rise when v({node})=0.6 rise=2", f"meas tran {node}_fall when v({node})=0.6 fall=2",
                     f"meas tran {node}_edge trig v({node}) val=0.12 rise=2 targ v({node}) val=1.08 rise=2"]
    text = "\n".join(["* lo probe", ".param vdd=1.2", *sources, *loads, ".tran 0.5p 1.5n", ".control", "run", *measures,
                      ".endc", ".end"])
    return spice.values(spice.run(text, tmp_path / "lo", "lo"))


@pytest.mark.parametrize("name", ["conv", "supply", "s11", "rx_gain", "rx_tones", "rx_noise"])
def test_lo_is_fifty_percent_with_quarter_period_q(name, tmp_path):
    period = 1 / plan.default().f_lo
    sources = LO_SOURCE.findall(deck(name))
    assert len(sources) == 4
    found = lo_crossings(sources, LO_NAMES, tmp_path)
    for name_ in ("loip", "loin", "loqp", "loqn"):
        high = (found[f"{name_}_fall"] - found[f"{name_}_rise"]) % period
        assert high == pytest.approx(period / 2, abs=1e-12)
        assert found[f"{name_}_edge"] == pytest.approx(0.8 * 25e-12, abs=1e-12)
    assert (found["loqp_rise"] - found["loip_rise"]) % period == pytest.approx(period / 4, abs=1e-12)
    assert (found["loin_rise"] - found["loip_rise"]) % period == pytest.approx(period / 2, abs=1e-12)
    assert (found["loqn_rise"] - found["loqp_rise"]) % period == pytest.approx(period / 2, abs=1e-12)


PULSE = re.compile(r"(?m)^V(LO\w+) (LO\w+) 0 pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)$")


def pulse_sources(text):
    return {match[1]: [reader.number(value) for value in match.groups()[2:]] for match in PULSE.finditer(text)}


@pytest.mark.parametrize("bench", ["rx_gain", "rx_tones", "rx_noise"])
@pytest.mark.parametrize("specification", ["zigbee", "channel_2420", "channel_2480"])
def test_rx_decks_read_back_pulse_delays_of_the_own_lo_period(bench, specification):
    found_plan = plan.for_spec(spec.load(ROOT / "specs" / f"{specification}.toml"))
    point = design.load(ROOT / "designs/rxfe.toml")
    sources = pulse_sources(netlist.BENCHES[bench](point, "rxfe.spice", found_plan))
    assert sorted(sources) == sorted(LO_NAMES)
    period = 1 / found_plan.f_lo
    for name, fraction in (("LOIP", 0), ("LOQP", 0.25), ("LOIN", 0.5), ("LOQN", 0.75)):
        delay, rise, fall, width, repeat = sources[name]
        # Twelve significant digits of the period at least
        assert abs(delay - fraction * period) <= 1e-12 * period
        assert abs(repeat - period) <= 1e-12 * period
        assert abs(rise + width - period / 2) <= 1e-12 * period
        assert rise == fall == plan.EDGE


@pytest.mark.parametrize("specification", ["zigbee", "channel_2480"])
def test_pulse_sources_cross_half_vdd_where_the_trapezoids_do(specification, tmp_path):
    found_plan = plan.for_spec(spec.load(ROOT / "specs" / f"{specification}.toml"))
    pulses = netlist.lo_sources(found_plan, "pulse")
    trapezoids = [re.sub(r"^B(LO\w+) (LO\w+) ", r"BT\1 T\2 ", line) for line in netlist.lo_sources(found_plan, "trapezoid")]
    found = lo_crossings(pulses + trapezoids, LO_NAMES + tuple(f"T{name}" for name in LO_NAMES), tmp_path)
    period = 1 / found_plan.f_lo
    # The trapezoids start mid-period, and the pulses low, so an edge is compared within its period
    for name in LO_NAMES:
        for edge in ("rise", "fall"):
            apart = (found[f"{name.lower()}_{edge}"] - found[f"t{name.lower()}_{edge}"] + period / 2) % period - period / 2
            assert apart == pytest.approx(0, abs=0.05e-12)


def lo_steps(option, tmp_path):
    """Time steps of the rx decks' LO sources alone from 0.9 to 1 us, where rounding first parts P and N edges."""
    sources = LO_SOURCE.findall(deck("rx_tones"))
    text = "\n".join(["* lo breakpoints", ".param vdd=1.2", *sources, *(f"R{name} {name} 0 1k" for name in LO_NAMES),
                      option, ".tran 5p 1e-06 0.9e-06 2.5e-12", ".control", "run", "wrdata steps.dat v(LOIP)", ".endc",
                      ".end"])
    spice.run(text, tmp_path / "steps", "steps")
    times = [float(line.split()[0]) for line in (tmp_path / "steps" / "steps.dat").read_text().splitlines()]
    return [later - earlier for earlier, later in zip(times, times[1:])]


def test_rx_decks_merge_lo_breakpoints_that_rounding_parts(tmp_path):
    option = re.search(r"(?m)^\.option .*$", deck("rx_tones"))[0]
    assert all(option in deck(name) for name in ("rx_gain", "rx_noise"))
    assert f"minbreak={netlist.MIN_BREAK:g}" in option
    assert min(lo_steps(option, tmp_path)) > 1e-13
    # Without the merge ngspice steps 1 fs between the parted edges
    assert min(lo_steps(".option method=gear", tmp_path)) < 1e-14


def test_an_lo_form_that_does_not_exist_is_refused():
    with pytest.raises(ValueError, match="no LO form 'square'"):
        netlist.lo_sources(plan.default(), "square")


def test_outputs_carry_one_picofarad():
    for name in ("conv", "supply"):
        loads = re.findall(r"(?m)^CL\w+ (\w+) 0 1p$", deck(name))
        assert sorted(loads) == ["IOUTN", "IOUTP", "QOUTN", "QOUTP"]


def test_startup_ramps_from_zero():
    text = deck("startup")
    assert re.search(r"(?m)^VRAMP VDD 0 pwl\(0 \{vstart\} \{tramp\} \{vdd\}\)$", text)
    assert text.count("alterparam vstart=0") == 2 and text.count(" uic") == 2


def test_bias_generator_starts_from_a_ramp(tmp_path):
    found = benches.simulate("startup", spice.corner("tt"), ROOT / "netlist/rxfe.spice", tmp_path)
    low, high = startup_limits()
    assert low <= found["ratio_min"] <= found["ratio_max"] <= high


def shunted_reference(tmp_path, keep_kick):
    # Leaks across both reference diodes make the zero-current state stable, as leaky bias
    # nodes would on silicon. Only the start-up branch then lifts the block out of it.
    text = (ROOT / "netlist/rxfe.spice").read_text()
    text = text.replace("\n.ends bias", "\nRLEAKN VBR VSS 1meg\nRLEAKP VDD P1 1meg\n.ends bias")
    if not keep_kick:
        text = re.sub(r"(?m)^XMSU3_\d+ .*\n", "", text)
    path = tmp_path / "rxfe.spice"
    path.write_text(text)
    return path


def test_startup_bench_sees_a_stuck_reference(tmp_path):
    # Without the kick the operating point lands in the zero-current state, so the ramps disagree with it.
    found = benches.simulate("startup", spice.corner("tt"), shunted_reference(tmp_path, keep_kick=False), tmp_path)
    low, high = startup_limits()
    assert not low <= found["ratio_min"] <= found["ratio_max"] <= high


def test_startup_branch_lifts_a_stuck_reference(tmp_path):
    found = benches.simulate("startup", spice.corner("tt"), shunted_reference(tmp_path, keep_kick=True), tmp_path)
    low, high = startup_limits()
    assert low <= found["ratio_min"] <= found["ratio_max"] <= high


def test_conv_chain_reads_a_stand_in_of_known_gain(tmp_path):
    # The stand-in's IF amplitude is |V(RFIN)|, and the available voltage is half the EMF, so the gain is
    # 20 log10(2 |50 / (50 + 50 + jwL + 1/(jwC))|). With L = 5.6 nH and C = 100 pF at 2.442 GHz: X = 85.92 - 0.65
    # = 85.27 ohm, |100 + j85.27| = 131.42 ohm, 2 x 50 / 131.42 = 0.7609, -2.37 dB.
    text = deck("conv")
    inductance = reader.number(re.search(r"(?m)^LBW blk RFIN (\S+)$", text)[1])
    capacitance = reader.number(re.search(r"(?m)^CBLOCK rs_out blk (\S+)$", text)[1])
    omega = 2 * math.pi * plan.default().radio
    network = 50 + 50 + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    expected = 20 * math.log10(2 * abs(50 / network))
    found = benches.simulate("conv", spice.corner("tt"), CASES / "conv_standin.spice", tmp_path)
    assert found["gain_i_db"] == pytest.approx(expected, abs=0.1)
    assert found["gain_q_db"] == pytest.approx(expected, abs=0.1)
    assert abs(found["iq_mismatch_db"]) < 0.02
