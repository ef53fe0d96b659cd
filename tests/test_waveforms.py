"""Converter figures from gate waveforms"""

import re
import shutil

import numpy as np
import pytest

from skitile import ROOT, spice, waveforms
from tests import support
from tests.support import printed_figures, spec_limit

DECK = ROOT / "tests" / "cases" / "waveforms_gates.sp"


NONOVERLAP_MIN_PS = spec_limit("cell_nonoverlap", "min")
AGREEMENT_MAX_PCT = spec_limit("cell_efficiency_agreement", "max")

# hold the deck's base schedule in ns, with 500 ps between the phases on both edges
VDD = 1.8
PERIOD_NS = 5.0
PHASE_1_NS = (0.5, 3.5)
PHASE_2_NS = (4.0, 5.0)
STOP_NS = 16.0
WINDOW_NS = (5.25, 15.25)

# size the supply path and the load ramp
RIN_OHM = 50.0
IMAX_A = 16e-3

# Move a pair's edge 300 ps later than the rest, so every other pair keeps 200 ps, or 300 ps plus the pair's gap.
SHIFT_NS = 0.3

GAP_TOLERANCE_PS = 1.0
EFFICIENCY_TOLERANCE = 1e-4


def schedule(changes=None):
    """{.param name: ns} of one run, the base schedule with changes over it."""
    times = {}
    for names, (on, off) in ((waveforms.PHASE_1, PHASE_1_NS), (waveforms.PHASE_2, PHASE_2_NS)):
        for name in names:
            times[f"on{name[1:]}"], times[f"off{name[1:]}"] = on, off
    times.update(changes or {})
    return times


def pair_gap(one, two, edge, gap_ps):
    """Changes to the schedule that give one pair's edge a non-overlap of gap_ps, the least of all below 200 ps."""
    gap_ns = gap_ps / 1000
    if edge == "12":
        off = PHASE_1_NS[1] + SHIFT_NS
        return {f"off{one[1:]}": off, f"on{two[1:]}": off + gap_ns}

    # Turn the phase-1 switch on again in the next period.
    off = PHASE_2_NS[1] + SHIFT_NS
    return {f"off{two[1:]}": off, f"on{one[1:]}": off + gap_ns - PERIOD_NS}


def figure_name(one, two, edge):
    return f"nonoverlap_{one.lower()}_{two.lower()}_{edge}_ps"


def simulate(folder, changes=None, dropped=None):
    """Run the deck in folder with the schedule's changes, and without trace dropped in cell.raw."""
    text = DECK.read_text()
    if dropped:
        assert text.count(f" {dropped}") == 1, f"{DECK.name} writes {dropped} {text.count(f' {dropped}')} times"
        text = text.replace(f" {dropped}", "")

    # Put the .param lines last, where they override the deck's defaults.
    lines = text.rstrip().splitlines()
    assert lines[-1].strip().lower() == ".end", f"{DECK.name} does not end with .end"
    values = [f"vdd={VDD}", f"period={PERIOD_NS}n", f"tstop={STOP_NS}n", f"rin={RIN_OHM}", f"imax={IMAX_A}"]
    values += [f"{name}={value:.12g}n" for name, value in schedule(changes).items()]
    lines[-1:] = [f".param {value}" for value in values] + [".end"]
    spice.simulate("\n".join(lines) + "\n", folder, seconds=60)
    return folder


def write_log(folder, efficiency_pct, window_ns=WINDOW_NS, skipped=()):
    """Add the bench's three figures to run.log in folder, as its .control block echoes them."""
    printed = {"window_from_ns": window_ns[0], "window_to_ns": window_ns[1], "efficiency_pct": efficiency_pct}
    with open(folder / "run.log", "a") as log:
        for name, value in printed.items():
            if name not in skipped:
                log.write(f"{name} = {value}\n")


def hand_efficiency_pct(window_ns=WINDOW_NS):
    # Take the load current as k t through RIN from VDD, with a mean of k (a + b) / 2 and a mean square of
    # k^2 (a^2 + ab + b^2) / 3 over the window from a to b.
    start, stop = window_ns
    slope = IMAX_A / STOP_NS
    mean = slope * (start + stop) / 2
    square = slope ** 2 * (start ** 2 + start * stop + stop ** 2) / 3
    return 100 * (VDD * mean - RIN_OHM * square) / (VDD * mean)


def post(folder, capsys):
    """Exit code, output and error output of python -m skitile.waveforms on folder."""
    return support.post(waveforms.main, folder, capsys)


def gap_figures(folder, changes):
    """Figures and least pair of one run of the deck in folder with the schedule's changes."""
    simulate(folder, changes)
    write_log(folder, hand_efficiency_pct())
    return waveforms.cell_figures(folder)


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    folder = tmp_path_factory.mktemp("base")
    print(f"running {DECK.name} on the base schedule in {folder}")
    return simulate(folder)


