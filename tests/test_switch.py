"""Switch layouts and schematics"""

import re
import shutil
import subprocess
import tomllib

import klayout.db as db
import pytest

from skitile import ROOT, build, cells, kit, parasitics, schematic, switch
from tests.support import check_ring_kind, flat, labels_of, read_top

SWITCHES = [cell for cell in cells.CELLS.values() if isinstance(cell, cells.Switch)]

# the layer of each port's label
PORT_LAYERS = {"D": kit.MET2, "S": kit.MET3, "G": kit.MET1, "B": kit.MET1}

# Wiring capacitance of the first release's switches, from signoff extract with parasitics "c" on 2026-12-21
# (commit 1460b27): G to every other net, and D to S, in fF. The redrawn switches keep within them.
FIRST_RELEASE = {"switch_n16": {"gate": 3.316, "drain_source": 3.463}, "switch_p34": {"gate": 4.601, "drain_source": 7.026}}

# The worst densities at the peak current, worked by hand in doc/switch.rst, section "Current density".
HAND_DENSITY = {"switch_n16": {"drain_tine": 1.471, "source_tine": 1.515, "bus": 2.0},
                "switch_p34": {"drain_tine": 1.562, "source_tine": 1.610, "bus": 1.995}}


def top_labels(path, name):
    layout, top = read_top(path, name)
    return layout, top, labels_of(layout, top)


@pytest.mark.parametrize("cell", SWITCHES, ids=lambda cell: cell.name)
def test_ports_are_labelled_on_metal_in_the_top_cell(built, cell):
    print(f"reading the labels of {cell.name}")
    _, _, labels = top_labels(built / "gds" / f"{cell.name}.gds", cell.name)
    assert set(labels) == set(cell.ports)
    for port in cell.ports:
        assert labels[port] == {kit.LABEL[PORT_LAYERS[port]]}, f"{port} is labelled on {labels[port]}"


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


@pytest.mark.parametrize("cell", [cell for cell in cells.CELLS.values() if isinstance(cell, cells.OneKind)], ids=lambda cell: cell.name)
def test_ring_kind_follows_the_device(built, cell):
    # every cell of one device kind: the switches here, and the pairs and mirrors
    layout, top = read_top(built / "gds" / f"{cell.name}.gds", cell.name)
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


def stripes_of(layout, top):
    """The device's li stripes over its diffusion, left to right."""
    diffusion = flat(layout, top, kit.DIFF).bbox()
    shapes = [polygon.bbox() for polygon in flat(layout, top, kit.LI).merged().each()]
    inside = [shape for shape in shapes if shape.bottom < diffusion.center().y < shape.top and diffusion.left - 200 <= shape.left and shape.right <= diffusion.right + 200]
    return sorted(inside, key=lambda shape: shape.center().x)


def cuts_on(layout, top, pair, stripe):
    """The centres along y of one layer's cuts over a stripe."""
    return sorted(polygon.bbox().center().y for polygon in flat(layout, top, pair).merged().each()
                  if stripe.left <= polygon.bbox().center().x <= stripe.right)


def piece_at(region, x, y, along_x):
    """The extent, along x or along y, of the run of region through the point (x, y); 0 when region misses it."""
    probe = db.Box(x - 100000, y - 1, x + 100000, y + 1) if along_x else db.Box(x - 1, y - 100000, x + 1, y + 100000)
    for piece in (region.merged() & db.Region(probe)).merged().each():
        box = piece.bbox()
        if box.left <= x <= box.right and box.bottom <= y <= box.top:
            return box.width() if along_x else box.height()
    return 0


