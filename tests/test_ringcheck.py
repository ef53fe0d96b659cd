"""Ring check"""

import subprocess
import sys

import klayout.db as db
import pytest

from skitile import ROOT, cells, converter, ringcheck
from tests.cases import rings

KINDS = ["p", "n"]


def findings(path):
    """Check one statement, printing as it goes, and return its findings as text."""
    return [str(finding) for finding in ringcheck.check(path, report=print)]


def command(*paths):
    done = subprocess.run([sys.executable, "-m", "skitile.ringcheck", *map(str, paths)], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    return done


def only(found, words):
    """Whether every finding carries words, and there is one at least."""
    return bool(found) and all(words in finding for finding in found)


@pytest.mark.parametrize("kind", KINDS)
def test_clean_ring_passes(tmp_path, kind):
    print(f"checking a clean {kind} ring")
    assert findings(rings.clean(tmp_path, kind)) == []


@pytest.mark.parametrize("kind", KINDS)
def test_li_narrower_than_the_tap_passes(tmp_path, kind):
    print(f"checking a {kind} ring whose li stops 20 nm short of the tap's outer edge on one side")
    assert findings(rings.narrow_li(tmp_path, kind)) == []


def test_label_on_met2_through_via1_passes(tmp_path):
    print("checking a ring whose port label sits on met2 that reaches the ring through via1")
    assert findings(rings.via_label(tmp_path)) == []


@pytest.mark.parametrize("kind", KINDS)
def test_deleted_segment_is_open(tmp_path, kind):
    print(f"checking a {kind} ring with its top segment deleted")
    found = findings(rings.open_side(tmp_path, kind))
    assert only(found, "ring open")
    assert "gap at (0, 1.705) um" in found[0]


@pytest.mark.parametrize("order", ["first", "last"])
def test_every_break_is_placed(tmp_path, order):
    print(f"checking a ring with two unequal breaks, the longer one {order}")
    found = findings(rings.open_twice(tmp_path, order))
    assert only(found, "ring open")
    assert "(0, 1.705)" in found[0] and "(0, -1.705)" in found[0]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("cut", list(rings.CUTS))
def test_side_without_cuts_is_missing_contacts(tmp_path, kind, cut):
    print(f"checking a {kind} ring whose left side has no {cut}")
    assert only(findings(rings.bare_side(tmp_path, kind, cut)), f"contacts missing: no {cut} on the left side")


@pytest.mark.parametrize("order", ["first", "last", "corner"])
@pytest.mark.parametrize("cut", list(rings.CUTS))
def test_cut_run_limit(tmp_path, cut, order):
    pitch = rings.CUTS[cut][2]
    print(f"checking a {cut} run of {2 * pitch - 5} nm placed {order} on the bottom side")
    assert findings(rings.cut_run(tmp_path, cut, 2 * pitch - 5, order)) == []

    for run in (2 * pitch, 2 * pitch + 5):
        print(f"checking a {cut} run of {run} nm placed {order} on the bottom side")
        found = findings(rings.cut_run(tmp_path, cut, run, order))
        place = f"({rings.run_middle(run, order) / 1000:g}, {rings.BOTTOM / 1000:g}) um"
        assert len(found) == 1 and "contacts missing" in found[0] and place in found[0]


@pytest.mark.parametrize("cut", ["li", "met1"])
def test_metal_break_over_the_tap(tmp_path, cut):
    print(f"checking a ring with {cut} removed across its top side")
    found = findings(rings.metal_gap(tmp_path, "p", cut))
    assert any(finding.endswith(f"{cut} gap: {cut} over the p tap is broken across the ring at (0, 1.705) um") for finding in found)


@pytest.mark.parametrize("kind", KINDS)
def test_label_on_unconnected_metal(tmp_path, kind):
    print(f"checking a {kind} ring whose label B sits on a met1 island outside it")
    found = findings(rings.moved_label(tmp_path, kind))
    assert only(found, "ring not connected") and "(3.25, 0) um" in found[0]


@pytest.mark.parametrize("kind", KINDS)
def test_missing_label(tmp_path, kind):
    print(f"checking a {kind} ring with no label B")
    assert only(findings(rings.no_label(tmp_path, kind)), "ring not connected: no label B")


@pytest.mark.parametrize("kind", KINDS)
def test_device_outside_the_ring(tmp_path, kind):
    print(f"checking a {kind} ring with a second device outside it")
    assert only(findings(rings.stray_device(tmp_path, kind)), "device outside the ring")


def test_block_of_two_rings_passes(tmp_path):
    print("checking a block with an nfet in a p ring and a pfet in an n ring")
    assert findings(rings.block(tmp_path)) == []


@pytest.mark.parametrize("kind", KINDS)
def test_device_in_the_ring_of_the_wrong_kind(tmp_path, kind):
    print(f"checking a block with a transistor of the other kind inside its {kind} ring")
    found = findings(rings.block_wrong_kind(tmp_path, kind))
    assert len(found) == 1
    assert found[0].startswith(f"block: device outside the ring: {kind} diffusion lies outside every {ringcheck.OPPOSITE[kind]} tap loop at (")


def test_device_between_two_rings(tmp_path):
    print("checking a block with an nfet between its two rings")
    found = findings(rings.block_between(tmp_path))
    assert found == ["block: device outside the ring: n diffusion lies outside every p tap loop at (4, 0) um",
                     "block: device outside the ring: gate poly lies outside every p tap loop or n tap loop at (4, 0) um"]


@pytest.mark.parametrize("kind", KINDS)
def test_device_across_a_ring_of_a_block(tmp_path, kind):
    print(f"checking a block with diffusion drawn across the tap of its {kind} ring")
    found = findings(rings.block_across(tmp_path, kind))
    port = {"p": "GND", "n": "VIN"}[kind]
    # the strip lies partly between the rings, and partly under the tap's own implant
    assert only(found, "device outside the ring: ")
    assert any(finding.startswith(f"block ring {port}: device outside the ring: ") and f"reaches into the {kind} tap loop" in finding
               for finding in found)


def test_rings_of_one_port_are_told_apart(tmp_path):
    print("checking a block whose two rings both name GND")
    found = findings(rings.block_same_ports(tmp_path))
    assert found and all(finding.startswith("block ring GND (ring 2): ring not connected") for finding in found)


def test_nwell_notch_under_n_ring(tmp_path):
    print("checking an n ring whose nwell is notched across one side")
    assert only(findings(rings.open_well(tmp_path)), "nwell missing")


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("across", [False, True], ids=["edge", "across"])
def test_opposite_implant_over_the_tap(tmp_path, kind, across):
    other = {"p": "nsdm", "n": "psdm"}[kind]
    print(f"checking a {kind} ring with {other} over its top side, {'across its width' if across else 'through its outer edge'}")
    found = findings(rings.opposite_implant(tmp_path, kind, across))
    place = "(0, 1.705)" if across else "(0, 1.86)"
    assert any(finding.endswith(f"wrong implant: {other} lies over the {kind} ring's tap at {place} um, so that part is no {kind} tap")
               for finding in found)
    if across:
        assert any("ring open" in finding and "gap at (0, 1.705) um" in finding for finding in found)
    else:
        assert len(found) == 1


def test_nwell_frame_apart_from_the_pfet_well(tmp_path):
    print("checking an n ring on an nwell frame of its own, with the pfet in a second nwell")
    assert only(findings(rings.well_frame(tmp_path, joined=False)), "well apart: p diffusion inside the n ring lies outside the nwell under its tap at (0, 0) um")


def test_nwell_frame_joined_to_the_pfet_well_passes(tmp_path):
    print("checking an n ring on an nwell frame joined by a strap to the pfet's nwell")
    assert findings(rings.well_frame(tmp_path, joined=True)) == []


def test_p_tap_in_nwell(tmp_path):
    print("checking a p ring with nwell over the middle of its right side")
    assert only(findings(rings.tap_in_well(tmp_path)), "tap in nwell: the p tap lies in nwell at (2.205, 0) um")


@pytest.mark.parametrize("kind", KINDS)
def test_deep_nwell_cannot_be_checked(tmp_path, kind):
    print(f"checking a {kind} ring drawn over deep nwell")
    assert only(findings(rings.deep_well(tmp_path, kind)), "cannot check: deep nwell (64/18)")


@pytest.mark.parametrize("conductor", ["li", "met1"])
def test_label_only_in_a_child_cell(tmp_path, conductor):
    print(f"checking a ring whose label B lies only in the child cell label_b, on {conductor}")
    found = findings(rings.child_label(tmp_path, False, conductor))
    assert only(found, "ring not connected: no label B in ring_p itself, so the ring is not tied to a port labelled in the top cell")
    layer = {"li": "67/5", "met1": "68/5"}[conductor]
    assert f"(-2.205, -0.5) um on {layer} in child cell label_b" in found[0]


@pytest.mark.parametrize("conductor", ["li", "met1"])
def test_label_in_a_child_and_the_top_cell_passes(tmp_path, conductor):
    print(f"checking a ring labelled B on met1 in the top cell and on {conductor} in a child cell")
    assert findings(rings.child_label(tmp_path, True, conductor)) == []


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("edge", ["outer", "inner"])
@pytest.mark.parametrize("change", ["notch", "bump"])
def test_notch_or_bump_in_a_closed_ring_passes(tmp_path, kind, edge, change):
    print(f"checking a {kind} ring with a 400 nm {change} on the bottom side's {edge} edge")
    assert findings(rings.edge_change(tmp_path, kind, change, edge)) == []


@pytest.mark.parametrize("edge", ["outer", "inner"])
@pytest.mark.parametrize("change", ["notch", "bump"])
def test_notch_or_bump_past_half_the_side_moves_the_outline(tmp_path, edge, change):
    half = rings.HALF[edge]
    # A tie takes the wider reading, so a bump of exactly half moves the outline and a notch of exactly half does not.
    moves_at_half = change == "bump"
    for length, moves in ((half - 5, False), (half, moves_at_half), (half + 5, True)):
        print(f"checking a p ring with a {change} of {length} nm along the bottom side's {edge} edge, half of which is {half} nm")
        found = findings(rings.edge_change(tmp_path, "p", change, edge, length))
        if not moves:
            assert found == []
            continue
        assert only(found, "ring misplaced: the p tap loop is closed but not where stated")
        step = rings.STEP / 1000 * (1 if (change == "notch") == (edge == "outer") else -1)
        drawn = (rings.OUTER.bottom if edge == "outer" else rings.INNER.bottom) / 1000 + step
        assert f", {drawn:g})" in found[0].split("and stated")[0]


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_outline_takes_the_edge_with_most_length(side):
    print(f"reading the outline of a 1000 nm square with a 100 nm bump along its {side} side")
    square = db.Box(0, 0, 1000, 1000)
    moved = {"left": db.Box(-100, 0, 1000, 1000), "bottom": db.Box(0, -100, 1000, 1000),
             "right": db.Box(0, 0, 1100, 1000), "top": db.Box(0, 0, 1000, 1100)}[side]
    for length, outward, inward in ((495, square, square), (500, moved, square), (505, moved, moved)):
        bump = {"left": db.Box(-100, 200, 0, 200 + length), "bottom": db.Box(200, -100, 200 + length, 0),
                "right": db.Box(1000, 200, 1100, 200 + length), "top": db.Box(200, 1000, 200 + length, 1100)}[side]
        polygon = list((db.Region(square) + db.Region(bump)).merged().each())[0]
        assert ringcheck.outline(polygon, False) == outward
        assert ringcheck.outline(polygon, True) == inward


def test_diamond_ring_cannot_be_checked(tmp_path):
    print("checking a closed ring drawn as a diamond")
    assert only(findings(rings.diamond(tmp_path)), "cannot check: the p tap loop centred at (0, 0) um has no four sides along x and y")


@pytest.mark.parametrize("shift", [(5, 0), (300, 0), (0, -300)], ids=str)
def test_ring_closed_but_not_where_stated(tmp_path, shift):
    print(f"checking a clean ring whose statement is moved by {shift} nm")
    found = findings(rings.misplaced(tmp_path, shift))
    stated = rings.OUTER.moved(db.Vector(*shift))
    assert found == [f"ring_p ring B: ring misplaced: the p tap loop is closed but not where stated; it is drawn "
                     f"from (-2.41, -1.91) to (2.41, 1.91) um around a hole from (-2, -1.5) to (2, 1.5) um, and stated "
                     f"from ({stated.left / 1000:g}, {stated.bottom / 1000:g}) to ({stated.right / 1000:g}, {stated.top / 1000:g}) um "
                     f"around a hole from ({(-2000 + shift[0]) / 1000:g}, {(-1500 + shift[1]) / 1000:g}) to "
                     f"({(2000 + shift[0]) / 1000:g}, {(1500 + shift[1]) / 1000:g}) um"]


def test_statement_wholly_beside_the_ring_is_open(tmp_path):
    print("checking a clean ring whose statement is moved 6 um to the right, clear of the drawn tap")
    found = findings(rings.misplaced(tmp_path, (6000, 0)))
    assert found == ["ring_p ring B: ring open: no p tap along the declared ring from (3.59, -1.91) to (8.41, 1.91) um; "
                     "closed p tap loops lie elsewhere, from (-2.41, -1.91) to (2.41, 1.91) um"]


@pytest.mark.parametrize("case", [rings.missing_layout, rings.truncated_layout, rings.text_layout, rings.missing_statement,
                                  rings.garbled_statement, rings.unknown_kind, rings.no_rings], ids=lambda case: case.__name__)
def test_unreadable_input_cannot_be_checked(tmp_path, case):
    print(f"checking {case.__name__} from the command line")
    done = command(case(tmp_path))
    assert done.returncode != 0
    assert "cannot check" in done.stdout and "RINGCHECK FAIL" in done.stdout


def test_no_statement_found_fails(tmp_path, monkeypatch, capsys):
    print("checking the default run with no statements to read")
    monkeypatch.setattr(ringcheck, "BUILD", tmp_path)
    assert ringcheck.main([]) == 1
    assert "cannot check: no ring statements" in capsys.readouterr().out


def test_one_failing_ring_fails_the_run(tmp_path):
    print("checking a clean ring with an open one from the command line")
    assert command(rings.clean(tmp_path, "p")).returncode == 0
    assert command(rings.clean(tmp_path, "p"), rings.open_side(tmp_path, "p")).returncode == 1


def test_built_switches_pass(built):
    statements = sorted((built / "rings").glob("*.json"))
    print(f"checking the rings of {', '.join(path.stem for path in statements)}")
    assert [path.stem for path in statements] == sorted([*cells.CELLS, *(array.name for array in converter.arrays()), "phase_source"])
    for path in statements:
        assert findings(path) == []
    done = command(*statements)
    assert done.returncode == 0 and "RINGCHECK PASS" in done.stdout


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
@pytest.mark.parametrize("cut", list(rings.CUTS))
def test_one_missing_cut_in_a_built_switch(built, tmp_path, cut, side):
    for statement in sorted((built / "rings").glob("*.json")):
        path, middle = rings.missing_cut(tmp_path, statement, cut, side)
        print(f"checking {path.stem}, whose {cut} at ({middle.x / 1000:g}, {middle.y / 1000:g}) um is deleted")
        found = findings(path)
        assert only(found, f"contacts missing: {cut} run")
        assert all(f"{side} side" in finding for finding in found)
        assert any(f"at ({middle.x / 1000:g}, {middle.y / 1000:g}) um" in finding for finding in found)
