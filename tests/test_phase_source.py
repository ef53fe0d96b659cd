"""Phase source schematic and its bench deck"""

import re

import pytest

from skitile import ROOT, converter, phase_source, sizing

BENCH = ROOT / "benches" / "clock.sp"


@pytest.fixture(scope="module")
def netlist():
    return converter.netlist(phase_source.phase_source())


def test_bench_window_uses_the_design_point_clock():
    """benches/clock.sp writes the design point's clock as a number; it must be the committed one."""
    text = BENCH.read_text()
    found = re.findall(r"let found_until = 1\.05 \* 2 / \(0\.8 \* ([0-9.e+]+)\)", text)
    frequency = sizing.read_point().frequency
    print(f"bench window's clock: {found}, design point: {frequency:g} Hz")
    assert len(found) == 1, "benches/clock.sp must give its window once, as 1.05 * 2 / (0.8 * f)"
    assert float(found[0]) == pytest.approx(frequency, rel=1e-9)


def test_subcircuit_has_the_cell_ports(netlist):
    header = re.search(r"(?m)^\.subckt phase_source (.*)$", netlist)
    assert header, "no .subckt phase_source in the rendered netlist"
    assert header.group(1).split() == list(phase_source.PhaseSource.ports)


def test_ring_has_five_stages_in_a_loop(netlist):
    body = re.search(r"(?ms)^\.subckt phase_source .*?^\.ends", netlist).group(0)
    stages = re.findall(r"(?m)^XSTAGE(\d) (\S+) (\S+) ", body)
    print(f"stages: {stages}")
    assert len(stages) == 5
    # each stage's input is the previous stage's output, and stage 0 takes stage 4's
    outputs = {int(index): out for index, _, out in stages}
    for index, node_in, _ in stages:
        assert node_in == outputs[(int(index) - 1) % 5]


def test_bias_devices_share_one_finger(netlist):
    """Every device on VBP or VBNR copies the reference by its count of fingers alone."""
    source = phase_source.phase_source()
    fingers = [one for one in (source.bias_p, source.ring_diode, *[part.supply_p for part in source.stage.parts],
                               *[part.supply_n for part in source.stage.parts])]
    print(", ".join(f"{one.name}: {one.fingers} x {one.width} um / {one.length} um" for one in fingers))
    assert {(one.width, one.length) for one in fingers} == {(phase_source.BIAS_FINGER, phase_source.BIAS_LENGTH)}
    assert (source.mirror.width, source.mirror.length) == (phase_source.BIAS_FINGER, phase_source.BIAS_LENGTH)


def test_deck_window_is_wrong_for_another_clock(tmp_path):
    """A window written for another clock is caught."""
    text = BENCH.read_text().replace("0.8 * 4.5e6", "0.8 * 4.6e6")
    frequency = sizing.read_point().frequency
    found = re.findall(r"let found_until = 1\.05 \* 2 / \(0\.8 \* ([0-9.e+]+)\)", text)
    assert found and float(found[0]) != pytest.approx(frequency, rel=1e-9)
