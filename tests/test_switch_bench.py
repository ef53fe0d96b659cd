"""Switch bench against the survey and the cells"""

import re

import pytest

from skitile import ROOT, cells
from tests.support import result_figures, signoff_sim

DECK = ROOT / "benches" / "switch.sp"

# figures of the architecture's survey at tt, 27 C and 1.8 V
SURVEY = {
    "ron_n_ohm_um": 1643,
    "ron_p_ohm_um": 7452,
    "qg_n_fc_um": 1.27 * 1.8,
    "qg_p_fc_um": 1.05 * 1.8,
}

# The two gate charges lie 17 % apart, so 5 % catches a swap as well as a factor of 2.
TOLERANCE = 0.05

# each width parameter of the deck and the cell whose total width it must be
WIDTHS = {"width_n": "switch_n16", "width_p": "switch_p34"}

# Widths are drawn on a 5 nm grid, so 1 nm tells a different width from rounding.
WIDTH_TOLERANCE_UM = 0.001


def deck_widths(text):
    """{parameter: value} of the width parameters that the deck's .param lines set."""
    found = {}
    for line in text.splitlines():
        if not re.match(r"\s*\.param\s", line, re.IGNORECASE):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            if name not in WIDTHS:
                continue
            if name in found:
                raise ValueError(f"{name} is set twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ValueError(f"{name}={value} is no number: {line.strip()}") from None
    missing = [name for name in WIDTHS if name not in found]
    if missing:
        raise ValueError(f"the deck sets no {', '.join(missing)}")
    return found


def width_mismatches(text):
    """The width parameters whose value differs from their cell's total width."""
    found = deck_widths(text)
    return [f"{name}={found[name]:g} but {cell} is {cells.CELLS[cell].total_width:g} um wide"
            for name, cell in WIDTHS.items() if abs(found[name] - cells.CELLS[cell].total_width) > WIDTH_TOLERANCE_UM]


def with_width_line(replacement):
    text = DECK.read_text()
    line = next(line for line in text.splitlines() if line.startswith(".param width_n="))
    return text.replace(line, replacement)


def with_widths(width_n, width_p):
    return with_width_line(f".param width_n={width_n} width_p={width_p} drop=0.05")


def cell_width(name):
    return cells.CELLS[name].total_width


def test_deck_widths_are_the_cells():
    found = deck_widths(DECK.read_text())
    print(f"deck: {found}; cells: {', '.join(f'{cell} {cell_width(cell):g} um' for cell in WIDTHS.values())}")
    assert width_mismatches(DECK.read_text()) == []


@pytest.mark.parametrize("shift", [WIDTH_TOLERANCE_UM * 2, -WIDTH_TOLERANCE_UM * 2])
@pytest.mark.parametrize("parameter", list(WIDTHS))
def test_width_just_off_is_caught(parameter, shift):
    widths = {name: cell_width(cell) for name, cell in WIDTHS.items()}
    widths[parameter] += shift
    print(f"deck with {parameter}={widths[parameter]:g}")
    assert len(width_mismatches(with_widths(widths["width_n"], widths["width_p"]))) == 1


def test_width_within_a_nanometre_passes():
    shift = WIDTH_TOLERANCE_UM / 2
    assert width_mismatches(with_widths(cell_width("switch_n16") + shift, cell_width("switch_p34") - shift)) == []


def test_swapped_widths_are_caught():
    assert len(width_mismatches(with_widths(cell_width("switch_p34"), cell_width("switch_n16")))) == 2


@pytest.mark.parametrize("replacement, message", [
    ("", "sets no width_n, width_p"),
    (".param width_n=16 drop=0.05", "sets no width_p"),
    (".param width_n=sixteen width_p=34 drop=0.05", "no number"),
    (".param width_n=16 width_p=34 width_n=16", "set twice"),
    ("* .param width_n=16 width_p=34 drop=0.05", "sets no width_n, width_p"),
])
def test_missing_or_garbled_width_line_fails(replacement, message):
    print(f"deck with '{replacement}' in place of its width line")
    with pytest.raises(ValueError, match=message):
        width_mismatches(with_width_line(replacement))


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    output = signoff_sim("switch", schematic=True, out=tmp_path_factory.mktemp("switch"))
    return result_figures(output, "switch tt_27:", list(SURVEY))


# Listed miss: the survey gives no finger width. switch_n16's fingers of 4 um fall in a narrower bin of the nfet model
# than the first release's 8 um, and its on-resistance per width reads 5.4 % above the survey at tt, 27 C.
SURVEY_MISSES = {"ron_n_ohm_um": "4 um nfet fingers read 5.4 % above the survey, which gives no finger width"}


@pytest.mark.parametrize("figure", [pytest.param(figure, marks=pytest.mark.xfail(strict=True, reason=SURVEY_MISSES[figure]))
                                    if figure in SURVEY_MISSES else figure for figure in SURVEY])
def test_figure_matches_the_survey(typical, figure):
    print(f"{figure} = {typical[figure]:.4g}, survey {SURVEY[figure]:.4g}")
    assert typical[figure] == pytest.approx(SURVEY[figure], rel=TOLERANCE)


def test_bench_prints_only_its_figures(typical):
    assert set(typical) == set(SURVEY)


@pytest.mark.parametrize("output, message", [
    ("", "0 lines"),
    ("switch tt_27: ron_n_ohm_um=1646.3\nswitch tt_27: ron_n_ohm_um=1646.3\n", "2 lines"),
    ("switch tt_27: ngspice: Error on line 12\n", "pairs"),
    ("switch tt_27: ron_n_ohm_um=none, qg_n_fc_um=2.29\n", "not a number"),
    ("switch tt_27: ron_n_ohm_um=nan\n", "not a finite"),
    ("switch tt_27: ron_n_ohm_um=1646.3, ron_n_ohm_um=1646.3\n", "twice"),
    ("switch tt_27: ron_n_ohm_um=1646.3\n", "no ron_p_ohm_um"),
])
def test_unreadable_output_fails(output, message):
    print(f"reading {output!r}")
    with pytest.raises(pytest.fail.Exception, match=message):
        result_figures(output, "switch tt_27:", ["ron_n_ohm_um", "ron_p_ohm_um"])
