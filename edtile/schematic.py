"""Hand-written cell schematics"""

import re
from dataclasses import dataclass
from pathlib import Path

from edtile.template import DEVICES

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class SchematicError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float  # um
    l: float  # um

    @property
    def kind(self):
        return next(kind for kind, model in DEVICES.items() if model == self.model)

    @property
    def terminals(self):
        return (self.drain, self.source)


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    devices: tuple
    path: Path

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise SchematicError(f"{self.path}: {self.name} has no device {name}")


def value(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise SchematicError(f"{where}: '{text}' is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def logical_lines(path):
    """(line number, text) with continuation lines joined and comments dropped."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split(";")[0].split("$ ")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise SchematicError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
        else:
            lines.append((number, text.strip()))
    return lines


def parse_device(words, where):
    name = words[0]
    if len(words) < 6:
        raise SchematicError(f"{where}: device {name} needs four nets and a model")
    nets, model = words[1:5], words[5]
    if model not in DEVICES.values():
        raise SchematicError(f"{where}: device {name} has model {model}, not one of {', '.join(DEVICES.values())}")
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not key or not text:
            raise SchematicError(f"{where}: '{word}' is not a parameter of device {name}")
        parameters[key.lower()] = value(text, where)
    missing = [key for key in ("w", "l") if key not in parameters]
    if missing:
        raise SchematicError(f"{where}: device {name} has no {' or '.join(missing)}")
    if parameters["w"] <= 0 or parameters["l"] <= 0:
        raise SchematicError(f"{where}: device {name} has a size that is not positive")
    return Device(name, *nets, model, round(parameters["w"] * 1e6, 6), round(parameters["l"] * 1e6, 6))


def read(path, cell=None):
    """The subcircuit cell (default: the file's stem) of a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"schematic {path} does not exist")
    cell = cell or path.stem
    ports, devices, inside = None, [], False
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            inside = words[1] == cell
            if inside:
                if ports is not None:
                    raise SchematicError(f"{where}: {cell} is defined twice")
                ports = tuple(word for word in words[2:] if "=" not in word)
        elif keyword == ".ends":
            inside = False
        elif not inside:
            continue
        elif keyword[0] in "xm":
            devices.append(parse_device(words, where))
        else:
            raise SchematicError(f"{where}: cannot read '{text[:60]}' inside {cell}")
    if ports is None:
        raise SchematicError(f"{path} holds no .subckt {cell}")
    if inside:
        raise SchematicError(f"{path}: .subckt {cell} has no .ends")
    names = [device.name.lower() for device in devices]
    if len(set(names)) != len(names):
        raise SchematicError(f"{path}: {cell} has two devices of one name")
    return Schematic(cell, ports, tuple(devices), path)


def load(name, folder="cells/spice"):
    return read(Path(folder) / f"{name}.spice", name)
