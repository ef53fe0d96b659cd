"""Pair and mirror benches against the Pelgrom hand values and a second simulation"""

import csv
import math

import pytest

from skitile import ROOT, cells, spice
from tests.support import COPY_CONFIG, result_figures, signoff_sim

RUNS = ROOT / "build" / "signoff"

# threshold matching constants of the kit, in mV um, for one device
MATCHING_MV_UM = {"nfet_01v8": 3.356, "pfet_01v8": 5.856}

# 40 samples give sigma within about 11 %, and a factor of the square root of 2 lies outside 20 %
SIGMA_TOLERANCE = 0.20
MEAN_IN_SIGMA = 0.5

# the kit-only mirrors of tests/cases/mirror_kit.sp
KIT_DECK = ROOT / "tests" / "cases" / "mirror_kit.sp"
KIT_SIZES = {"mirror_n4": ("nfet_01v8", 2.0, 4.0, 4, 1), "mirror_p4": ("pfet_01v8", 2.0, 2.0, 4, 1)}
RATIO_TOLERANCE = 0.10


def nfet_shape_factor(width, length):
    """The nfet model's scaling of its threshold shift with finger size; the pfet model has none."""
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def pelgrom_sigma_mv(cell):
    """Sigma of the gate difference that balances the pair: sqrt(2) times one device of all its fingers."""
    finger = MATCHING_MV_UM[cell.kind] / math.sqrt(cell.width * cell.length)
    if cell.kind == "nfet_01v8":
        finger *= nfet_shape_factor(cell.width, cell.length)
    return math.sqrt(2) * finger / math.sqrt(cell.fingers)


HAND_SIGMA_MV = {"offset_n_mv": pelgrom_sigma_mv(cells.CELLS["pair_n32"]),
                 "offset_p_mv": pelgrom_sigma_mv(cells.CELLS["pair_p192"])}
ROWS = {"pair_offset_n": "offset_n_mv", "pair_offset_p": "offset_p_mv"}


def spread(path):
    """{row: (mean, sigma)} from the two ends, mean less and plus 3 sigma, that a sample row leaves in values.csv."""
    if not path.exists():
        pytest.fail(f"{path} is missing")
    ends = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if "3sigma" not in record.get("where", ""):
                continue
            try:
                ends.setdefault(record["row"], []).append(float(record["value"]))
            except (KeyError, TypeError, ValueError):
                pytest.fail(f"unreadable record in {path}: {record}")
    found = {}
    for row, values in ends.items():
        if len(values) != 2:
            pytest.fail(f"row {row} has {len(values)} values in {path}, not the two ends of 3 sigma")
        low, high = sorted(values)
        found[row] = ((low + high) / 2, (high - low) / 6)
    return found


@pytest.fixture(scope="module")
def offsets():
    signoff_sim("pair")
    found = spread(RUNS / "skitile.sim.pair" / "spec" / "values.csv")
    missing = [row for row in ROWS if row not in found]
    if missing:
        pytest.fail(f"the pair run left no spread for {', '.join(missing)}")
    return {ROWS[row]: found[row] for row in ROWS}


@pytest.mark.parametrize("figure", list(ROWS.values()))
def test_offset_sigma_matches_pelgrom(offsets, figure):
    mean, sigma = offsets[figure]
    hand = HAND_SIGMA_MV[figure]
    print(f"{figure}: sigma {sigma:.4g} mV, hand {hand:.4g} mV ({sigma / hand - 1:+.1%}), mean {mean:.3g} mV")
    assert sigma == pytest.approx(hand, rel=SIGMA_TOLERANCE)
    assert abs(mean) < MEAN_IN_SIGMA * sigma


def test_tolerance_catches_a_factor_of_two(offsets):
    _, sigma = offsets["offset_n_mv"]
    for wrong in (2 * HAND_SIGMA_MV["offset_n_mv"], HAND_SIGMA_MV["offset_n_mv"] / 2, HAND_SIGMA_MV["offset_n_mv"] / math.sqrt(2)):
        print(f"sigma {sigma:.4g} mV against a wrong hand value of {wrong:.4g} mV")
        assert sigma != pytest.approx(wrong, rel=SIGMA_TOLERANCE)


@pytest.fixture(scope="module")
def ratios():
    return result_figures(signoff_sim("mirror"), "mirror tt_27:")


@pytest.fixture(scope="module")
def kit_ratios(tmp_path_factory):
    for name, size in KIT_SIZES.items():
        cell = cells.CELLS[name]
        assert (cell.kind, cell.width, cell.length, cell.ratio, cell.units) == size, f"{KIT_DECK.name} no longer matches {name}"
    folder = tmp_path_factory.mktemp("mirror_kit")
    print(f"running {KIT_DECK.name} at tt, 27 C in {folder}")
    return spice.run(KIT_DECK, "tt", 27, 1.8, ["kit_ratio_error_n_pct", "kit_ratio_error_p_pct"], folder)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_ratio_error_matches_the_kit_devices(ratios, kit_ratios, kind):
    cell, kit = ratios[f"ratio_error_{kind}_pct"], kit_ratios[f"kit_ratio_error_{kind}_pct"]
    print(f"{kind} mirror: {cell:.4g} % extracted, {kit:.4g} % from the kit's devices alone")
    assert cell == pytest.approx(kit, rel=RATIO_TOLERANCE)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_output_below_its_input_reads_low(ratios, kind):
    # OUT has 0.3 V across it and IN a whole gate voltage, so channel-length modulation leaves OUT short
    print(f"{kind} mirror: {ratios[f'ratio_error_{kind}_pct']:.4g} %")
    assert ratios[f"ratio_error_{kind}_pct"] < 0


@pytest.mark.parametrize("shift_mv", [2.0, -2.0])
def test_planted_gate_shift_reads_back(tmp_path, shift_mv):
    # Lowering A's gate by a known voltage acts as a higher threshold, which the bench must read as that offset.
    deck = (ROOT / "benches" / "pair.sp").read_text()
    planted = deck
    for kind in ("n", "p"):
        line = f"ediff_{kind} g{kind}1 g{kind}2 sweep 0 1\n"
        assert line in deck, f"benches/pair.sp has no line '{line.strip()}'"
        planted = planted.replace(line, f"ediff_{kind} outer_{kind}1 g{kind}2 sweep 0 1\nvplant_{kind} outer_{kind}1 g{kind}1 {shift_mv}m\n")
    copy = tmp_path / "pair_planted.sp"
    copy.write_text(planted)
    print(f"running {copy.name} on the schematics at tt, 27 C without mismatch, A's gate {shift_mv:+g} mV below G1")
    output = signoff_sim("copy", config=COPY_CONFIG, schematic=True, defines={"deck": copy}, out=tmp_path / "signoff")
    found = result_figures(output, "copy tt_27:", ["offset_n_mv", "offset_p_mv"])
    for figure in ("offset_n_mv", "offset_p_mv"):
        print(f"{figure} = {found[figure]:.4g} mV")
        assert found[figure] == pytest.approx(shift_mv, abs=0.02)
