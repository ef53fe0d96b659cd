"""Switch layouts and schematics"""

import re

import klayout.db as db
import pytest

from skitile import build, cells, kit, schematic
from tests.support import check_ring_kind, labels_of, read_top

SWITCHES = [cell for cell in cells.CELLS.values() if isinstance(cell, cells.Switch)]


def top_labels(path, name):
    layout, top = read_top(path, name)
    return layout, top, labels_of(layout, top)


@pytest.mark.parametrize("cell", SWITCHES, ids=lambda cell: cell.name)
def test_ports_are_labelled_on_metal_in_the_top_cell(built, cell):
    print(f"reading the labels of {cell.name}")
    _, _, labels = top_labels(built / "gds" / f"{cell.name}.gds", cell.name)
    metal = {kit.LABEL[kit.MET1], kit.LABEL[kit.MET2]}
    assert set(labels) == set(cell.ports)
    for port in cell.ports:
        assert labels[port] <= metal, f"{port} is labelled on {labels[port]}"


@pytest.mark.parametrize("cell", SWITCHES, ids=lambda cell: cell.name)
def test_one_device_with_every_finger(built, cell):
    layout, top, _ = top_labels(built / "gds" / f"{cell.name}.gds", cell.name)
    children = [instance.cell.name for instance in top.each_inst()]
    assert len(children) == 1 and children[0].startswith(cell.kind)
    gates = db.Region(top.begin_shapes_rec(layout.layer(*kit.POLY))) & db.Region(top.begin_shapes_rec(layout.layer(*kit.DIFF)))
    widths = sorted(gate.bbox().height() for gate in gates.merged().each())
    print(f"{cell.name}: {len(widths)} gates of {widths[0]} nm")
    assert len(widths) == cell.fingers
    assert all(width == kit.nm(cell.width) for width in widths)


@pytest.mark.parametrize("cell", SWITCHES, ids=lambda cell: cell.name)
def test_ring_kind_follows_the_device(built, cell):
    layout, top, _ = top_labels(built / "gds" / f"{cell.name}.gds", cell.name)
    check_ring_kind(cell.kind, layout, top)


@pytest.mark.parametrize("cell", SWITCHES, ids=lambda cell: cell.name)
def test_schematic_repeats_each_finger(cell):
    text = schematic.netlist(cell)
    print(text)
    assert re.search(rf"(?m)^\.subckt {cell.name} D G S B$", text)
    devices = re.findall(rf"(?m)^XM\d+ D G S B sky130_fd_pr__{cell.kind} w={cell.width:g} l={cell.length:g}$", text)
    assert len(devices) == cell.fingers
    assert not re.search(r"\bm\s*=", text)


def test_unknown_cell_is_refused(tmp_path, capsys):
    assert build.main(["nocell", "--out", str(tmp_path)]) == 2
    assert "no such cell: nocell" in capsys.readouterr().err
