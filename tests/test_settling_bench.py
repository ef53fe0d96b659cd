"""Settling bench against a single time constant"""

import math

import pytest

from skitile import ROOT, cells
from tests.support import COPY_CONFIG, only_listed_misses, result_figures, signoff_sim

DECK = ROOT / "benches" / "settling.sp"

# tt, 27 C figures of the switch and capacitor stack datasheets
SWITCH_OHM = 1731.9 / cells.CELLS["switch_n16"].total_width
ARRAY_OHM = 14.4
ARRAY_PF = 138.0

# 0.1 % of a single RC's step remains after ln(1000) time constants.
TIME_CONSTANTS = math.log(1000)
THROUGH_SWITCH_NS = TIME_CONSTANTS * (SWITCH_OHM + ARRAY_OHM) * ARRAY_PF * 1e-3
DIRECT_NS = TIME_CONSTANTS * ARRAY_OHM * ARRAY_PF * 1e-3

# A factor of 2 either way lies outside 25 %.
TOLERANCE = 0.25


# Listed miss on signoff/pending: through switch_n16 the array takes 78 ns to 145 ns against the row's 32.5 ns.
LISTED_MISSES = ("capstack_settling",)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    output = signoff_sim("settling", out=tmp_path_factory.mktemp("settling"), missed=LISTED_MISSES)
    return result_figures(output, "settling tt_27:", ["settling_ns", "settling_direct_ns"])


def test_through_switch_matches_one_time_constant(typical):
    # The switch's resistance dominates, so the array settles nearly as one RC behind it.
    measured = typical["settling_ns"]
    print(f"through switch_n16: {measured:.4g} ns, one RC of {SWITCH_OHM:.1f} + {ARRAY_OHM} Ohm and {ARRAY_PF} pF: "
          f"{THROUGH_SWITCH_NS:.4g} ns ({measured / THROUGH_SWITCH_NS - 1:+.1%})")
    assert measured == pytest.approx(THROUGH_SWITCH_NS, rel=TOLERANCE)


def test_direct_is_slower_than_one_time_constant(typical):
    # The array is a distributed RC, so its far units settle later than its series resistance alone predicts.
    measured = typical["settling_direct_ns"]
    print(f"from an ideal source: {measured:.4g} ns, one RC of {ARRAY_OHM} Ohm and {ARRAY_PF} pF: "
          f"{DIRECT_NS:.4g} ns ({measured / DIRECT_NS - 1:+.1%})")
    assert DIRECT_NS < measured < DIRECT_NS * (1 + TOLERANCE)
    assert measured < typical["settling_ns"]


def test_tolerance_catches_a_factor_of_two(typical):
    for wrong in (THROUGH_SWITCH_NS / 2, THROUGH_SWITCH_NS * 2):
        print(f"{typical['settling_ns']:.4g} ns against a wrong hand figure of {wrong:.4g} ns")
        assert typical["settling_ns"] != pytest.approx(wrong, rel=TOLERANCE)


def test_unsettled_window_prints_no_figure(tmp_path):
    # Cut the window to 60 ns, where the charge through the switch still moves and the direct one has settled.
    deck = DECK.read_text()
    for old in (".tran 10p 300n", "at=300n", "at=270n"):
        assert old in deck, f"benches/settling.sp has no '{old}'"
    short = deck.replace(".tran 10p 300n", ".tran 10p 60n").replace("at=300n", "at=60n").replace("at=270n", "at=54n")
    copy = tmp_path / "settling_short.sp"
    copy.write_text(short)
    print(f"running {copy.name} with a 60 ns window on the schematics at tt, 27 C")
    output = signoff_sim("copy", config=COPY_CONFIG, schematic=True, defines={"deck": copy}, out=tmp_path / "signoff")
    found = result_figures(output, "copy tt_27:", ["settling_direct_ns"])
    assert "settling_ns" not in found
    log = (tmp_path / "signoff" / "spec" / "copy" / "tt_27" / "run.log").read_text()
    assert "the charge through the switch still moves" in log


@pytest.mark.parametrize("output, listed, accepted", [
    ("row capstack_tau, met: 2 ns\nrow capstack_settling, missed: 111 ns\n", ("capstack_settling",), True),
    ("row capstack_tau, missed: 5 ns\nrow capstack_settling, missed: 111 ns\n", ("capstack_settling",), False),
    ("row capstack_settling, not measured: 1 of 1 runs gave no value\n", ("capstack_settling",), False),
    ("row capstack_settling, met: 30 ns\n", ("capstack_settling",), False),
    ("settling tt_27: ngspice: ERROR\n", ("capstack_settling",), False),
    ("row capstack_settling, missed: 111 ns\n", (), False),
])
def test_only_listed_misses_are_let_through(output, listed, accepted):
    print(f"{output.strip()!r} with listed misses {listed}")
    assert only_listed_misses(output, listed) is accepted
