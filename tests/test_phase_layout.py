"""Phase source layout and the block engine"""

import re
from collections import Counter

import klayout.db as db
import pytest

from skitile import cells, compose, converter, kit, phase_layout, phase_source
from tests.support import labels_of, read_top

METAL_LABELS = {kit.LABEL[pair] for pair in (kit.MET1, kit.MET2, kit.MET3)}
UNGUARDED = "_unguarded"


@pytest.fixture(scope="module")
def source():
    return phase_source.phase_source()


@pytest.fixture(scope="module")
def drawn(built, source):
    return read_top(built / "gds" / f"{source.name}.gds", source.name)


def schematic_counts(source):
    """Library cells of the rendered schematic, counted through its hierarchy."""
    text = converter.netlist(source)
    bodies = dict(re.findall(r"(?ms)^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", text))

    def count(name):
        body = bodies[name]
        if "sky130_fd_pr__" in body:
            return Counter({name: 1})
        found = Counter()
        for line in body.splitlines():
            if line.startswith("X"):
                for leaf, number in count(line.split()[-1]).items():
                    found[leaf] += number
        return found

    return count(source.name)


def test_ports_and_inner_nets_are_labelled_on_metal(drawn, source):
    layout, top = drawn
    labels = labels_of(layout, top)
    print(f"{source.name}: {len(labels)} labels in the top cell")
    for net in (*source.ports, *source.inner):
        assert net in labels, f"{net} is not labelled in the top cell"
        assert labels[net] <= METAL_LABELS, f"{net} is labelled on {labels[net]}"


def test_no_switch_has_its_own_ring(drawn, source):
    layout, top = drawn
    children = Counter(instance.cell.name for instance in top.each_inst())
    print(f"{source.name}: {sum(children.values())} instances of {len(children)} cells")
    assert all(name.endswith(UNGUARDED) for name in children)
    tap = layout.layer(*kit.TAP)
    for index in top.each_child_cell():
        child = layout.cell(index)
        assert db.Region(child.begin_shapes_rec(tap)).is_empty(), f"{child.name} draws a tap"


def test_every_schematic_device_is_placed_once(drawn, source):
    expected = schematic_counts(source)
    listed = Counter(one.cell.name for one in phase_layout.instances(source))
    layout, top = drawn
    placed = Counter(instance.cell.name.removesuffix(UNGUARDED) for instance in top.each_inst())
    print(f"schematic: {sum(expected.values())} library cells, instance list: {sum(listed.values())}, layout: {sum(placed.values())}")
    for name in sorted(expected):
        print(f"  {name}: {expected[name]}")
    assert listed == expected
    assert placed == expected


# a planted inverter: an nfet and a pfet of the logic's smallest size
N = converter.logic("nfet_01v8", 0.84)
P = converter.logic("pfet_01v8", 0.84)


def inverter(p_body="VIN", n_gate="A"):
    return [compose.Instance("XN", N, {"D": "Y", "G": n_gate, "S": "GND", "B": "GND"}),
            compose.Instance("XP", P, {"D": "Y", "G": "A", "S": "VIN", "B": p_body})]


def planted(instances):
    return compose.build("planted", instances, [[["XP"], ["XN"]]], ("A", "Y", "VIN", "GND"), "VIN", "GND")


def test_planted_inverter_builds():
    print("composing an inverter of two switches")
    layout, top, rings = planted(inverter())
    print(f"inverter: {top.bbox().width() / 1000:g} um by {top.bbox().height() / 1000:g} um, {len(rings)} rings")
    assert [one.kind for one in rings] == ["n", "p"]
    assert set(labels_of(layout, top)) >= {"A", "Y", "VIN", "GND"}


def test_pfet_body_off_the_well_is_refused():
    print("composing an inverter whose pfet body is on GND")
    with pytest.raises(ValueError, match="body of a pfet_01v8 is on GND, not VIN"):
        planted(inverter(p_body="GND"))


def test_net_with_one_pin_is_refused():
    print("composing an inverter whose nfet gate is on a net of its own")
    with pytest.raises(ValueError, match="single pin: STRAY"):
        planted(inverter(n_gate="STRAY"))


def test_mirror_cell_is_drawn_without_its_ring(source):
    layout = db.Layout()
    bare = compose.Library(layout)[source.mirror]
    print(f"{bare.cell.name}: ports left at {sorted(bare.access)}")
    assert bare.cell.name == f"{source.mirror.name}{UNGUARDED}" and not bare.rings
    assert isinstance(source.mirror, cells.Mirror)
