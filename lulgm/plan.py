import math
import tomllib
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

from . import spec as spec_module

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_SPEC = ROOT / "specs" / "zigbee.toml"
NAME = "plan.toml"

# Offsets in IF periods and multiples of the IF. At a 2 MHz IF the gain tones sit at 1, 2 and 3 MHz,
# the blockers at 10 and 22 MHz (their product 2 f1 - f2 falls on the IF) and the noise band is 1 to 3 MHz.
GAIN_OFFSETS = (0.5, 1.0, 1.5)
BLOCKER_OFFSETS = (5.0, 11.0)
NOISE_BAND = (0.5, 1.5)
# A noise window of 1.4 IF periods holds two bins in the noise band, as many as 1.9 would
NOISE_PERIODS = 1.4
# The record opens this late at the least, and the rx bench may open it no later than the longest
NOISE_SETTLE = 150e-9
NOISE_LATEST = 1.2e-6
# The s11 tones sit on a grid that holds the LO, so no tone leaks into another over the window
S11_GRIDS = (4e6, 5e6, 2e6, 1e6)
# Grid steps that a tone may move from its edge or from the LO
TONE_STEPS = 4
# Whole IF periods in a record, at most, that it takes to hold whole LO periods too
LO_PERIODS_SEARCH = 8
PAD_FARADS = 60e-15
EDGE = 25e-12


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class Record:
    dbm: float
    settle: float
    window: float
    step: float

    @property
    def stop(self):
        return self.settle + self.window


@dataclass(frozen=True)
class Plan:
    """The frequencies and records of one set of benches, from the specification they serve."""
    specification: str
    f_lo: float
    f_if: float
    band: tuple
    gain_offsets: tuple
    blocker_offsets: tuple
    noise_band: tuple
    s11_tones: tuple
    conv: Record
    rx_gain: Record
    rx_tones: Record
    rx_noise: Record
    s11: Record
    noise_latest: float

    @property
    def radio(self):
        """The conversion gain tone, fLO + IF."""
        return self.f_lo + self.f_if

    @property
    def rf_band(self):
        return self.band


def _whole(value):
    return abs(value - round(value)) <= 1e-6 * max(1.0, abs(value))


def _seconds(value):
    """A record length to the femtosecond, so that it reads back from the plan file as written."""
    return round(value, 15)


def if_periods(f_lo, f_if):
    """The fewest IF periods that also hold a whole number of LO periods."""
    for count in range(1, LO_PERIODS_SEARCH + 1):
        if _whole(count * f_lo / f_if):
            return count
    raise PlanError(f"no record of up to {LO_PERIODS_SEARCH} IF periods holds whole LO periods at fLO = "
                    f"{f_lo / 1e9:.6g} GHz and IF = {f_if / 1e6:.6g} MHz")


def s11_tones(f_lo, band):
    """Three tones in the band, near its lower edge, beside the LO and near its upper edge, and their grid.

    The grid holds the LO, so that no tone leaks into another over the window. No tone sits on the LO or on
    another's image about it, since it would then read both reflections at once. Where they would, the tones
    step inward from the edges and outward from the LO, the lower first."""
    for grid in S11_GRIDS:
        if not _whole(f_lo / grid):
            continue
        points = [grid * index for index in range(math.ceil(band[0] / grid - 1e-9), math.floor(band[1] / grid + 1e-9) + 1)]
        points = [point for point in points if abs(point - f_lo) >= grid / 2]
        lows, highs = points, points[::-1]
        middles = sorted(points, key=lambda point: (abs(point - f_lo), point < f_lo))
        for total in range(3 * TONE_STEPS):
            for low_step in range(min(total, TONE_STEPS - 1), -1, -1):
                for middle_step in range(min(total - low_step, TONE_STEPS - 1) + 1):
                    high_step = total - low_step - middle_step
                    if high_step >= TONE_STEPS or max(low_step, middle_step, high_step) >= len(points):
                        continue
                    tones = (lows[low_step], middles[middle_step], highs[high_step])
                    if tones[0] < tones[1] < tones[2] and not any(
                            abs(2 * f_lo - tone - other) < grid / 2 for tone in tones for other in tones):
                        return tuple(float(round(tone)) for tone in tones), grid
    raise PlanError(f"no tone grid of {', '.join(f'{grid / 1e6:g}' for grid in S11_GRIDS)} MHz holds fLO = "
                    f"{f_lo / 1e9:.6g} GHz with three tones in {band[0] / 1e9:g} to {band[1] / 1e9:g} GHz")


