"""Characterisation tables against the bench and the kit's devices"""

import re

import pytest

from skitile import ROOT, cells, sizing, spice
from skitile.characterise import CONFIG, SWITCH_ROWS, SWITCH_TABLE
from tests.support import result_figures, signoff_sim

REFRESH = "run `make characterise`"

# The table was written from the same bench and netlists, so anything past rounding means it is stale.
FRESH_TOLERANCE = 0.005

# the kit-only switches of tests/cases/switch_kit.sp, at the corner of the largest leakage
KIT_DECK = ROOT / "tests" / "cases" / "switch_kit.sp"
KIT_CORNER = ("ff_125", "ff", 125, 1.8)
KIT_CELLS = {"n": "switch_n16", "p": "switch_p34"}

# The "c" netlists hold the kit's devices with no wiring resistance, so their on-resistance agrees with the bare
# devices to ngspice's precision. The off fingers carry the cell's junction areas and the swung gates its wiring
# capacitance, so leakage and gate charge agree as closely. Every tolerance keeps half and double out.
KIT_TOLERANCE = 0.01
KIT_PAIRS = {
    "kit_ron_n0_ohm_um": "ron_n0_ohm_um_c",
    "kit_ron_n3_ohm_um": "ron_n3_ohm_um_c",
    "kit_ron_p1_ohm_um": "ron_p1_ohm_um_c",
    "kit_ron_p2_ohm_um": "ron_p2_ohm_um_c",
    "kit_qg_n_fc_um": "qg_n_fc_um",
    "kit_qg_p_fc_um": "qg_p_fc_um",
    "kit_leak_n_third_pa_um": "leak_n_third_pa_um",
    "kit_leak_n_two_thirds_pa_um": "leak_n_two_thirds_pa_um",
    "kit_leak_n_full_pa_um": "leak_n_full_pa_um",
    "kit_leak_p_third_pa_um": "leak_p_third_pa_um",
    "kit_leak_p_two_thirds_pa_um": "leak_p_two_thirds_pa_um",
    "kit_leak_p_full_pa_um": "leak_p_full_pa_um",
}

# the deck's instances, each named role_finger
KIT_ROLES = {
    **{role: KIT_CELLS["n"] for role in ("on_n0", "on_n3", "off_n_third", "off_n_two_thirds", "off_n_full", "charge_n")},
    **{role: KIT_CELLS["p"] for role in ("on_p1", "on_p2", "off_p_third", "off_p_two_thirds", "off_p_full", "charge_p")},
}
DEVICE = re.compile(r"^x(\w+)_\d+\s+(?:\S+\s+){4}sky130_fd_pr__(nfet|pfet)_01v8\s+(.*)$", re.IGNORECASE)


def stale_figures(bench, row):
    """The figures of row that the bench's figures leave more than FRESH_TOLERANCE away, each with both values."""
    return [f"{name}: table {row[name]:.6g}, bench {bench[name]:.6g} ({bench[name] / row[name] - 1:+.2%})"
            for name in row if name in bench and bench[name] != pytest.approx(row[name], rel=FRESH_TOLERANCE)]


@pytest.fixture(scope="module")
def tables():
    try:
        return sizing.load_tables()
    except sizing.SizingError as error:
        pytest.fail(f"{error}; {REFRESH}")


# freshness against the bench

@pytest.fixture(scope="module")
def typical_rc(tmp_path_factory):
    output = signoff_sim("switch_table", corner="tt_27", config=CONFIG, defines={"switch_parasitics": "rc"},
                         out=tmp_path_factory.mktemp("switch_table_rc"))
    return result_figures(output, "switch_table tt_27:")


def typical_row(tables):
    return {name: tables.switch("tt_27")[name] for name in SWITCH_ROWS}


def test_bench_prints_every_figure_of_the_table(tables, typical_rc):
    row = typical_row(tables)
    missing = [name for name in row if name not in typical_rc]
    print(f"bench prints {len(typical_rc)} figures; the table's tt_27, 1.8 row holds {len(row)} without \"c\"")
    assert not missing, f"bench switch_table no longer prints {', '.join(missing)}; {REFRESH}"