@pytest.mark.parametrize("cell", SWITCHES, ids=lambda cell: cell.name)
def test_current_leaves_every_stripe_along_its_length(built, cell):
    # Each drain stripe has via1 from end to end at about the least pitch, and each source stripe a stack about every STACK_PITCH.
    layout, top, _ = top_labels(built / "gds" / f"{cell.name}.gds", cell.name)
    stripes = stripes_of(layout, top)
    assert len(stripes) == cell.fingers + 1
    for index, stripe in enumerate(stripes):
        pair, step = (kit.VIA1, kit.VIA1_SIZE + kit.VIA1_SPACE) if index % 2 == 0 else (kit.VIA2, switch.STACK_PITCH)
        centres = cuts_on(layout, top, pair, stripe)
        ends = (centres[0] - stripe.bottom, stripe.top - centres[-1]) if centres else (None, None)
        gaps = [second - first for first, second in zip(centres, centres[1:])]
        print(f"{cell.name} stripe {index}: {len(centres)} cuts of {pair}, {ends} nm from the ends, gaps up to {max(gaps, default=0)} nm")
        assert centres, f"stripe {index} has no {pair}"
        # the outer cuts sit as near the stripe's ends as their enclosure allows, and geometry.spread keeps the
        # cuts at least step apart, so no gap reaches twice the step
        assert max(ends) <= 250
        assert max(gaps, default=0) < 2 * step


def densities(layout, top, cell):
    """The worst current density at the peak current, in mA/um, of the drain tines, the source tines and the buses."""
    stripes = stripes_of(layout, top)
    peak = cells.PEAK_CURRENT_MA_PER_UM * cell.width
    found = {"drain_tine": 0.0, "source_tine": 0.0, "bus": 0.0}
    for index, stripe in enumerate(stripes):
        current = peak * (1 if index in (0, len(stripes) - 1) else 2)
        # the tine where the stripe ends: the drain tine leaves at the top, the source tine at the bottom
        kind, pair, y = ("drain_tine", kit.MET2, stripe.top + 10) if index % 2 == 0 else ("source_tine", kit.MET3, stripe.bottom - 10)
        width = piece_at(flat(layout, top, pair), stripe.center().x, y, along_x=True)
        assert width > 0, f"no {pair} leaves stripe {index} of {cell.name}"
        found[kind] = max(found[kind], current / (width / 1000))

    # each bus's height where no tine joins it: the drain bus above a source stripe, the source bus below a drain stripe
    total = cells.PEAK_CURRENT_MA_PER_UM * cell.total_width
    for pair, stripe, beyond in ((kit.MET2, stripes[1], stripes[1].top), (kit.MET3, stripes[0], stripes[0].bottom)):
        region = flat(layout, top, pair).merged()
        ys = sorted({edge for piece in region.each() for edge in (piece.bbox().bottom, piece.bbox().top)
                     if (edge > beyond) == (pair == kit.MET2)}, reverse=pair == kit.MET2)
        height = piece_at(region, stripe.center().x, ys[0] - 10 if pair == kit.MET2 else ys[0] + 10, along_x=False)
        assert height > 0, f"no {pair} bus beyond stripe {stripes.index(stripe)} of {cell.name}"
        found["bus"] = max(found["bus"], total / (height / 1000))
    return found


@pytest.mark.parametrize("cell", SWITCHES, ids=lambda cell: cell.name)
def test_peak_current_density_within_the_design_density(built, cell):
    layout, top, _ = top_labels(built / "gds" / f"{cell.name}.gds", cell.name)
    found = densities(layout, top, cell)
    print(f"{cell.name}: " + ", ".join(f"{name} {value:.3f} mA/um" for name, value in found.items()))
    assert max(found.values()) <= cells.DESIGN_DENSITY_MA_PER_UM + 1e-9


@pytest.mark.parametrize("cell", SWITCHES, ids=lambda cell: cell.name)
def test_cut_currents_within_the_kit_limits(built, cell):
    # A drain stripe's met1 and tine share its current by width, so met1's share climbs into met2 at the stripe's top;
    # even through its last via1 alone it stays within via1's limit. Each cut of a stack carries the stack's share.
    layout, top, _ = top_labels(built / "gds" / f"{cell.name}.gds", cell.name)
    stripes = stripes_of(layout, top)
    inner = 2 * cells.PEAK_CURRENT_MA_PER_UM * cell.width
    met1 = cells.DRAIN_MET1_UM
    share = inner * met1 / (met1 + cells.DRAIN_TINE_UM)
    stacks = min(len(cuts_on(layout, top, kit.VIA2, stripe)) for stripe in stripes[1::2])
    vias = min(len(cuts_on(layout, top, kit.VIA1, stripe)) for stripe in stripes[::2])
    print(f"{cell.name}: {inner:.3f} mA on an inner stripe, met1's share {share:.3f} mA, {vias} via1 on a drain stripe, {stacks} stacks on a source stripe")
    assert share <= kit.VIA1_DC_MA
    assert inner / (met1 + cells.DRAIN_TINE_UM) <= kit.MET1_DC_MA_PER_UM
    assert inner / vias <= kit.VIA1_DC_MA
    assert inner / stacks <= min(kit.MCON_DC_MA, kit.VIA1_DC_MA)


