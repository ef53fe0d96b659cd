"""Ring check"""

import subprocess
import sys

import pytest

from skitile import ROOT, cells, ringcheck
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


def test_nwell_notch_under_n_ring(tmp_path):
    print("checking an n ring whose nwell is notched across one side")
    assert only(findings(rings.open_well(tmp_path)), "nwell missing")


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
    assert [path.stem for path in statements] == sorted(cells.CELLS)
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
