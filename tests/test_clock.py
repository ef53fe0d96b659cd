"""Phase source figures from synthetic outputs"""

import re
import shutil
import subprocess

import numpy as np
import pytest

from skitile import ROOT, clock, sizing, spice, waveforms
from tests import support
from tests.support import printed_figures, spec_limit

DECK = ROOT / "tests" / "cases" / "clock_outputs.sp"


# hold the design point's clock and two periods of the slowest clock the rows allow
FREQUENCY = sizing.read_point().frequency
PERIOD = 1 / FREQUENCY
WINDOW = 2 / (0.8 * FREQUENCY)
STOP = 1.05 * WINDOW

# shape the deck's signals: OUT0 first rises at FIRST, each output after it 90 degrees later, the taps at 2f
VDD = 1.8
FIRST = 10e-9
DUTY = 0.6
RING_DUTY = 0.5
SPACING = (90.0, 90.0, 90.0)

# VIN ramps up from 0 V over RAMP in the ramp start
RAMP = 10e-6

# load VIN with RLOAD, and with ILOAD while OUT0 is high
RLOAD = 400e3
ILOAD = 2e-6

# Figures from pulse edges are exact but for the raw file's rounding, so 0.01 of a unit tells 54.9 from 55.
FIGURE_TOLERANCE = 0.01
POWER_TOLERANCE = 1e-4

# the start that holds a planted fault, with clean runs in the others
PLANTED = "flops_0110"


def schedule(frequency=FREQUENCY, spacing=SPACING, duty=None, ring_duty=None, delay=0.0):
    """{.param name: value} of the deck's signals, the outputs at frequency with OUT1 to OUT3 each spacing degrees after
    the one before, and the taps at twice the frequency."""
    period = 1 / frequency
    duty = {**dict.fromkeys(clock.OUTPUTS, DUTY), **(duty or {})}
    ring_duty = {**dict.fromkeys(clock.TAPS, RING_DUTY), **(ring_duty or {})}
    rises = delay + FIRST + period * np.concatenate(([0.0], np.cumsum(spacing))) / 360
    values = {}
    for index, (name, rise) in enumerate(zip(clock.OUTPUTS, rises)):
        values.update({f"at{index}": rise, f"width{index}": duty[name] * period, f"period{index}": period})

    # Put R2 a quarter of the tap's period after R0.
    for name, offset in zip(clock.TAPS, (0.0, 0.25)):
        values.update({f"at{name}": delay + FIRST + offset * period / 2, f"width{name}": ring_duty[name] * period / 2,
                       f"period{name}": period / 2})
    return values


def ramped(**changes):
    """Changes for a run whose VIN ramps up from 0 V over RAMP, with the signals starting after the ramp."""
    return {"vstart": 0.0, "ramp": RAMP, "tstop": RAMP + STOP, **schedule(delay=RAMP), **changes}


def hand_power_uw(rload=RLOAD, iload=ILOAD, duty=DUTY):
    return 1e6 * VDD * (VDD / rload + iload * duty)


def load_for(power_uw):
    """The RLOAD that, with ILOAD and the base duty, draws power_uw from VDD."""
    return VDD / (power_uw * 1e-6 / VDD - ILOAD * DUTY)


def simulate(folder, changes=None, dropped=None):
    """clock.raw of one run of the deck in folder, with the .param changes and without trace dropped."""
    text = DECK.read_text()
    if dropped:
        assert text.count(f" {dropped}") == 1, f"{DECK.name} writes {dropped} {text.count(f' {dropped}')} times"
        text = text.replace(f" {dropped}", "")

    # Put the .param lines last, where they override the deck's defaults.
    values = {"vdd": VDD, "tstop": STOP, "rload": RLOAD, "iload": ILOAD, **schedule(), **(changes or {})}
    lines = text.rstrip().splitlines()
    assert lines[-1].strip().lower() == ".end", f"{DECK.name} does not end with .end"
    lines[-1:] = [f".param {name}={value:.15g}" for name, value in values.items()] + [".end"]
    spice.simulate("\n".join(lines) + "\n", folder, seconds=60)
    return folder / "clock.raw"


