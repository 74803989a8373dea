from dataclasses import dataclass, field

from .. import reader


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict = field(hash=False, compare=False)


def number(text):
    try:
        return reader.number(text)
    except reader.NetlistError as error:
        raise LayoutError(str(error)) from None


def read_subcircuit(path, name):
    """(ports, devices) of subcircuit NAME in the SPICE file PATH."""
    try:
        circuit = reader.subcircuit(path, name)
        devices = [Device(element.name, tuple(element.nodes), element.model.lower(),
                          {key: element.number(key) for key in element.params})
                   for element in circuit.elements]
    except reader.NetlistError as error:
        raise LayoutError(str(error)) from None
    return circuit.ports, devices