def test_design_density_within_the_kit_limit():
    assert cells.DESIGN_DENSITY_MA_PER_UM <= kit.MET2_DC_MA_PER_UM


@pytest.mark.parametrize("name", sorted(HAND_DENSITY))
def test_densities_match_the_hand_calculation(built, name):
    # The hand figures use the drawn widths; a tine of half the width or a bus of twice the current would show.
    cell = cells.CELLS[name]
    layout, top, _ = top_labels(built / "gds" / f"{name}.gds", name)
    found = densities(layout, top, cell)
    for kind, hand in HAND_DENSITY[name].items():
        print(f"{name} {kind}: {found[kind]:.3f} mA/um from the layout, {hand} mA/um by hand")
        assert found[kind] == pytest.approx(hand, rel=0.01)


def test_widest_finger():
    print(f"widest finger {cells.WIDEST_FINGER} um")
    cells.Switch("wide", "nfet_01v8", cells.WIDEST_FINGER, 0.15, 2)
    with pytest.raises(ValueError, match="widest finger"):
        cells.Switch("too_wide", "nfet_01v8", cells.WIDEST_FINGER + 0.01, 0.15, 2)


@pytest.mark.parametrize("kind, width, fingers, words", [
    ("nokit_fet", 2.0, 2, "nfet_01v8 or pfet_01v8"),
    ("nfet_01v8", 2.0, 1, "2 fingers or more"),
    ("nfet_01v8", 2.005, 2, "off the 10 nm grid"),
])
def test_switch_refusals(kind, width, fingers, words):
    with pytest.raises(ValueError, match=words):
        cells.Switch("refused", kind, width, 0.15, fingers)


@pytest.mark.parametrize("total, width, fingers", [(16, 4.0, 4), (34, 4.25, 8), (39, 3.9, 10), (10, 5.0, 2), (20, 5.0, 4), (14, 3.5, 4), (15, 5.0, 3)])
def test_sized_takes_the_fewest_fingers(total, width, fingers):
    cell = cells.Switch.sized("sized", "pfet_01v8", total, 0.15)
    print(f"{total} um: {cell.fingers} fingers of {cell.width} um")
    assert (cell.width, cell.fingers) == (width, fingers)
    assert cell.total_width == pytest.approx(total)


def test_sized_refuses_a_width_off_the_grid():
    with pytest.raises(ValueError, match="splits"):
        cells.Switch.sized("sized", "nfet_01v8", 16.005, 0.15)


def test_every_switch_is_a_signoff_cell():
    # so that signoff run checks the extra sizes' drc, lvs and pex as it checks the others
    config = tomllib.loads((ROOT / "signoff" / "skitile.toml").read_text())
    listed = {entry["name"] for entry in config["cell"]}
    assert {cell.name for cell in SWITCHES} <= listed
    assert {"switch_n10", "switch_p39"} <= {cell.name for cell in SWITCHES}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Magic's netlists of the two benched switches, extracted by signoff from the project's build."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the switches cannot be extracted")
    folder = tmp_path_factory.mktemp("extracted")
    command = ["signoff", "extract", "signoff/skitile.toml", *FIRST_RELEASE, "--to", str(folder)]
    print(f"running {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    if done.returncode:
        pytest.fail(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return {name: parasitics.couplings((folder / f"{name}.spice").read_text(), name) for name in FIRST_RELEASE}


@pytest.mark.parametrize("name", sorted(FIRST_RELEASE))
def test_wiring_no_larger_than_the_first_release(extracted, name):
    found = extracted[name]
    gate, drain_source = parasitics.on(found, "G") * 1e15, parasitics.between(found, "D", "S") * 1e15
    first = FIRST_RELEASE[name]
    print(f"{name}: gate wiring {gate:.3f} fF (first release {first['gate']}), D to S {drain_source:.3f} fF (first release {first['drain_source']})")
    assert 0 < gate <= first["gate"]
    assert 0 < drain_source <= first["drain_source"]
