import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict = field(hash=False, compare=False)


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise LayoutError(f"'{text}' is no SPICE number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuit(path, name):
    """(ports, devices) of subcircuit NAME in the SPICE file PATH."""
    path = Path(path)
    ports, devices, inside = None, [], False
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword[0] in "xmr":
            plain = [word for word in words[1:] if "=" not in word]
            params = {key.lower(): number(value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
            devices.append(Device(words[0], tuple(plain[:-1]), plain[-1].lower(), params))
    if ports is None:
        raise LayoutError(f"{path} has no subcircuit {name}")
    return ports, devices
