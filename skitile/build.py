"""Build every cell's layout, schematic and ring statement"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import BUILD, capstack, cells, converter, matched, phase_layout, phase_source, schematic, switch
from .kit import KitError
from .magic import GenerationError


def ring_statement(cell, gds, rings):
    return {
        "cell": cell.name,
        "layout": str(gds),
        "rings": [{"kind": one.kind, "port": one.port,
                   "inner_um": [value / 1000 for value in (one.inner.left, one.inner.bottom, one.inner.right, one.inner.top)],
                   "outer_um": [value / 1000 for value in (one.outer.left, one.outer.bottom, one.outer.right, one.outer.top)]}
                  for one in rings],
    }


def build_cell(cell, folder):
    if isinstance(cell, phase_source.PhaseSource):
        layout, top, rings = phase_layout.build(cell)
        phase_source.write(cell, folder / "spice")
    else:
        builder = {cells.Switch: switch, cells.CapStack: capstack, cells.Pair: matched, cells.Mirror: matched}[type(cell)]
        layout, top, rings = builder.build(cell)
        schematic.write(cell, folder / "spice")
    gds = folder / "gds" / f"{cell.name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    statement = folder / "rings" / f"{cell.name}.json"
    statement.parent.mkdir(parents=True, exist_ok=True)
    layout = os.path.relpath(gds, statement.parent)
    statement.write_text(json.dumps(ring_statement(cell, layout, rings), indent=1) + "\n")
    return gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skitile.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default=str(BUILD))
    args = parser.parse_args(argv)
    folder = Path(args.out)
    try:
        cell = converter.converter_cell()
        source = phase_source.phase_source()
    except (OSError, ValueError, KeyError) as error:
        print(f"design point: {error}", file=sys.stderr)
        return 1
    library = {**cells.CELLS, **{array.name: array for array in converter.arrays()}, source.name: source}
    names = args.cells or [*library, cell.name]
    unknown = [name for name in names if name not in library and name != cell.name]
    if unknown:
        print(f"no such cell: {' '.join(unknown)}", file=sys.stderr)
        return 2
    for name in names:
        start = time.monotonic()
        if name == cell.name:
            print(f"wrote the schematic of {name}: {converter.write(cell, folder / 'spice')}")
            continue
        try:
            gds = build_cell(library[name], folder)
        except (GenerationError, KitError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            return 1
        print(f"built {name} in {time.monotonic() - start:.1f} s: {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
