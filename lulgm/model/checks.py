import math
import numbers
import tomllib


class ModelError(ValueError):
    pass


def _number(name, value):
    if value is None:
        raise ModelError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} = {value} is not finite")
    return value


def real(name, value):
    return _number(name, value)


def positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ModelError(f"{name} = {value:g} must be above zero")
    return value


def impedance(name, value):
    if value is None:
        raise ModelError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise ModelError(f"{name} = {value!r} is not a number")
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value.real <= 0:
        raise ModelError(f"{name} = {value:g} needs a finite, positive real part")
    return value


def _each(name, value, check):
    if value is None:
        raise ModelError(f"{name} is missing")
    if not isinstance(value, list) or not value:
        raise ModelError(f"{name} = {value!r} is not a list of numbers")
    return [check(f"{name}[{index}]", item) for index, item in enumerate(value)]


def positives(name, value):
    return _each(name, value, positive)


def reals(name, value):
    return _each(name, value, real)


def read_toml(text, where):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{where}: not readable as TOML ({error})") from None


def read_table(document, where, name, kinds):
    """Checked values of one table, given a check per key (real, positive, positives, reals)."""
    table = document.get(name)
    if not isinstance(table, dict):
        raise ModelError(f"{where}: table [{name}] is missing")
    unknown = sorted(set(table) - set(kinds))
    if unknown:
        raise ModelError(f"{where}: [{name}] has unknown keys {', '.join(unknown)}")
    return {key: check(f"{where}: [{name}] {key}", table.get(key)) for key, check in kinds.items()}