def test_switch_table_is_fresh(tables, typical_rc):
    row = typical_row(tables)
    for name in row:
        if name in typical_rc:
            print(f"{name}: table {row[name]:.6g}, bench {typical_rc[name]:.6g} ({typical_rc[name] / row[name] - 1:+.3%})")
    stale = stale_figures(typical_rc, row)
    assert not stale, f"{SWITCH_TABLE.name} is stale at tt_27, 1.8 V; {REFRESH}:\n" + "\n".join(stale)


@pytest.mark.parametrize("factor, stale", [(1.004, False), (0.996, False), (1.006, True), (0.994, True)])
def test_freshness_catches_a_shift_past_the_tolerance(tables, factor, stale):
    row = typical_row(tables)
    name = "ron_n0_ohm_um"
    shifted = dict(row, **{name: row[name] * factor})
    print(f"{name}: table {row[name]:.6g} against a bench reading of {shifted[name]:.6g}")
    assert bool(stale_figures(shifted, row)) == stale


# second simulation on the kit's devices

def deck_devices(text):
    """{role: [(kind, w, l), ...]} of the deck's device lines, the role being the instance name without its finger."""
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            if "sky130_fd_pr__" in line.lower() and not line.startswith("*"):
                pytest.fail(f"unread device line in {KIT_DECK.name}: {line.strip()}")
            continue
        role, kind, rest = match.groups()
        parameters = dict(re.findall(r"(\w+)=(\S+)", rest))
        found.setdefault(role, []).append((f"{kind}_01v8", float(parameters["w"]), float(parameters["l"])))
    return found


def test_kit_deck_draws_the_cells():
    devices = deck_devices(KIT_DECK.read_text())
    print(f"{KIT_DECK.name}: {', '.join(f'{role} {len(found)} fingers' for role, found in devices.items())}")
    assert set(devices) == set(KIT_ROLES)
    for role, found in devices.items():
        cell = cells.CELLS[KIT_ROLES[role]]
        assert found == [(cell.kind, cell.width, cell.length)] * cell.fingers, f"{KIT_DECK.name} no longer draws {cell.name}"

    # check the widths that the figures are divided by
    parameters = [line for line in KIT_DECK.read_text().splitlines() if line.startswith(".param ")]
    widths = dict(re.findall(r"(width_[np])=(\S+)", "\n".join(parameters)))
    for kind, name in KIT_CELLS.items():
        assert float(widths[f"width_{kind}"]) == pytest.approx(cells.CELLS[name].total_width)


@pytest.fixture(scope="module")
def kit_figures(tmp_path_factory):
    corner, process, temp, vdd = KIT_CORNER
    folder = tmp_path_factory.mktemp("switch_kit")
    print(f"running {KIT_DECK.name} at {process}, {temp} C, {vdd} V in {folder}")
    return spice.run(KIT_DECK, process, temp, vdd, list(KIT_PAIRS), folder)


def kit_reference(tables, column):
    return tables.switch(KIT_CORNER[0], str(KIT_CORNER[3]))[column]


@pytest.mark.parametrize("figure", list(KIT_PAIRS))
def test_table_matches_the_kit_devices(tables, kit_figures, figure):
    column, tolerance = KIT_PAIRS[figure], KIT_TOLERANCE
    table, kit = kit_reference(tables, column), kit_figures[figure]
    print(f"{figure} = {kit:.6g} from the kit's devices, {column} = {table:.6g} in the table at {KIT_CORNER[0]} "
          f"(ratio {kit / table:.4f}, tolerance {tolerance:.1%})")
    assert kit == pytest.approx(table, rel=tolerance)


@pytest.mark.parametrize("figure", list(KIT_PAIRS))
def test_kit_tolerance_catches_a_factor_of_two(tables, kit_figures, figure):
    column, tolerance = KIT_PAIRS[figure], KIT_TOLERANCE
    table, kit = kit_reference(tables, column), kit_figures[figure]
    for wrong in (table / 2, table * 2):
        print(f"{figure} = {kit:.6g} against a wrong table figure of {wrong:.6g}")
        assert kit != pytest.approx(wrong, rel=tolerance)
