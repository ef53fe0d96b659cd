"""Capacitor stack layouts and schematics"""

import re

import pytest

from skitile import ROOT, capstack, cells, kit, schematic
from tests.support import flat, labels_of, read_top

STACKS = [cell for cell in cells.CELLS.values() if isinstance(cell, cells.CapStack)]

# try every option on a small array, 2 rows x 3 columns of 10 um
OPTIONS = [cells.CapStack(f"probe_{'mos' if mos else 'mim'}_{'dummies' if dummies else 'bare'}", 2, 3, unit=10.0,
                          dummies=dummies, mos=mos)
           for mos in (True, False) for dummies in (True, False)]

MIM_LINE = re.compile(r"(?m)^XC(\d+)_(\d+) (\w+) (\w+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$")
PFET_LINE = re.compile(r"(?m)^XM\d+_\d+_[01] BOT (\w+) BOT BOT sky130_fd_pr__pfet_01v8 w=(\S+) l=(\S+)$")

# match each area parameter of the deck to its array
DECK_AREAS = {"area_power": "capstack_power", "area_matched": "capstack_matched"}
AREA_TOLERANCE_UM2 = 0.01


def is_dummy(spec, row, column):
    """Outer ring of the grid when the spec asks for dummies, worked out apart from CapStack.is_dummy."""
    last_row, last_column = spec.rows + 1, spec.columns + 1
    return spec.dummies and (row in (0, last_row) or column in (0, last_column))


def deck_areas(text):
    lines = re.findall(r"(?m)^\.param\b.*\barea_\w+=.*$", text)
    assert len(lines) == 1, f"the deck has {len(lines)} .param lines with areas"
    return {name: float(value) for name, value in re.findall(r"\b(area_\w+)=([-+0-9.eE]+)", lines[0])}


def stale_areas(deck, drawn):
    """The deck parameters whose area differs from the drawn one by more than the tolerance."""
    return {name: (deck.get(name), drawn[cell]) for name, cell in DECK_AREAS.items()
            if deck.get(name) is None or abs(deck[name] - drawn[cell]) > AREA_TOLERANCE_UM2}


@pytest.fixture(scope="module", params=OPTIONS, ids=lambda spec: spec.name)
def option(request):
    spec = request.param
    print(f"building {spec.name}: {spec.grid_rows} x {spec.grid_columns} units of {spec.unit:g} um")
    layout, top, _ = capstack.build(spec)
    return spec, layout, top, schematic.netlist(spec)


@pytest.fixture(scope="module")
def drawn_boxes(built):
    boxes = {}
    for cell in STACKS:
        _, top = read_top(built / "gds" / f"{cell.name}.gds", cell.name)
        boxes[cell.name] = top.dbbox()
        print(f"{cell.name}: bounding box {boxes[cell.name].width():.3f} x {boxes[cell.name].height():.3f} um")
    return boxes


@pytest.fixture(scope="module")
def drawn_areas(drawn_boxes):
    return {name: box.width() * box.height() for name, box in drawn_boxes.items()}


@pytest.fixture(scope="module")
def drawn_heights(drawn_boxes):
    return {name: box.height() for name, box in drawn_boxes.items()}


@pytest.mark.parametrize("cell", STACKS, ids=lambda cell: cell.name)
def test_ports_are_labelled_on_metal_in_the_top_cell(built, cell):
    print(f"reading the labels of {cell.name}")
    layout, top = read_top(built / "gds" / f"{cell.name}.gds", cell.name)
    labels = labels_of(layout, top)
    metal = {kit.LABEL[kit.MET1], kit.LABEL[kit.MET2], kit.LABEL[kit.MET3]}
    print(f"{cell.name}: {labels}")
    assert set(labels) == set(cell.ports)
    for port in cell.ports:
        assert labels[port] <= metal, f"{port} is labelled on {labels[port]}"


def test_every_option_builds_with_its_ports(option):
    spec, layout, top, _ = option
    assert top.name == spec.name
    assert set(labels_of(layout, top)) == set(spec.ports)


def test_one_capm_per_unit_and_per_mim_line(option):
    spec, layout, top, text = option
    capm = flat(layout, top, kit.CAPM)
    mims = MIM_LINE.findall(text)
    print(f"{spec.name}: {capm.count()} capm shapes, {len(mims)} MiM lines")
    assert capm.count() == spec.grid_rows * spec.grid_columns
    assert capm.merged().count() == capm.count()
    assert len(mims) == capm.count()


def test_one_gate_per_pfet_line(option):
    spec, layout, top, text = option
    gates = list((flat(layout, top, kit.POLY) & flat(layout, top, kit.DIFF)).merged().each())
    pfets = PFET_LINE.findall(text)
    print(f"{spec.name}: {len(gates)} gate regions, {len(pfets)} pfet lines")
    assert len(gates) == len(pfets)
    assert len(pfets) == (2 * spec.grid_columns * len(spec.stacks) if spec.mos else 0)
    assert sorted(kit.nm(float(width)) for _, width, _ in pfets) == sorted(gate.bbox().height() for gate in gates)


