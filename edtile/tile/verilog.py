"""Structural Verilog reader"""

import re
from dataclasses import dataclass, field


class VerilogError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list
    directions: dict
    wires: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def nets(self):
        """Every net with the (instance, pin) pairs on it, in order of first use."""
        nets = {}
        for instance in self.instances:
            for pin, net in instance.pins.items():
                nets.setdefault(net, []).append((instance.name, pin))
        return nets


_MODULE = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
_DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\s+([\w\s,]+);", re.M)
_INSTANCE = re.compile(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\)\s*;", re.M | re.S)
_CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\w*)\s*\)")


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def read_module(path, name=None):
    """The module `name` (or the only one) of a structural Verilog file.

    Only named port connections to plain nets are read, since the structural sources are
    written that way. Anything else in the body fails.
    """
    try:
        text = _strip_comments(open(path).read())
    except OSError as error:
        raise VerilogError(f"{path}: cannot read: {error.strerror}") from None

    modules = _MODULE.findall(text)
    if not modules:
        raise VerilogError(f"{path}: no module found")
    if name is None:
        if len(modules) > 1:
            raise VerilogError(f"{path}: {len(modules)} modules, name the one to read")
        found = modules[0]
    else:
        found = next((module for module in modules if module[0] == name), None)
        if found is None:
            raise VerilogError(f"{path}: no module {name}")
    module_name, port_text, body = found

    ports = [port.strip() for port in port_text.split(",") if port.strip()]
    module = Module(module_name, ports, {})

    # declarations
    for kind, names in _DECLARATION.findall(body):
        for net in (part.strip() for part in names.split(",")):
            if kind == "wire":
                module.wires.append(net)
            else:
                module.directions[net] = kind
    missing = [port for port in ports if port not in module.directions]
    if missing:
        raise VerilogError(f"{path}: ports without a direction: {', '.join(missing)}")
    rest = _DECLARATION.sub("", body)

    # instances with named connections
    known = set(ports) | set(module.wires)
    for cell, instance_name, connections in _INSTANCE.findall(rest):
        pins = {}
        for pin, net in _CONNECTION.findall(connections):
            if pin in pins:
                raise VerilogError(f"{path}: {instance_name}.{pin} is connected twice, to {pins[pin] or 'nothing'} "
                                   f"and to {net or 'nothing'}")
            pins[pin] = net
        if not pins or _CONNECTION.sub("", connections).replace(",", "").strip():
            raise VerilogError(f"{path}: instance {instance_name} needs named connections to plain nets")
        for pin, net in pins.items():
            if not net:
                raise VerilogError(f"{path}: {instance_name}.{pin} is left open")
            if net not in known:
                raise VerilogError(f"{path}: {instance_name}.{pin} is on undeclared net {net}")
        module.instances.append(Instance(cell, instance_name, pins))
    leftover = _INSTANCE.sub("", rest).strip()
    if leftover:
        raise VerilogError(f"{path}: cannot read {leftover.split(chr(10))[0][:60]!r}")
    if not module.instances:
        raise VerilogError(f"{path}: module {module_name} has no instances")
    return module