def copy_raw(base, folder):
    shutil.copy(base / "cell.raw", folder / "cell.raw")
    return folder


# check averages and crossings against hand values

def test_average_of_a_ramp():
    time = np.linspace(0, 10, 11)
    for start, stop in ((0, 10), (2, 6), (2.5, 7.25)):
        found = waveforms.average(time, time, start, stop)
        print(f"ramp over {start} to {stop}: mean {found:.6g}, {(start + stop) / 2} by hand")
        assert found == pytest.approx((start + stop) / 2, rel=1e-12)


def test_average_of_a_triangle():
    # sample a triangle of peak 1 at its corners only, so the trapezoidal rule is exact
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    for start, stop, hand in ((0, 4, 0.5), (0.5, 1.5, 0.75), (1.5, 2.5, 0.25), (0.25, 0.75, 0.5)):
        found = waveforms.average(time, wave, start, stop)
        print(f"triangle over {start} to {stop}: mean {found:.6g}, {hand} by hand")
        assert found == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1, 5), (5, 11), (6, 6), (7, 3)])
def test_average_outside_the_run_fails(start, stop):
    print(f"averaging over {start} to {stop} on a run from 0 to 10")
    time = np.linspace(0, 10, 11)
    with pytest.raises(waveforms.WaveformError, match="not within"):
        waveforms.average(time, time, start, stop)


def test_crossings_of_a_ramp():
    time = np.linspace(0, 10, 11)
    wave = 2 * time
    rising = waveforms.crossings(time, wave, 5.0, rising=True)
    falling = waveforms.crossings(time, wave, 5.0, rising=False)
    print(f"ramp 2 t through 5: rising at {rising}, falling at {falling}")
    assert rising == pytest.approx([2.5], rel=1e-12)
    assert falling.size == 0


def test_crossings_of_a_triangle():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    rising = waveforms.crossings(time, wave, 0.25, rising=True)
    falling = waveforms.crossings(time, wave, 0.25, rising=False)
    print(f"triangle through 0.25: rising at {rising}, falling at {falling}")
    assert rising == pytest.approx([0.25, 2.25], rel=1e-12)
    assert falling == pytest.approx([1.75, 3.75], rel=1e-12)


def test_crossing_on_a_sample_counts_once():
    # land the level exactly on a sample, where a crossing could be counted on both of its sides
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    rising = waveforms.crossings(time, wave, 0.5, rising=True)
    falling = waveforms.crossings(time, wave, 0.5, rising=False)
    print(f"triangle through 0.5 on its samples: rising at {rising}, falling at {falling}")
    assert rising == pytest.approx([1.0])
    assert falling == pytest.approx([3.0])


# read non-overlap from the deck's gates

@pytest.mark.parametrize("gap_ps", [99, 101])
@pytest.mark.parametrize("pair", [("S7", "S4", "12"), ("S1", "S2", "21"), ("S3", "S8", "21"), ("S6", "S2", "12")],
                         ids="_".join)
def test_pair_near_the_row_reads_back(tmp_path, pair, gap_ps):
    print(f"building {gap_ps} ps on edge {pair[2]} of {pair[0]} and {pair[1]}, "
          f"the row's least is {NONOVERLAP_MIN_PS} ps")
    figures, least = gap_figures(tmp_path, pair_gap(*pair, gap_ps))
    found = figures[figure_name(*pair)]
    print(f"{figure_name(*pair)} reads {found:.4f}, least {figures['nonoverlap_ps']:.4f} ps on {' '.join(least)}")
    assert found == pytest.approx(gap_ps, abs=GAP_TOLERANCE_PS)
    assert least == pair
    assert figures["nonoverlap_ps"] == pytest.approx(gap_ps, abs=GAP_TOLERANCE_PS)
    assert (figures["nonoverlap_ps"] >= NONOVERLAP_MIN_PS) == (gap_ps >= NONOVERLAP_MIN_PS)