def test_gates_span_their_stack(option):
    spec, layout, top, _ = option

    # find the rows from the capm plates
    plates = [polygon.bbox() for polygon in flat(layout, top, kit.CAPM).each()]
    rows = sorted({(box.bottom, box.top) for box in plates})
    assert len(rows) == spec.grid_rows

    # sort each gate into the stack around its centre
    gates = [gate.bbox() for gate in (flat(layout, top, kit.POLY) & flat(layout, top, kit.DIFF)).merged().each()]
    if not spec.mos:
        print(f"{spec.name}: {len(gates)} gate regions without MOS capacitors")
        assert gates == []
        return
    for first, count in spec.stacks:
        bottom, top_edge = rows[first][0], rows[first + count - 1][1]
        own = [gate for gate in gates if bottom <= gate.center().y <= top_edge]
        heights = sorted({gate.height() for gate in own})
        widths = sorted({gate.width() for gate in own})
        print(f"{spec.name}: rows {first} to {first + count - 1} hold {len(own)} gates, {widths} x {heights} nm")
        assert len(own) == 2 * spec.grid_columns
        assert heights == [kit.nm(spec.mos_width(count))]
        assert widths == [kit.nm(spec.mos_length)]


def test_schematic_ties_dummies_to_bot(option):
    spec, _, _, text = option
    print(text)
    assert re.search(rf"(?m)^\.subckt {spec.name} TOP BOT SUB$", text)
    mims = MIM_LINE.findall(text)
    places = {(int(row), int(column)) for row, column, *_ in mims}
    assert places == {(row, column) for row in range(spec.grid_rows) for column in range(spec.grid_columns)}
    dummies = 0
    for row, column, capm, met3, width, length in mims:
        dummy = is_dummy(spec, int(row), int(column))
        dummies += dummy
        assert (capm, met3) == ("BOT", "BOT" if dummy else "TOP"), f"XC{row}_{column} has its plates on {capm} and {met3}"
        assert float(width) == float(length) == spec.unit
    print(f"{spec.name}: {dummies} dummies of {len(mims)} units")
    assert dummies == (2 * (spec.rows + spec.columns) + 4 if spec.dummies else 0)
    assert not re.search(r"\bm\s*=", text)


@pytest.mark.parametrize("rows, dummies, expected", [
    (9, True, [(0, 1), (1, 3), (4, 3), (7, 3), (10, 1)]),
    (5, False, [(0, 3), (3, 2)]),
    (4, False, [(0, 4)]),
    (1, False, [(0, 1)]),
])
def test_stacks_partition_the_rows(rows, dummies, expected):
    spec = cells.CapStack("probe", rows, 2, dummies=dummies)
    print(f"{rows} rows, dummies {dummies}: {spec.stacks}")
    assert spec.stacks == expected
    covered = [row for first, count in spec.stacks for row in range(first, first + count)]
    assert covered == list(range(spec.grid_rows))


@pytest.mark.parametrize("rows, columns, unit", [
    (0, 3, 10.0),
    (2, 0, 10.0),
    (2, 3, 31.0),
    (2, 3, 1.5),
    (2, 3, 10.005),
    (2, 3, 10.025),
    (2, 3, 10.001),
])
def test_bad_parameters_are_refused(rows, columns, unit):
    print(f"asking for {rows} x {columns} units of {unit:g} um")
    with pytest.raises(ValueError):
        cells.CapStack("probe", rows, columns, unit=unit)


def test_deck_areas_match_the_drawn_arrays(drawn_areas):
    deck = deck_areas((ROOT / "benches" / "capstack.sp").read_text())
    print(f"deck areas: {deck}, drawn: {drawn_areas}")
    assert set(deck) == set(DECK_AREAS)
    assert stale_areas(deck, drawn_areas) == {}


def test_stale_deck_area_is_caught(drawn_areas, drawn_heights):
    # Narrow the power array by one 10 nm step, the least change that the layout can make.
    narrowed = drawn_areas["capstack_power"] - 0.01 * drawn_heights["capstack_power"]
    current = f".param area_power={drawn_areas['capstack_power']:.2f} area_matched={drawn_areas['capstack_matched']:.2f}"
    stale = f".param area_power={narrowed:.2f} area_matched={drawn_areas['capstack_matched']:.2f}"
    print(f"current: {current}, stale: {stale}")
    assert stale_areas(deck_areas(current), drawn_areas) == {}
    assert set(stale_areas(deck_areas(stale), drawn_areas)) == {"area_power"}
