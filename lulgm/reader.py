import re
from dataclasses import dataclass, field
from pathlib import Path

# ngspice's scale factors. M is milli, as in ngspice, and letters after a number are its unit.
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
# A semicolon starts a comment anywhere, a dollar sign only before white space or the end of the line,
# since kpex names its nets and devices with dollar signs.
COMMENT = re.compile(r";.*$|\$(?=\s|$).*$")


class NetlistError(ValueError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: str = ""
    params: dict = field(default_factory=dict)

    @property
    def letter(self):
        return self.name[0].upper()

    def number(self, key):
        if key not in self.params:
            raise NetlistError(f"{self.name} has no {key}")
        try:
            return number(self.params[key])
        except NetlistError:
            raise NetlistError(f"{self.name}: {key} = {self.params[key]!r} is no SPICE number") from None


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"{text!r} is no SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """Lines with comments gone and + continuations joined, each as (line number, text)."""
    lines = []
    for index, raw in enumerate(text.splitlines(), 1):
        if raw.lstrip().startswith("*"):
            continue
        line = COMMENT.sub("", raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {index}: a continuation line with nothing before it")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((index, line))
    return lines


def element(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words[1:] if "=" not in word]
    params = {key.lower(): value for key, _, value in (word.partition("=") for word in words[1:] if "=" in word)}
    name, letter = words[0], words[0][0].upper()
    if letter == "X":
        if len(plain) < 2:
            raise NetlistError(f"{name} names no nodes or no subcircuit: {line}")
        return Element(name, plain[:-1], model=plain[-1], params=params)
    if letter == "M":
        if len(plain) < 5:
            raise NetlistError(f"{name} needs four nodes and a model: {line}")
        return Element(name, plain[:4], model=plain[4], params=params)
    if letter in "RCL":
        if len(plain) < 3:
            raise NetlistError(f"{name} needs two nodes and a value: {line}")
        return Element(name, plain[:2], value=plain[2], params=params)
    return Element(name, plain, params=params)


def read(text, where="netlist"):
    """Subcircuits of a SPICE text by lower-case name, and the lines outside them (keyword lines dropped).

    A subcircuit defined twice keeps its first definition, as in ngspice."""
    found, top, current = {}, [], None
    for line_number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        try:
            if keyword == ".subckt":
                if current is not None or len(words) < 2:
                    raise NetlistError(f"a .subckt inside {current.name}" if current else "a .subckt with no name")
                current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                found.setdefault(current.name.lower(), current)
                current = None
            elif keyword.startswith("."):
                continue
            else:
                (current.elements if current else top).append(element(line))
        except NetlistError as error:
            raise NetlistError(f"{where}:{line_number}: {error}") from None
    if current is not None:
        raise NetlistError(f"{where}: subcircuit {current.name} has no .ends")
    return found, top


def subcircuit(path, name):
    """One subcircuit of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"there is no netlist {path}")
    found, _ = read(path.read_text(), str(path))
    if name.lower() not in found:
        raise NetlistError(f"{path} has no subcircuit {name}")
    return found[name.lower()]
