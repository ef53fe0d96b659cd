"""Common-centroid pair and mirror layouts and schematics"""

import re
from collections import Counter

import pytest

from skitile import cells, kit, matched, schematic
from tests.support import flat, labels_of, read_top

ROWS = [cell for cell in cells.CELLS.values() if isinstance(cell, (cells.Pair, cells.Mirror))]
PAIRS = [cell for cell in ROWS if isinstance(cell, cells.Pair)]
CENTROID_NM = 5


def drain_columns(layout, top):
    """The x of every via1 column on the diffusion, by the third of the row that it lies in."""
    diffusion = flat(layout, top, kit.DIFF).bbox()
    third = diffusion.height() / 3
    columns = {"top": set(), "middle": set(), "bottom": set()}
    for via in flat(layout, top, kit.VIA1).each():
        centre = via.bbox().center()
        if not diffusion.bottom < centre.y < diffusion.top:
            continue
        zone = "bottom" if centre.y < diffusion.bottom + third else "top" if centre.y > diffusion.top - third else "middle"
        columns[zone].add(centre.x)
    return columns


def devices(text):
    return Counter(tuple(match) for match in re.findall(r"(?m)^X([A-Z])\d+ (\w+ \w+ \w+ \w+) sky130_fd_pr__(\w+) w=(\S+) l=(\S+)$", text))


@pytest.mark.parametrize("cell", ROWS, ids=lambda cell: cell.name)
def test_ports_are_labelled_on_metal_in_the_top_cell(built, cell):
    layout, top = read_top(built / "gds" / f"{cell.name}.gds", cell.name)
    labels = labels_of(layout, top)
    print(f"{cell.name}: {sorted(labels)}")
    assert set(labels) == set(cell.ports)
    metal = {kit.LABEL[kit.MET1], kit.LABEL[kit.MET2]}
    for port in cell.ports:
        assert labels[port] <= metal, f"{port} is labelled on {labels[port]}"


@pytest.mark.parametrize("cell", ROWS, ids=lambda cell: cell.name)
def test_every_finger_and_dummy_is_drawn(built, cell):
    layout, top = read_top(built / "gds" / f"{cell.name}.gds", cell.name)
    gates = (flat(layout, top, kit.POLY) & flat(layout, top, kit.DIFF)).merged()
    sizes = Counter((gate.bbox().width(), gate.bbox().height()) for gate in gates.each())
    expected = 2 * len(cell.pattern) + 2
    print(f"{cell.name}: gates {dict(sizes)}, {expected} expected")
    assert sizes == {(kit.nm(cell.length), kit.nm(cell.width)): expected}


@pytest.mark.parametrize("cell", ROWS, ids=lambda cell: cell.name)
def test_drains_share_one_centroid(built, cell):
    layout, top = read_top(built / "gds" / f"{cell.name}.gds", cell.name)
    columns = drain_columns(layout, top)
    ring = flat(layout, top, kit.TAP).bbox().center().x
    centres = {zone: sum(found) / len(found) for zone, found in columns.items()}
    print(f"{cell.name}: columns {[len(found) for found in columns.values()]}, centroids {centres}, ring centre {ring}")
    for centre in centres.values():
        assert centre == pytest.approx(ring, abs=CENTROID_NM)
    if isinstance(cell, cells.Pair):
        assert len(columns["top"]) == len(columns["bottom"]) == cell.units
    else:
        assert len(columns["top"]) == cell.units
        assert len(columns["bottom"]) == cell.ratio * cell.units
    assert len(columns["middle"]) == len(cell.pattern) + 3