@pytest.mark.parametrize("first_ps, second_ps", [(120, 180), (180, 120)])
def test_least_follows_the_smaller(tmp_path, capsys, first_ps, second_ps):
    first, second = ("S3", "S2", "12"), ("S6", "S8", "21")
    print(f"building {first_ps} ps on edge 12 of S3 and S2 and {second_ps} ps on edge 21 of S6 and S8")
    simulate(tmp_path, {**pair_gap(*first, first_ps), **pair_gap(*second, second_ps)})
    write_log(tmp_path, hand_efficiency_pct())
    code, output, _ = post(tmp_path, capsys)
    assert code == 0
    figures = printed_figures(output)

    # check every pair on both edges and the least
    names = {figure_name(one, two, edge)
             for one in waveforms.PHASE_1 for two in waveforms.PHASE_2 for edge in ("12", "21")}
    assert len(names) == 24
    assert set(figures) == names | {"efficiency_numpy_pct", "efficiency_agreement_pct", "nonoverlap_ps"}
    assert figures[figure_name(*first)] == pytest.approx(first_ps, abs=GAP_TOLERANCE_PS)
    assert figures[figure_name(*second)] == pytest.approx(second_ps, abs=GAP_TOLERANCE_PS)
    assert figures["nonoverlap_ps"] == pytest.approx(min(first_ps, second_ps), abs=GAP_TOLERANCE_PS)
    if first_ps < second_ps:
        assert "least non-overlap: S3 off, then S2 on" in output
    else:
        assert "least non-overlap: S6 on, after S8 off" in output


@pytest.mark.parametrize("pair", [("S6", "S4", "12"), ("S1", "S8", "21")], ids="_".join)
def test_overlap_reads_negative(tmp_path, pair):
    print(f"building 200 ps of overlap on edge {pair[2]} of {pair[0]} and {pair[1]}")
    figures, least = gap_figures(tmp_path, pair_gap(*pair, -200))
    print(f"{figure_name(*pair)} reads {figures[figure_name(*pair)]:.4f} ps, least {figures['nonoverlap_ps']:.4f} ps")
    assert figures[figure_name(*pair)] == pytest.approx(-200, abs=GAP_TOLERANCE_PS)
    assert least == pair
    assert figures["nonoverlap_ps"] == pytest.approx(-200, abs=GAP_TOLERANCE_PS)


def test_switch_on_across_the_other_phase_reads_negative(tmp_path):
    # Drive S2 on outside phase 2, as a pfet gate of the wrong sense would, so that it conducts with every
    # phase-1 switch for 3 ns of each period.
    print("building S2 on from 0.1 ns to 4 ns of each period, across S1's 0.5 ns to 3.5 ns")
    figures, _ = gap_figures(tmp_path, {"on2": 0.1, "off2": 4.0})

    # measure the overlap from the gates on a 1 ps grid
    waves = waveforms.read_raw(tmp_path / "cell.raw", ["v(xcell.g1)", "v(xcell.g2)"])
    grid = np.arange(*WINDOW_NS, 1e-3) * 1e-9
    level = (1 - waveforms.ON_SHARE) * VDD
    s1_on = np.interp(grid, waves["time"], waves["v(xcell.g1)"]) < level
    s2_on = np.interp(grid, waves["time"], waves["v(xcell.g2)"]) < level
    overlap_ns = np.sum(s1_on & s2_on) * 1e-3
    print(f"S1 and S2 both on for {overlap_ns:.3f} ns of the {WINDOW_NS[1] - WINDOW_NS[0]:g} ns window")
    assert overlap_ns == pytest.approx(2 * 3.0, abs=0.01)

    # Expect a negative gap, because S1 turns on while S2 is on and S2 turns off 3.5 ns later.
    print(f"nonoverlap_s1_s2_21_ps reads {figures['nonoverlap_s1_s2_21_ps']:.4f}, "
          f"nonoverlap_ps {figures['nonoverlap_ps']:.4f}")
    assert figures["nonoverlap_s1_s2_21_ps"] == pytest.approx(-3500, abs=GAP_TOLERANCE_PS)
    assert figures["nonoverlap_ps"] < NONOVERLAP_MIN_PS


# check the efficiency against the load ramp

@pytest.mark.parametrize("window_ns", [WINDOW_NS, (5.25, 10.25), (10.25, 15.25)], ids=str)
def test_efficiency_matches_the_hand_value(base, tmp_path, window_ns):
    hand = hand_efficiency_pct(window_ns)
    write_log(copy_raw(base, tmp_path), hand, window_ns)
    figures, _ = waveforms.cell_figures(tmp_path)
    found = figures["efficiency_numpy_pct"]
    print(f"window {window_ns[0]} ns to {window_ns[1]} ns: efficiency {found:.6f} %, {hand:.6f} % by hand "
          f"({found / hand - 1:+.2e}), agreement {figures['efficiency_agreement_pct']:.2e} %")
    assert found == pytest.approx(hand, rel=EFFICIENCY_TOLERANCE)
    assert figures["efficiency_agreement_pct"] < 100 * EFFICIENCY_TOLERANCE

    # show that the tolerance catches a factor of 2
    for wrong in (2 * hand, hand / 2):
        assert found != pytest.approx(wrong, rel=EFFICIENCY_TOLERANCE)