def populate(folder, base, ramp, changed=None):
    """A run folder with base's raw file for every start but the ramp, ramp's for that, and the changed ones over them."""
    folder.mkdir(parents=True, exist_ok=True)
    sources = {name: base for name in clock.STARTS} | {"ramp": ramp} | (changed or {})
    for name, source in sources.items():
        shutil.copy(source, folder / f"clock_{name}.raw")
    return folder


def post(folder, capsys):
    """Exit code, output and error output of python -m skitile.clock on folder."""
    return support.post(clock.main, folder, capsys)


def sources(output):
    """{figure: (start, signal)} from the line that names where each worst figure comes from."""
    lines = [line for line in output.splitlines() if line.startswith("worst of: ")]
    assert len(lines) == 1, f"{len(lines)} lines name the worst figures' sources"
    found = {}
    for entry in lines[0].removeprefix("worst of: ").split(", "):
        figure, start, signal = entry.split(" ", 2)
        found[figure] = (start, signal)
    return found


def start_lines(output):
    """{start: {signal: (MHz, duty %), "window_ns": (from, to)}} from the lines that the script prints for each start."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+): from (\S+) ns to (\S+) ns; (.*); spacing .* deg; (\S+) uW$", line)
        if match:
            found[match.group(1)] = {signal: (float(mhz), float(duty))
                                     for signal, mhz, duty in re.findall(r"(\w+) (\S+) MHz (\S+) %", match.group(4))}
            found[match.group(1)]["window_ns"] = (float(match.group(2)), float(match.group(3)))
    return found


def expect_success(folder, capsys):
    code, output, error = post(folder, capsys)
    assert code == 0, error
    return printed_figures(output), sources(output)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    print(f"running {DECK.name} on the clean schedule at {FREQUENCY / 1e6:g} MHz in {folder}")
    return simulate(folder)


@pytest.fixture(scope="module")
def clean_ramp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean_ramp")
    print(f"running {DECK.name} with VIN ramped over {RAMP * 1e6:g} us in {folder}")
    return simulate(folder, ramped())


def planted(tmp_path, clean, clean_ramp, changes, start=PLANTED, dropped=None):
    """A run folder of clean runs, with one run of the changes at start."""
    raw = simulate(tmp_path / "planted", changes, dropped)
    return populate(tmp_path / "run", clean, clean_ramp, {start: raw})


# read a clean run

def test_clean_run_matches_the_hand_values(tmp_path, clean, clean_ramp, capsys):
    print("posting 20 clean starts")
    code, output, _ = post(populate(tmp_path, clean, clean_ramp), capsys)
    assert code == 0
    figures = printed_figures(output)
    hand = {
        "freq_deviation_pct": 0.0,
        "freq_low_mhz": FREQUENCY / 1e6,
        "freq_high_mhz": FREQUENCY / 1e6,
        "duty_low_pct": 100 * DUTY,
        "duty_high_pct": 100 * DUTY,
        "spacing_low_deg": 90.0,
        "spacing_high_deg": 90.0,
        "ring_duty_low_pct": 100 * RING_DUTY,
        "ring_duty_high_pct": 100 * RING_DUTY,
        "power_uw": hand_power_uw(),
    }
    assert list(figures) == list(hand)
    for name, value in hand.items():
        print(f"{name} = {figures[name]:.6g}, {value:.6g} by hand")
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-4)
    assert figures["freq_deviation_pct"] >= 0

    # check each start's line and the sources of the worst figures
    lines = start_lines(output)
    assert list(lines) == list(clock.STARTS)
    for signal in clock.OUTPUTS:
        assert lines["dc"][signal] == pytest.approx((FREQUENCY / 1e6, 100 * DUTY), abs=1e-3)
    for signal in clock.TAPS:
        assert lines["dc"][signal] == pytest.approx((2 * FREQUENCY / 1e6, 100 * RING_DUTY), abs=1e-3)
    assert set(sources(output)) == set(hand)


def test_early_short_cycle_is_left_out(tmp_path, clean, clean_ramp, capsys):
    # Put a 30 ns pulse on OUT0 at 160 ns, while it is low, which adds a rising edge before its last two.
    folder = planted(tmp_path, clean, clean_ramp, {"early": VDD})
    waves = waveforms.read_raw(folder / f"clock_{PLANTED}.raw", [clock.TRACES["out0"]])
    rises = waveforms.crossings(waves["time"], waves["v(out0)"], VDD / 2, rising=True)
    print(f"OUT0 rises at {', '.join(f'{1e9 * rise:.1f}' for rise in rises[rises <= WINDOW])} ns within the window")
    assert np.count_nonzero(rises <= WINDOW) == 4

    code, output, _ = post(folder, capsys)
    assert code == 0
    lines = start_lines(output)
    assert lines[PLANTED] == lines["dc"]
    figures = printed_figures(output)
    assert figures["freq_deviation_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["duty_low_pct"] == pytest.approx(100 * DUTY, abs=1e-4)
    assert figures["power_uw"] == pytest.approx(hand_power_uw(), rel=POWER_TOLERANCE)


@pytest.mark.parametrize("rload, iload, duty", [(RLOAD, 0.0, DUTY), (RLOAD, ILOAD, DUTY), (1e12, ILOAD, 0.55),
                                                (200e3, 5e-6, 0.65)], ids=["resistor", "both", "pulse", "heavy"])
def test_power_matches_the_hand_value(tmp_path, rload, iload, duty):
    raw = simulate(tmp_path, {"rload": rload, "iload": iload, **schedule(duty={"out0": duty})})
    start = clock.measure(raw, "dc", FREQUENCY)
    found, hand = 1e6 * start.power, hand_power_uw(rload, iload, duty)
    print(f"{rload:g} Ohm and {iload:g} A for {100 * duty:g} % of each period: {found:.6f} uW, {hand:.6f} uW by hand")
    assert found == pytest.approx(hand, rel=POWER_TOLERANCE)

    # show that the tolerance catches a factor of 2, a sign error and the pulse's share left out
    for wrong in (2 * hand, hand / 2, -hand, hand_power_uw(rload, 0.0, duty)) if iload else (2 * hand, hand / 2, -hand):
        assert found != pytest.approx(wrong, rel=POWER_TOLERANCE)


# read each row's limit from either side

LIMIT_CASES = {
    "frequency_high_outside": ("freq_deviation_pct", "clock_frequency", "max", {"frequency": 1.201 * FREQUENCY}, 20.1),
    "frequency_high_inside": ("freq_deviation_pct", "clock_frequency", "max", {"frequency": 1.199 * FREQUENCY}, 19.9),
    "frequency_low_outside": ("freq_deviation_pct", "clock_frequency", "max", {"frequency": 0.799 * FREQUENCY}, 20.1),
    "frequency_low_inside": ("freq_deviation_pct", "clock_frequency", "max", {"frequency": 0.801 * FREQUENCY}, 19.9),
    "duty_low_outside": ("duty_low_pct", "clock_duty_low", "min", {"duty": {"out2": 0.549}}, 54.9),
    "duty_low_inside": ("duty_low_pct", "clock_duty_low", "min", {"duty": {"out2": 0.551}}, 55.1),
    "duty_high_outside": ("duty_high_pct", "clock_duty_high", "max", {"duty": {"out1": 0.651}}, 65.1),
    "duty_high_inside": ("duty_high_pct", "clock_duty_high", "max", {"duty": {"out1": 0.649}}, 64.9),
    "spacing_low_outside": ("spacing_low_deg", "clock_spacing_low", "min", {"spacing": (79.9, 93.3, 93.4)}, 79.9),
    "spacing_low_inside": ("spacing_low_deg", "clock_spacing_low", "min", {"spacing": (80.1, 93.3, 93.3)}, 80.1),
    "spacing_high_outside": ("spacing_high_deg", "clock_spacing_high", "max", {"spacing": (86.6, 86.6, 86.7)}, 100.1),
    "spacing_high_inside": ("spacing_high_deg", "clock_spacing_high", "max", {"spacing": (86.7, 86.7, 86.7)}, 99.9),
    "ring_duty_low_outside": ("ring_duty_low_pct", "clock_ring_duty_low", "min", {"ring_duty": {"r2": 0.449}}, 44.9),
    "ring_duty_low_inside": ("ring_duty_low_pct", "clock_ring_duty_low", "min", {"ring_duty": {"r2": 0.451}}, 45.1),
    "ring_duty_high_outside": ("ring_duty_high_pct", "clock_ring_duty_high", "max", {"ring_duty": {"r0": 0.551}}, 55.1),
    "ring_duty_high_inside": ("ring_duty_high_pct", "clock_ring_duty_high", "max", {"ring_duty": {"r0": 0.549}}, 54.9),
}


@pytest.mark.parametrize("case", list(LIMIT_CASES))
def test_figure_near_its_row(tmp_path, clean, clean_ramp, capsys, case):
    figure, row, bound, changes, expected = LIMIT_CASES[case]
    limit = spec_limit(row, bound)
    print(f"planting {changes} in start {PLANTED}, for {figure} of {expected} against row {row}'s {bound} {limit}")
    figures, found = expect_success(planted(tmp_path, clean, clean_ramp, schedule(**changes)), capsys)
    value = figures[figure]
    met = value <= limit if bound == "max" else value >= limit
    print(f"{figure} = {value:.6g} from {' '.join(found[figure])}; row {row} would be {'met' if met else 'missed'}")
    assert value == pytest.approx(expected, abs=FIGURE_TOLERANCE)
    assert met == case.endswith("_inside")
    assert found[figure][0] == PLANTED
    if figure == "freq_deviation_pct":
        side = "freq_high_mhz" if changes["frequency"] > FREQUENCY else "freq_low_mhz"
        print(f"{side} = {figures[side]:.6g}, {changes['frequency'] / 1e6:.6g} by hand")
        assert figures[side] == pytest.approx(changes["frequency"] / 1e6, rel=1e-5)


@pytest.mark.parametrize("power_uw", [11.9, 12.1, 21.9, 22.1])
def test_power_near_its_rows(tmp_path, clean, clean_ramp, capsys, power_uw):
    limits = {spec_limit(row, "max") for row in ("clock_power_typical", "clock_power_hot")}
    print(f"planting {power_uw} uW in start {PLANTED}, against the rows' {sorted(limits)} uW")
    figures, found = expect_success(planted(tmp_path, clean, clean_ramp, {"rload": load_for(power_uw)}), capsys)
    print(f"power_uw = {figures['power_uw']:.6g} from {' '.join(found['power_uw'])}")
    assert figures["power_uw"] == pytest.approx(power_uw, rel=POWER_TOLERANCE)
    assert found["power_uw"][0] == PLANTED
    for limit in limits:
        assert (figures["power_uw"] <= limit) == (power_uw < limit)


# pick the worst output and the worst start in either order

WORST_OUTPUTS = {
    "duty_out0": ("duty_high_pct", {"duty": {"out0": 0.63}}, "out0", 63.0),
    "duty_out3": ("duty_high_pct", {"duty": {"out3": 0.63}}, "out3", 63.0),
    "ring_duty_r0": ("ring_duty_low_pct", {"ring_duty": {"r0": 0.47}}, "r0", 47.0),
    "ring_duty_r2": ("ring_duty_low_pct", {"ring_duty": {"r2": 0.47}}, "r2", 47.0),
    "spacing_first": ("spacing_low_deg", {"spacing": (85.0, 91.7, 91.7)}, "out0 to out1", 85.0),
    "spacing_last": ("spacing_low_deg", {"spacing": (91.7, 91.7, 91.6)}, "out3 to out0", 85.0),
}


@pytest.mark.parametrize("case", list(WORST_OUTPUTS))
def test_worst_output_is_named(tmp_path, clean, clean_ramp, capsys, case):
    figure, changes, signal, expected = WORST_OUTPUTS[case]
    print(f"planting {changes} in start {PLANTED}")
    figures, found = expect_success(planted(tmp_path, clean, clean_ramp, schedule(**changes)), capsys)
    print(f"{figure} = {figures[figure]:.6g} from {' '.join(found[figure])}")
    assert figures[figure] == pytest.approx(expected, abs=FIGURE_TOLERANCE)
    assert found[figure] == (PLANTED, signal)


@pytest.mark.parametrize("start", [clock.STARTS[0], clock.STARTS[-1]])
def test_worst_start_is_named(tmp_path, clean, clean_ramp, capsys, start):
    changes = {**schedule(frequency=1.1 * FREQUENCY), "rload": load_for(15.0)}
    if start == "ramp":
        changes = ramped(**schedule(frequency=1.1 * FREQUENCY, delay=RAMP), rload=load_for(15.0))
    print(f"planting 10 % above the clock and 15 uW in start {start}")
    figures, found = expect_success(planted(tmp_path, clean, clean_ramp, changes, start=start), capsys)
    for figure, expected in (("freq_deviation_pct", 10.0), ("freq_high_mhz", 1.1 * FREQUENCY / 1e6), ("power_uw", 15.0)):
        print(f"{figure} = {figures[figure]:.6g} from {' '.join(found[figure])}, {expected:.6g} by hand")
        assert figures[figure] == pytest.approx(expected, rel=1e-4)
        assert found[figure][0] == start


# measure the ramp start from the end of the ramp

def test_ramp_is_measured_from_its_end(tmp_path, clean, clean_ramp, capsys):
    code, output, _ = post(populate(tmp_path, clean, clean_ramp), capsys)
    assert code == 0
    lines = start_lines(output)
    start_ns, stop_ns = lines["ramp"]["window_ns"]
    print(f"ramp start measured from {start_ns} ns to {stop_ns} ns")
    assert start_ns == pytest.approx(1e9 * 0.999 * RAMP, abs=0.1)
    assert stop_ns == pytest.approx(1e9 * (0.999 * RAMP + WINDOW), abs=0.1)
    measured = clock.measure(clean_ramp, "ramp", FREQUENCY)
    assert measured.window[0] == pytest.approx(0.999 * RAMP, abs=1e-12)
    assert 1e6 * measured.power == pytest.approx(hand_power_uw(), rel=POWER_TOLERANCE)
    for signal in (*clock.OUTPUTS, *clock.TAPS):
        assert lines["ramp"][signal] == lines["dc"][signal]

    # The signals start after the ramp, so a window from 0 s holds no edge.
    waves = waveforms.read_raw(clean_ramp, list(clock.TRACES.values()))
    with pytest.raises(waveforms.WaveformError, match="never crossing"):
        clock.last_cycle(waves["time"], waves["v(out0)"], VDD / 2, (0.0, WINDOW), "v(out0)")


# fail a start that gives no measure

def expect_failure(folder, capsys, start, cause):
    code, output, error = post(folder, capsys)
    print(f"exit code {code}")
    assert code == 1
    assert re.search(f"^clock: {start}: .*{cause}", error, re.MULTILINE), f"'{start}: ... {cause}' is not in: {error}"
    assert printed_figures(output) == {}
    assert "worst of:" not in output
    assert list(start_lines(output)) == [name for name in clock.STARTS if name != start]


def test_missing_file_fails(tmp_path, clean, clean_ramp, capsys):
    folder = populate(tmp_path, clean, clean_ramp)
    (folder / f"clock_{PLANTED}.raw").unlink()
    print(f"posting a run without clock_{PLANTED}.raw")
    expect_failure(folder, capsys, PLANTED, rf"clock_{PLANTED}\.raw is missing")


def test_missing_trace_fails(tmp_path, clean, clean_ramp, capsys):
    print(f"running the deck without v(xps.r2) for start {PLANTED}")
    folder = planted(tmp_path, clean, clean_ramp, {}, dropped="v(xps.r2)")
    expect_failure(folder, capsys, PLANTED, r"v\(xps\.r2\)")


def test_non_finite_trace_fails(tmp_path, clean, clean_ramp, capsys):
    folder = populate(tmp_path, clean, clean_ramp)
    path = folder / f"clock_{PLANTED}.raw"
    data = bytearray(path.read_bytes())

    # Overwrite one sample of v(out1) in the binary section, where each point holds every variable as a double.
    header = data.index(b"Binary:\n") + len(b"Binary:\n")
    names = re.findall(r"^[ \t]*\d+[ \t]+(\S+)[ \t]+\S+[ \t]*$", data[:header].decode(), re.MULTILINE)
    point = 100
    offset = header + 8 * (point * len(names) + names.index("v(out1)"))
    data[offset:offset + 8] = np.array([np.nan]).tobytes()
    path.write_bytes(bytes(data))
    print(f"posting clock_{PLANTED}.raw with sample {point} of v(out1) made nan")
    expect_failure(folder, capsys, PLANTED, r"v\(out1\) is not a finite wave")


def test_flat_output_fails(tmp_path, clean, clean_ramp, capsys):
    print(f"running the deck with OUT2 held low for start {PLANTED}")
    folder = planted(tmp_path, clean, clean_ramp, {"at2": 2 * STOP})
    expect_failure(folder, capsys, PLANTED, r"v\(out2\) stays within 0 V to 0 V, never crossing 0\.9 V")


def test_too_few_edges_fails(tmp_path, clean, clean_ramp, capsys):
    print(f"running the deck with OUT3 at half the clock for start {PLANTED}, one rising edge in the window")
    folder = planted(tmp_path, clean, clean_ramp, {"period3": 2 * PERIOD, "width3": 2 * DUTY * PERIOD})
    expect_failure(folder, capsys, PLANTED, r"v\(out3\) has 1 rising edge through 0\.9 V")


def test_run_ending_before_the_window_fails(tmp_path, clean, clean_ramp, capsys):
    print(f"running the deck to {0.9 * WINDOW * 1e9:.1f} ns for start {PLANTED}, "
          f"before the window's end at {WINDOW * 1e9:.1f} ns")
    folder = planted(tmp_path, clean, clean_ramp, {"tstop": 0.9 * WINDOW})
    expect_failure(folder, capsys, PLANTED, "before the window's end")


def test_truncated_raw_fails(tmp_path, clean, clean_ramp, capsys):
    folder = populate(tmp_path, clean, clean_ramp)
    path = folder / f"clock_{PLANTED}.raw"
    data = path.read_bytes()
    print(f"cutting clock_{PLANTED}.raw from {len(data)} to {len(data) // 2} bytes")
    path.write_bytes(data[:len(data) // 2])
    expect_failure(folder, capsys, PLANTED, rf"clock_{PLANTED}\.raw: ")


@pytest.mark.parametrize("stop, cause", [(STOP, r"v\(out0\) does not rise after"),
                                         (1.3 * WINDOW, "past the window's end")], ids=["past_the_run", "past_the_window"])
def test_out0_after_out3_outside_the_window_fails(tmp_path, clean, clean_ramp, capsys, stop, cause):
    # Put OUT3 10 degrees before OUT2, so the step from OUT2 to OUT3 waits most of a period.
    print(f"running the deck to {stop * 1e9:.1f} ns with OUT3 10 degrees before OUT2 for start {PLANTED}")
    folder = planted(tmp_path, clean, clean_ramp, {**schedule(spacing=(90.0, 90.0, -10.0)), "tstop": stop})
    expect_failure(folder, capsys, PLANTED, cause)


# run the command line

def test_command_reads_signoff_dir(tmp_path, clean, clean_ramp):
    good, empty = populate(tmp_path / "good", clean, clean_ramp), tmp_path / "empty"
    empty.mkdir()
    support.post_command_exits("skitile.clock", ((good, 0), (empty, 1)))


# check the bench against a second count of its edges

AGREEMENT = 0.005
GRID = 10e-12


def grid_count(time, wave, level, start, stop, last=False):
    """(frequency, duty) from wave sampled on a uniform grid over [start, stop], between its first and last rising edge,
    or over its last whole cycle alone when last is set."""
    grid = np.arange(start, stop, GRID)
    high = np.interp(grid, time, wave) > level
    edges = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    assert edges.size >= 2, f"{edges.size} rising edges on the grid"
    if last:
        edges = edges[-2:]
    period = (grid[edges[-1]] - grid[edges[0]]) / (edges.size - 1)
    duty = np.count_nonzero(high[edges[0]:edges[-1]]) / (edges[-1] - edges[0])
    return 1 / period, duty


def check_against_the_grid(raw, posted, last=False):
    """Hold the script's frequency and duty of OUT0 and R0 in posted to a grid count of raw, a start from 0 s."""
    waves = waveforms.read_raw(raw, [clock.TRACES["out0"], clock.TRACES["r0"], "v(vin)"])
    level = waves["v(vin)"][-1] / 2
    for signal in ("out0", "r0"):
        frequency, duty = grid_count(waves["time"], waves[clock.TRACES[signal]], level, 0.0, WINDOW, last)
        mhz, duty_pct = posted[signal]
        print(f"{signal}: script {mhz:.4f} MHz {duty_pct:.2f} %, grid count {frequency / 1e6:.4f} MHz {100 * duty:.2f} %"
              f"{' over the last cycle' if last else ''}")
        assert mhz == pytest.approx(frequency / 1e6, rel=AGREEMENT)
        assert duty_pct == pytest.approx(100 * duty, rel=AGREEMENT)