def for_spec(found, noise_settle=NOISE_SETTLE, source=None):
    """The plan of a specification, with the noise record opening at noise_settle."""
    if not NOISE_SETTLE <= noise_settle <= NOISE_LATEST:
        raise PlanError(f"a noise record opening at {noise_settle * 1e9:.0f} ns lies outside "
                        f"{NOISE_SETTLE * 1e9:.0f} to {NOISE_LATEST * 1e9:.0f} ns")
    f_lo, f_if = float(round(found.f_lo)), float(round(found.f_if))
    periods = if_periods(f_lo, f_if)
    tones, grid = s11_tones(f_lo, found.band)
    return Plan(
        specification=str(source or found.source_file), f_lo=f_lo, f_if=f_if, band=tuple(found.band),
        gain_offsets=tuple(factor * f_if for factor in GAIN_OFFSETS),
        blocker_offsets=tuple(factor * f_if for factor in BLOCKER_OFFSETS),
        noise_band=tuple(factor * f_if for factor in NOISE_BAND), s11_tones=tones,
        conv=Record(-60.0, 50e-9, _seconds(periods / f_if), 5e-12),
        # The gain tones' lowest sits at half the IF, so their record holds two IF periods
        rx_gain=Record(-60.0, 50e-9, _seconds(2 * periods / f_if), 5e-12),
        # The sweep of the mended point put compression at -38 dBm at ff_cold, and the drive sits 6 dB below it. A
        # window from 50 ns read the intercept at -40 dBm 0.2 to 0.8 dB above one from 0.3 us, where the two-tone
        # bias has settled.
        rx_tones=Record(-44.0, 0.3e-6, _seconds(periods / f_if), 2.5e-12),
        rx_noise=Record(-200.0, noise_settle, _seconds(NOISE_PERIODS / f_if), 5e-12),
        # Gear at 5 ps damps the bondwire network enough to read a -28 dB match 0.6 dB low, hence 2.5 ps
        s11=Record(-50.0, 50e-9, _seconds(1 / grid), 2.5e-12),
        noise_latest=NOISE_LATEST)


def default():
    """The plan of the signed-off benches, from the default specification."""
    return for_spec(spec_module.load(DEFAULT_SPEC), source="specs/zigbee.toml")


# PLAN FILE

def text(plan):
    scalars = {name: value for name, value in asdict(plan).items() if not isinstance(value, dict)}
    lines = [f"# Frequencies and records of the benches beside this file, written by lulgm netlist from {plan.specification}"]
    for name, value in scalars.items():
        if isinstance(value, str):
            lines.append(f'{name} = "{value}"')
        elif isinstance(value, (tuple, list)):
            lines.append(f"{name} = [{', '.join(f'{item:.9g}' for item in value)}]")
        else:
            lines.append(f"{name} = {value:.9g}")
    for name in ("conv", "rx_gain", "rx_tones", "rx_noise", "s11"):
        record = getattr(plan, name)
        lines += ["", f"[{name}]", *(f"{field.name} = {getattr(record, field.name):.9g}" for field in fields(Record))]
    return "\n".join(lines) + "\n"


def write(plan, folder):
    path = Path(folder) / NAME
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(plan))
    return path


def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlanError(f"{where} = {value!r} is not a number")
    return float(value)


def parse(content, source="<text>"):
    try:
        data = tomllib.loads(content)
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{source}: not readable as TOML: {error}") from None
    values = {}
    for field in fields(Plan):
        where = f"{source}: {field.name}"
        if field.name not in data:
            raise PlanError(f"{where} is missing")
        value = data[field.name]
        if field.type is str:
            if not isinstance(value, str):
                raise PlanError(f"{where} = {value!r} is not a string")
        elif field.type is Record:
            if not isinstance(value, dict) or set(value) != {item.name for item in fields(Record)}:
                raise PlanError(f"{where} is not a table of {', '.join(item.name for item in fields(Record))}")
            value = Record(**{name: _number(f"{where}.{name}", item) for name, item in value.items()})
            if not (value.settle >= 0 and value.window > 0 and value.step > 0):
                raise PlanError(f"{where} has a negative settle or a window or step that is not positive")
        elif field.type is tuple:
            if not isinstance(value, list) or not value:
                raise PlanError(f"{where} = {value!r} is not a list of numbers")
            value = tuple(_number(where, item) for item in value)
            if min(value) <= 0:
                raise PlanError(f"{where} holds a frequency that is not positive")
        else:
            value = _number(where, value)
            if value <= 0:
                raise PlanError(f"{where} = {value:g} is not positive")
        values[field.name] = value
    if unknown := sorted(set(data) - set(values)):
        raise PlanError(f"{source}: unknown keys {', '.join(unknown)}")
    found = Plan(**values)
    if len(found.band) != 2 or not found.band[0] <= found.f_lo <= found.band[1]:
        raise PlanError(f"{source}: fLO = {found.f_lo:g} Hz lies outside the band {found.band}")
    if len(found.noise_band) != 2 or not found.noise_band[0] < found.noise_band[1]:
        raise PlanError(f"{source}: noise_band is not a rising pair")
    return found


def load(folder):
    """The plan beside a set of benches."""
    path = Path(folder) / NAME
    if not path.is_file():
        raise PlanError(f"{path}: no bench plan; lulgm netlist writes one beside the benches")
    return parse(path.read_text(), str(path))


def later(plan, noise_settle):
    """The same plan with the noise record opening later."""
    return replace(plan, rx_noise=replace(plan.rx_noise, settle=noise_settle))