@pytest.mark.parametrize("offset_pct", [1.0, -1.0])
def test_agreement_on_either_side(base, tmp_path, offset_pct):
    hand = hand_efficiency_pct()
    measured = hand + offset_pct
    write_log(copy_raw(base, tmp_path), measured)
    figures, _ = waveforms.cell_figures(tmp_path)
    expected = 100 * abs(offset_pct) / measured
    print(f"efficiency by .meas {measured:.4f} %, by numpy {figures['efficiency_numpy_pct']:.4f} %: "
          f"agreement {figures['efficiency_agreement_pct']:.4f} %, {expected:.4f} % by hand")
    assert figures["efficiency_agreement_pct"] > 0
    assert figures["efficiency_agreement_pct"] == pytest.approx(expected, rel=1e-3)


def test_agreement_catches_a_factor_of_two(base, tmp_path):
    hand = hand_efficiency_pct()
    copy_raw(base, tmp_path)
    for measured in (hand, 2 * hand, hand / 2):
        write_log(tmp_path, measured)
        figures, _ = waveforms.cell_figures(tmp_path)
        agreement = figures["efficiency_agreement_pct"]
        print(f"efficiency by .meas {measured:.4f} %: agreement {agreement:.4g} %, "
              f"the row's most {AGREEMENT_MAX_PCT} %")
        assert (agreement <= AGREEMENT_MAX_PCT) == (measured == hand)

        # Start the next log afresh, so that only its own figures are read.
        (tmp_path / "run.log").unlink()


# post missing and garbled inputs

def expect_failure(folder, capsys, cause):
    code, _, error = post(folder, capsys)
    print(f"exit code {code}")
    assert code != 0
    assert re.search(cause, error), f"'{cause}' is not in: {error}"


def test_missing_raw_fails(tmp_path, capsys):
    print("posting a run.log without cell.raw")
    write_log(tmp_path, hand_efficiency_pct())
    expect_failure(tmp_path, capsys, r"cell\.raw is missing")


def test_truncated_raw_fails(base, tmp_path, capsys):
    data = (base / "cell.raw").read_bytes()
    print(f"cutting cell.raw from {len(data)} to {len(data) // 2} bytes")
    (tmp_path / "cell.raw").write_bytes(data[:len(data) // 2])
    write_log(tmp_path, hand_efficiency_pct())
    expect_failure(tmp_path, capsys, r"cell\.raw: ")


def test_raw_without_a_gate_fails(tmp_path, capsys):
    print("running the deck without v(xcell.g8) in cell.raw")
    simulate(tmp_path, dropped="v(xcell.g8)")
    write_log(tmp_path, hand_efficiency_pct())
    expect_failure(tmp_path, capsys, r"cell\.raw: .*v\(xcell\.g8\)")


def test_log_without_window_end_fails(base, tmp_path, capsys):
    print("posting a run.log without window_to_ns")
    write_log(copy_raw(base, tmp_path), hand_efficiency_pct(), skipped=("window_to_ns",))
    expect_failure(tmp_path, capsys, "prints no window_to_ns")


def test_failed_efficiency_fails(base, tmp_path, capsys):
    print("posting a run.log whose efficiency_pct reads failed")
    write_log(copy_raw(base, tmp_path), "failed")
    expect_failure(tmp_path, capsys, "efficiency_pct reads 'failed'")


@pytest.mark.parametrize("text", ["nan", "inf"])
def test_unreadable_efficiency_fails(base, tmp_path, capsys, text):
    print(f"posting a run.log whose efficiency_pct reads {text}")
    write_log(copy_raw(base, tmp_path), text)
    expect_failure(tmp_path, capsys, "efficiency_pct")


def test_window_past_the_raw_fails(base, tmp_path, capsys):
    window_ns = (WINDOW_NS[0], STOP_NS + 1)
    print(f"posting a window to {window_ns[1]} ns on a run that stops at {STOP_NS} ns")
    write_log(copy_raw(base, tmp_path), hand_efficiency_pct(), window_ns)
    expect_failure(tmp_path, capsys, "before the window's end")


@pytest.mark.parametrize("switch, changes", [
    ("S8", {"on8": STOP_NS + 1, "off8": STOP_NS + 2}),
    ("S2", {"on2": WINDOW_NS[1] + 0.25, "off2": STOP_NS - 0.1}),
], ids=["past_the_run", "after_the_window"])
def test_switch_never_on_in_the_window_fails(tmp_path, capsys, switch, changes):
    print(f"running the deck with {switch} at {changes}")
    simulate(tmp_path, changes)
    write_log(tmp_path, hand_efficiency_pct())
    expect_failure(tmp_path, capsys, f"{switch} never turns on")


# run the command line

def test_command_reads_signoff_dir(base, tmp_path):
    good, empty = tmp_path / "good", tmp_path / "empty"
    good.mkdir()
    empty.mkdir()
    write_log(copy_raw(base, good), hand_efficiency_pct())
    support.post_command_exits("skitile.waveforms", ((good, 0), (empty, 1)))