def test_grid_count_of_the_clean_run(tmp_path, clean, clean_ramp, capsys):
    code, output, _ = post(populate(tmp_path, clean, clean_ramp), capsys)
    assert code == 0
    check_against_the_grid(clean, start_lines(output)["dc"])
    check_against_the_grid(clean, start_lines(output)["dc"], last=True)

    # show that the grid count tells a 1 % slower clock
    waves = waveforms.read_raw(clean, ["v(out0)"])
    frequency, _ = grid_count(waves["time"], waves["v(out0)"], VDD / 2, 0.0, WINDOW)
    assert frequency != pytest.approx(0.99 * FREQUENCY, rel=AGREEMENT)


@pytest.fixture(scope="module")
def schematic_dc(tmp_path_factory):
    """The raw file of start dc and the post script's line for it, from bench clock on the schematic at tt_27."""
    if not (ROOT / "benches" / "clock.sp").is_file():
        pytest.fail("benches/clock.sp is missing, so bench clock cannot run")
    folder = tmp_path_factory.mktemp("schematic")
    # The clock rows stand in signoff/pending, so signoff sim may exit 1 here; these tests hold only the post
    # script's line of start dc against a count of the same raw file.
    command = ["signoff", "sim", "signoff/skitile.toml", "clock", "--corner", "tt_27", "--schematic", "--out", str(folder)]
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH, so bench clock cannot run")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=20 * 60, stdin=subprocess.DEVNULL)
    print(f"signoff sim exited {done.returncode}")
    raws = sorted(folder.rglob("clock_dc.raw"))
    assert len(raws) == 1, f"{len(raws)} files named clock_dc.raw under {folder}"

    # read the post script's line of start dc from the run's post.log
    log = raws[0].parent / "post.log"
    assert log.is_file(), f"bench clock leaves no {log.name} beside {raws[0].name}"
    lines = start_lines(log.read_text())
    assert "dc" in lines, f"{log} holds no line of start dc"
    return raws[0], lines["dc"]


def test_bench_agrees_with_a_grid_count_of_the_last_cycle(schematic_dc):
    check_against_the_grid(*schematic_dc, last=True)


# Listed miss: on the schematic at tt_27 the script's last cycle and a grid count over the whole window, from the first
# rising edge to the last, differ by more than 0.5 %, because the ring is still settling within the window.
@pytest.mark.xfail(strict=True, reason="the ring still settles within the window, so its last cycle and the whole window's count differ")
def test_bench_agrees_with_a_grid_count(schematic_dc):
    check_against_the_grid(*schematic_dc)