@pytest.mark.parametrize("cell", PAIRS, ids=lambda cell: cell.name)
def test_both_devices_are_wired_alike(built, cell):
    layout, top = read_top(built / "gds" / f"{cell.name}.gds", cell.name)
    diffusion = flat(layout, top, kit.DIFF).bbox()
    axis = diffusion.center().y
    plates = sorted((polygon.bbox() for polygon in flat(layout, top, kit.MET2).merged().each()), key=lambda box: box.center().y)
    rails = sorted((box for box in (polygon.bbox() for polygon in flat(layout, top, kit.MET1).merged().each())
                    if box.width() > diffusion.width() / 2 and diffusion.left < box.center().x < diffusion.right
                    and not box.overlaps(diffusion)), key=lambda box: box.center().y)
    print(f"{cell.name}: plates {[str(box) for box in plates]}, rails {[str(box) for box in rails]}")
    assert len(plates) == 3 and len(rails) == 2
    for low, high in ((plates[0], plates[2]), (rails[0], rails[1])):
        assert (low.width(), low.height()) == (high.width(), high.height())
        assert (low.left, low.right) == (high.left, high.right)
        assert axis - low.bottom == high.top - axis


@pytest.mark.parametrize("cell", ROWS, ids=lambda cell: cell.name)
def test_schematic_repeats_each_finger(cell):
    text = schematic.netlist(cell)
    print(text)
    assert re.search(rf"(?m)^\.subckt {cell.name} {' '.join(cell.ports)}$", text)
    assert not re.search(r"\bm\s*=", text)
    size = (cell.kind, f"{cell.width:g}", f"{cell.length:g}")
    if isinstance(cell, cells.Pair):
        expected = {("A", "D1 G1 S B"): cell.fingers, ("B", "D2 G2 S B"): cell.fingers, ("D", "S S S B"): 2}
    else:
        expected = {("R", "IN IN S B"): 2 * cell.units, ("O", "OUT IN S B"): 2 * cell.ratio * cell.units, ("D", "S S S B"): 2}
    assert devices(text) == Counter({key + size: count for key, count in expected.items()})


@pytest.mark.parametrize("counts", [(1, 4), (2, 8), (4, 4), (3, 2), (1, 6), (2, 2)])
def test_rows_read_the_same_both_ways(counts):
    row = cells.palindrome("R", "O", counts)
    print(f"{counts}: {row}")
    assert row == row[::-1]
    assert (row.count("R"), row.count("O")) == counts
    places = {kind: [index for index, unit in enumerate(row) if unit == kind] for kind in "RO"}
    assert sum(places["R"]) / counts[0] == pytest.approx(sum(places["O"]) / counts[1])


def test_two_odd_counts_are_refused():
    with pytest.raises(ValueError, match="both odd"):
        cells.Mirror("probe", "nfet_01v8", 2.0, 1.0, 3)


@pytest.mark.parametrize("length, refused", [(0.255, True), (0.26, False)])
def test_gates_too_short_for_their_own_contacts_are_refused(length, refused):
    print(f"L = {length} um against {cells.ALL_CONTACT_LENGTH} um")
    if refused:
        with pytest.raises(ValueError, match="every gate has its own contact"):
            cells.Pair("probe", "nfet_01v8", 4.0, length, 2)
    else:
        cells.Pair("probe", "nfet_01v8", 4.0, length, 2)


@pytest.mark.parametrize("units", [1, 3])
def test_odd_units_of_a_pair_are_refused(units):
    with pytest.raises(ValueError, match="even count"):
        cells.Pair("probe", "nfet_01v8", 4.0, 1.0, units)


def test_unknown_device_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        cells.Pair("probe", "nokit", 4.0, 1.0, 2)


@pytest.mark.parametrize("width, refused", [(1.84, True), (1.85, False)])
def test_narrowest_row_holds_three_plates(width, refused):
    spec = cells.Pair(f"probe_w{kit.nm(width)}", "nfet_01v8", width, 1.0, 2)
    print(f"building {spec.name}")
    if refused:
        with pytest.raises(ValueError, match="no room for a via1"):
            matched.build(spec)
    else:
        _, top, rings = matched.build(spec)
        assert rings and not top.bbox().empty()
