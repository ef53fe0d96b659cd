"""Switch bench against the survey and the cells"""

import re
import subprocess

import pytest

from skitile import ROOT, cells
from tests.support import COPY_CONFIG, result_figures, signoff_sim

DECK = ROOT / "benches" / "switch.sp"

# a config that runs bench switch on the netlists in the folder that its variable netlists names
NETLISTS_CONFIG = "tests/cases/switch_netlists.toml"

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
    assert set(typical) == set(SURVEY) | {"charge_n", "charge_p"}


# the old measure: each gate current into 1 F with 1e12 Ohm to ground, read at the end
OLD_MEASURE = """
fold_n old_n 0 vswing_n {1e15/width_n}
cold_n old_n 0 1
rold_n old_n 0 1e12
fold_p 0 old_p vswing_p {1e15/width_p}
cold_p old_p 0 1
rold_p old_p 0 1e12
.meas tran old_qg_n_fc_um find v(old_n) at=0.9n
.meas tran old_qg_p_fc_um find v(old_p) at=0.9n
"""


def planted_copy(folder, offset):
    """A copy of the deck with offset amperes drawn from both gate sources at all times, and the old measure beside the new."""
    deck = DECK.read_text()
    anchor = "xcharge_p supply swing_p supply supply switch_p34\n"
    assert anchor in deck, f"benches/switch.sp has no line '{anchor.strip()}'"
    planted = f"ioffset_n swing_n 0 dc {offset}\nioffset_p swing_p 0 dc {offset}\n" + OLD_MEASURE
    copy = folder / "switch_planted.sp"
    copy.write_text(deck.replace(anchor, anchor + planted))
    return copy


@pytest.mark.parametrize("offset", [0, 1e-15])
def test_gate_charge_ignores_a_dc_offset(tmp_path, offset):
    # The "rc" netlist of switch_p34 left 4.4e-16 A in its gate source at the operating point.
    copy = planted_copy(tmp_path, offset)
    print(f"running {copy.name} on the schematics at tt, 27 C with {offset:g} A drawn from each gate source")
    output = signoff_sim("copy", config=COPY_CONFIG, schematic=True, defines={"deck": copy}, out=tmp_path / "signoff")
    found = result_figures(output, "copy tt_27:", ["qg_n_fc_um", "qg_p_fc_um", "old_qg_n_fc_um", "old_qg_p_fc_um"])
    for kind in ("n", "p"):
        new, old = found[f"qg_{kind}_fc_um"], found[f"old_qg_{kind}_fc_um"]
        print(f"qg_{kind}: new measure {new:.5g}, old measure {old:.5g} fC/um")
        assert new == pytest.approx(SURVEY[f"qg_{kind}_fc_um"], rel=0.05)
        if offset:
            assert abs(old) > 1000 * new
        else:
            assert old == pytest.approx(new, rel=0.01)


@pytest.fixture(scope="module")
def extractions(tmp_path_factory):
    """Bench switch at tt_27 on the cells extracted with "c" and with "rc"."""
    found = {}
    for parasitics in ("c", "rc"):
        output = signoff_sim("switch", defines={"switch_parasitics": parasitics}, out=tmp_path_factory.mktemp(f"switch_{parasitics}"))
        found[parasitics] = result_figures(output, "switch tt_27:", list(SURVEY))
    return found


@pytest.mark.parametrize("figure", ["qg_n_fc_um", "qg_p_fc_um"])
def test_gate_charge_with_rc_matches_c(extractions, figure):
    c, rc = extractions["c"][figure], extractions["rc"][figure]
    print(f"{figure}: {c:.5g} with \"c\", {rc:.5g} with \"rc\" ({rc / c - 1:+.3%})")
    assert rc == pytest.approx(c, rel=0.01)


# Magic's extraction rules for sky130A (libs.tech/magic/sky130A.tech): 185 Ohm a licon cut to n diffusion, 120 Ohm/sq of
# n diffusion. switch_n16's 4 fingers of 4 um have 11 licons on each of 5 stripes. Its three drain stripes carry 1/4, 1/2
# and 1/4 of the current and its two source stripes 1/2 each, so each part below is weighted by the squares of those shares.
LICON_OHM = 185 / 11 * (3 / 8 + 1 / 2)
DIFFUSION_OHM = 120 * 0.165 / 4 * 8 / 16
# mcon, vias, li and metal of the switch datasheet's wiring table
WIRING_OHM = 4.31
RC_LESS_C_OHM = LICON_OHM + DIFFUSION_OHM + WIRING_OHM


