"""SPICE subcircuits of the cells, written apart from their layouts"""

import dataclasses

from .templates import render


def netlist(cell):
    return render(cell.template, cell=cell, **dataclasses.asdict(cell))


def write(cell, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.spice"
    path.write_text(netlist(cell))
    return path
