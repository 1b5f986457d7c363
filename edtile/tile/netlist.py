"""Block schematic netlist"""

import argparse
import sys
from pathlib import Path

from edtile import schematic
from edtile.tile import verilog

PROGRAM = "build/venv/bin/python -m edtile.tile.netlist"
CELLS = Path(__file__).resolve().parents[2] / "cells" / "spice"


class NetlistError(ValueError):
    pass


def cell_ports(module, folder=CELLS):
    """{cell: its subcircuit ports in order} for every cell that the module instantiates."""
    ports = {}
    for instance in module.instances:
        if instance.cell in ports:
            continue
        path = Path(folder) / f"{instance.cell}.spice"
        if not path.is_file():
            raise NetlistError(f"{instance.name}: unknown cell {instance.cell}, there is no {path}")
        try:
            ports[instance.cell] = schematic.read(path, instance.cell).ports
        except schematic.SchematicError as error:
            raise NetlistError(f"{instance.name}: {error}") from None
    return ports


def check(module, ports):
    """Fail on a pin that a cell lacks, a cell pin left open, an unused port or nets that only case tells apart."""
    for instance in module.instances:
        cell = ports[instance.cell]
        unknown = [pin for pin in instance.pins if pin not in cell]
        if unknown:
            raise NetlistError(f"{instance.name}: {instance.cell} has no pin {', '.join(unknown)} "
                               f"(its ports are {' '.join(cell)})")
        missing = [port for port in cell if port not in instance.pins]
        if missing:
            raise NetlistError(f"{instance.name}: pin {', '.join(missing)} of {instance.cell} is not connected")

    # SPICE folds case, so two Verilog nets that differ only in case would merge
    nets = list(module.ports) + [net for net in module.nets() if net not in module.ports]
    folded = {}
    for net in nets:
        other = folded.setdefault(net.lower(), net)
        if other != net:
            raise NetlistError(f"nets {other} and {net} differ only in case, which SPICE cannot tell apart")

    unused = [port for port in module.ports if port not in module.nets()]
    if unused:
        raise NetlistError(f"port {', '.join(unused)} of {module.name} reaches no instance")


def subcircuit(module, folder=CELLS):
    """Lines of the block's .subckt, one X line per instance with its pins in the cell's port order."""
    ports = cell_ports(module, folder)
    check(module, ports)
    lines = [f".subckt {module.name} {' '.join(module.ports)}"]
    for instance in module.instances:
        nets = " ".join(instance.pins[port] for port in ports[instance.cell])
        lines.append(f"X{instance.name} {nets} {instance.cell}")
    lines.append(f".ends {module.name}")
    return lines


def netlist(source, command, folder=CELLS):
    """The block's netlist file; the cell subcircuits are left to whoever reads it."""
    try:
        module = verilog.read_module(source)
    except verilog.VerilogError as error:
        raise NetlistError(str(error)) from None
    try:
        body = subcircuit(module, folder)
    except NetlistError as error:
        raise NetlistError(f"{source}: {error}") from None
    lines = [
        f"* {module.name}: schematic of the block from its structural Verilog",
        f"* written by {command}",
        f"* cells: {' '.join(sorted({instance.cell for instance in module.instances}))}",
        "",
    ]
    return "\n".join(lines + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m edtile.tile.netlist",
                                     description="Write a block's SPICE subcircuit from its structural Verilog.")
    parser.add_argument("source", help="structural Verilog of the block")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    parser.add_argument("--cells", default=str(CELLS), help="folder of the cell schematics")
    options = parser.parse_args(argv)

    command = f"{PROGRAM} {options.source} --out {options.out}"
    try:
        text = netlist(options.source, command, options.cells)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