def test_rc_less_c_matches_the_hand_figure(extractions):
    width = cells.CELLS["switch_n16"].total_width
    added = (extractions["rc"]["ron_n_ohm_um"] - extractions["c"]["ron_n_ohm_um"]) / width
    print(f"switch_n16: \"rc\" adds {added:.2f} Ohm; by hand licons {LICON_OHM:.2f} + diffusion {DIFFUSION_OHM:.2f} "
          f"+ wiring {WIRING_OHM:.2f} = {RC_LESS_C_OHM:.2f} Ohm ({added / RC_LESS_C_OHM - 1:+.1%})")
    assert added == pytest.approx(RC_LESS_C_OHM, rel=0.2)


def test_rc_tolerance_catches_a_factor_of_two(extractions):
    added = (extractions["rc"]["ron_n_ohm_um"] - extractions["c"]["ron_n_ohm_um"]) / cells.CELLS["switch_n16"].total_width
    for wrong in (RC_LESS_C_OHM / 2, RC_LESS_C_OHM * 2):
        print(f"{added:.2f} Ohm against a wrong hand figure of {wrong:.2f} Ohm")
        assert added != pytest.approx(wrong, rel=0.2)


# The kit's subcircuits add rsh x nrd at each end of a finger, with nrd = nrs = 0.14 / w by default and
# rsh = 89.1 / w + 443.5 Ohm (nfet) or 361 / w + 1489 Ohm (pfet), w in um. The "rc" netlists set neither.
def model_term_ohm(name, rsh_per_um, rsh):
    cell = cells.CELLS[name]
    return 2 * (rsh_per_um / cell.width + rsh) * 0.14 / cell.width / cell.fingers


MODEL_TERM_OHM = {"switch_n16": model_term_ohm("switch_n16", 89.1, 443.5), "switch_p34": model_term_ohm("switch_p34", 361, 1489)}
DEVICE_LINE = re.compile(r"^(X\S* .* sky130_fd_pr__[np]fet_01v8 .*)$", re.MULTILINE)


def without_model_term(text):
    """The netlist with nrd = nrs = 0 on every transistor, which drops the model's own source and drain resistance."""
    changed, count = DEVICE_LINE.subn(r"\1 nrd=0 nrs=0", text)
    if count == 0:
        raise ValueError("no nfet_01v8 or pfet_01v8 line in the netlist")
    return changed


def test_without_model_term_refuses_a_netlist_without_devices():
    with pytest.raises(ValueError, match="no nfet_01v8"):
        without_model_term("* empty\n.subckt switch_n16 D G S B\nR1 D S 10\n.ends\n")


@pytest.fixture(scope="module")
def double_count(tmp_path_factory, extractions):
    """{cell: Ohm} that the model's source and drain resistance adds to each switch extracted with "rc"."""
    folder = tmp_path_factory.mktemp("double_count")
    command = ["signoff", "extract", "signoff/skitile.toml", "switch_n16", "switch_p34", "-D", "switch_parasitics=rc", "--to", str(folder / "rc")]
    print(f"running {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    if done.returncode:
        pytest.fail(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    netlists = folder / "without_model_term"
    netlists.mkdir()
    for name in MODEL_TERM_OHM:
        (netlists / f"{name}.spice").write_text(without_model_term((folder / "rc" / f"{name}.spice").read_text()))
    output = signoff_sim("switch", config=NETLISTS_CONFIG, schematic=True, defines={"netlists": netlists}, out=folder / "signoff")
    bare = result_figures(output, "switch tt_27:", ["ron_n_ohm_um", "ron_p_ohm_um"])
    return {name: (extractions["rc"][figure] - bare[figure]) / cells.CELLS[name].total_width
            for name, figure in (("switch_n16", "ron_n_ohm_um"), ("switch_p34", "ron_p_ohm_um"))}


@pytest.mark.parametrize("name", list(MODEL_TERM_OHM))
def test_double_count_matches_the_model_term(double_count, name):
    print(f"{name}: the model's own resistance adds {double_count[name]:.2f} Ohm to \"rc\", "
          f"{MODEL_TERM_OHM[name]:.2f} Ohm by hand ({double_count[name] / MODEL_TERM_OHM[name] - 1:+.1%})")
    assert double_count[name] == pytest.approx(MODEL_TERM_OHM[name], rel=0.1)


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
