"""Cell LEF reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = "SIGNAL"
    rects: list = field(default_factory=list)

    def on_layer(self, layer):
        return [rect[1:] for rect in self.rects if rect[0] == layer]


@dataclass
class Macro:
    name: str
    width: float = 0.0
    height: float = 0.0
    cell_class: str = ""
    pins: dict = field(default_factory=dict)


_TOKEN = re.compile(r"[^\s;]+|;")


def read_macros(paths):
    """Every MACRO of the given LEF files by name, with its size and pin rectangles in um.

    A file with neither MACRO nor SITE fails, and so does a macro that two files give different sizes.
    """
    macros = {}
    origins = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LefError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None
        words = set(_TOKEN.findall(re.sub(r"#[^\n]*", "", text)))
        if not words & {"MACRO", "SITE"}:
            raise LefError(f"{path}: no MACRO or SITE, not a cell LEF")
        for macro in _macros(path, text):
            known = macros.get(macro.name)
            if known and (known.width, known.height) != (macro.width, macro.height):
                raise LefError(f"{path}: macro {macro.name} is {macro.width} x {macro.height} um here and "
                               f"{known.width} x {known.height} um in {origins[macro.name]}")
            macros[macro.name] = macro
            origins[macro.name] = path
    return macros


def _macros(path, text):
    tokens = _TOKEN.findall(re.sub(r"#[^\n]*", "", text))
    position = 0

    def take(count):
        nonlocal position
        if position + count > len(tokens):
            raise LefError(f"{path}: ends inside a statement")
        part = tokens[position:position + count]
        position += count
        return part

    def number(token):
        try:
            return float(token)
        except ValueError:
            raise LefError(f"{path}: expected a number, got {token!r}") from None

    while position < len(tokens):
        if tokens[position] != "MACRO":
            position += 1
            continue
        _, name = take(2)
        macro = Macro(name)
        pin = None
        layer = None
        block = False
        while True:
            [token] = take(1)

            # PORT and OBS end with a bare END
            if token in ("PORT", "OBS"):
                block = True
            elif token == "END" and block:
                block = False
            elif token == "END" and pin is None:
                [end] = take(1)
                if end != name:
                    raise LefError(f"{path}: MACRO {name} ends as {end}")
                break
            elif token == "CLASS" and pin is None:
                macro.cell_class = " ".join(_until_semicolon(take, path))
            elif token == "SIZE":
                width, by, height, end = take(4)
                if by != "BY" or end != ";":
                    raise LefError(f"{path}: MACRO {name} has a garbled SIZE")
                macro.width, macro.height = number(width), number(height)
            elif token == "PIN":
                [pin_name] = take(1)
                pin = Pin(pin_name)
            elif token == "DIRECTION" and pin is not None:
                pin.direction = " ".join(_until_semicolon(take, path))
            elif token == "USE" and pin is not None:
                pin.use = " ".join(_until_semicolon(take, path))
            elif token == "LAYER":
                [layer] = take(1)
                _until_semicolon(take, path)
            elif token == "RECT":
                values = _until_semicolon(take, path)
                if len(values) != 4:
                    raise LefError(f"{path}: MACRO {name} has a RECT of {len(values)} numbers")
                if pin is not None and block:
                    pin.rects.append((layer, *(number(value) for value in values)))
            elif token == "END" and pin is not None:
                [end] = take(1)
                if end == pin.name:
                    macro.pins[pin.name] = pin
                    pin = None
        if macro.width <= 0 or macro.height <= 0:
            raise LefError(f"{path}: MACRO {name} has no SIZE")
        yield macro


def _until_semicolon(take, path):
    values = []
    while True:
        [token] = take(1)
        if token == ";":
            return values
        values.append(token)
