"""Extracted cell netlists"""

import re
from dataclasses import dataclass
from pathlib import Path

# Magic writes plain numbers and scale letters, so a unit or any other trailing letter is refused here
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(ValueError):
    """An extracted netlist that is missing or cannot be read."""


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE[match[2].lower() if match[2] else None]


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class Netlist:
    """One cell of a netlist that signoff extract wrote: its ports, transistors and capacitors."""

    path: Path
    name: str
    ports: tuple
    text: str
    transistors: tuple
    capacitors: tuple

    def capacitance(self, node, other=None):
        """Total capacitance on a node, or between two nodes, in F."""
        total = 0.0
        for first, second, value in self.capacitors:
            pair = {first.upper(), second.upper()}
            if node.upper() in pair and (other is None or pair == {node.upper(), other.upper()}):
                total += value
        return total


def logical_lines(text):
    """(line number, words) of every line that is no comment, with continuation lines joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1][1].extend(stripped[1:].split())
        else:
            lines.append((number, stripped.split()))
    return lines


def transistor(path, number, words):
    nodes = [word for word in words[1:] if "=" not in word]
    sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5 or "w" not in sizes or "l" not in sizes:
        raise NetlistError(f"{path}: line {number} is not a transistor: {' '.join(words)!r}")
    try:
        return Transistor(words[0], *nodes, spice_number(sizes["w"]), spice_number(sizes["l"]))
    except ValueError:
        raise NetlistError(f"{path}: line {number} is not a transistor: {' '.join(words)!r}") from None


def read_netlist(path, cell):
    """Read the subcircuit of one cell from the netlist that signoff extract wrote."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: extracted netlist of {cell} is missing (run make extract)")
    text = path.read_text(errors="replace")

    # take the lines of the cell's subcircuit
    ports, body, ended = None, [], False
    for number, words in logical_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell and ports is None:
            ports = tuple(words[2:])
        elif ports is not None and keyword == ".ends":
            ended = True
            break
        elif ports is not None:
            body.append((number, words))
    if ports is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if not ended:
        raise NetlistError(f"{path}: .subckt {cell} has no .ends")
    if not ports:
        raise NetlistError(f"{path}: .subckt {cell} has no ports")

    # sort its transistors and capacitors
    transistors, capacitors = [], []
    for number, words in body:
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] in "Xx" and nodes and "mos" in nodes[-1].lower():
            transistors.append(transistor(path, number, words))
        elif words[0][0] in "Cc":
            try:
                capacitors.append((words[1], words[2], spice_number(words[3])))
            except (IndexError, ValueError):
                raise NetlistError(f"{path}: line {number} is not a capacitor: {' '.join(words)!r}") from None
    return Netlist(path, cell, ports, text, tuple(transistors), tuple(capacitors))
