"""Capacitor stack bench against hand values"""

import pytest

from skitile import ROOT
from tests.support import COPY_CONFIG, result_figures, signoff_sim

# A factor of 2 either way lies outside 25 %.
TOLERANCE = 0.25

# MiM units, by the kit's area law
UNITS = 16
MIM_FF_UM2 = 2.0
MIM_EDGE_UM = 0.15
POWER_UNIT_UM = 30.0
MATCHED_UNIT_UM = 10.0

# pfets of the power array, one pair under each column of four rows
PFETS = 8
ROW_GAP_UM = 1.0
STRIPE_UM = 0.29
PFET_W_UM = 4 * POWER_UNIT_UM + 3 * ROW_GAP_UM
PFET_L_UM = POWER_UNIT_UM / 2 - 2 * STRIPE_UM
ACCUMULATION_FF_UM2 = 7.55  # survey figure at 0.6 V
OXIDE_PERMITTIVITY_F_M = 3.9 * 8.854e-12
OXIDE_THICKNESS_M = 4.23e-9
COX_FF_UM2 = OXIDE_PERMITTIVITY_F_M / OXIDE_THICKNESS_M * 1e3

# wiring, wells and sheets as drawn, with Magic's coefficients
POWER_WIRING_PF = 1.96
MATCHED_WIRING_PF = 0.27
POWER_AREA_UM2 = 16594
POWER_NWELL_UM2 = 16146
MATCHED_NWELL_UM2 = 5203
NWELL_FF_UM2 = 0.12
TOP_SHEET_UM = (127.4, 124.0)
MET3_PERIMETER_AF_UM = 40.99

# sheet resistances of the gate and the well
POLY_OHM_SQ = 48.2
NWELL_OHM_SQ = 950


def mim_pf(unit_um, count=UNITS):
    return count * MIM_FF_UM2 * (unit_um + MIM_EDGE_UM) ** 2 / 1000


def mos_pf(density_ff_um2, count=PFETS):
    return count * PFET_W_UM * PFET_L_UM * density_ff_um2 / 1000


# add up the power array at 0.6 V and 1.2 V
C_MOS_LOW_PF = mos_pf(ACCUMULATION_FF_UM2)
C_LOW_PF = mim_pf(POWER_UNIT_UM) + C_MOS_LOW_PF + POWER_WIRING_PF
C_HIGH_PF = mim_pf(POWER_UNIT_UM) + mos_pf(COX_FF_UM2) + POWER_WIRING_PF

# take the parasitics to SUB from the n-well and the TOP sheet's edge
C_BOT_SUB_PF = POWER_NWELL_UM2 * NWELL_FF_UM2 / 1000
C_TOP_SUB_FF = 2 * sum(TOP_SHEET_UM) * MET3_PERIMETER_AF_UM / 1000

# add up the matched array
C_MATCHED_PF = mim_pf(MATCHED_UNIT_UM) + MATCHED_WIRING_PF
C_MATCHED_BOT_SUB_PF = MATCHED_NWELL_UM2 * NWELL_FF_UM2 / 1000

# feed each gate from both ends and each well from both sides, and add the BOT wiring that every branch shares
GATE_OHM = POLY_OHM_SQ * (PFET_W_UM / 2) / PFET_L_UM / 2
WELL_OHM = NWELL_OHM_SQ * (PFET_L_UM / 2) / PFET_W_UM / 2
SHARED_OHM = 2.0  # ring and bands from the BOT label on the ring's left side to the array
PFET_PF = mos_pf(ACCUMULATION_FF_UM2, count=1)
TAU_NS = ((GATE_OHM + WELL_OHM) * PFET_PF * C_MOS_LOW_PF / C_LOW_PF + SHARED_OHM * C_LOW_PF) * 1e-3

HAND = {
    "c_low_pf": C_LOW_PF,
    "density_low_ff_um2": C_LOW_PF * 1000 / POWER_AREA_UM2,
    "c_high_pf": C_HIGH_PF,
    "c_bot_sub_pf": C_BOT_SUB_PF,
    "alpha_bot_pct": 100 * C_BOT_SUB_PF / C_LOW_PF,
    "c_top_sub_ff": C_TOP_SUB_FF,
    "alpha_top_pct": 100 * (C_TOP_SUB_FF / 1000) / C_LOW_PF,
    "c_matched_pf": C_MATCHED_PF,
    "c_matched_bot_sub_pf": C_MATCHED_BOT_SUB_PF,
    "tau_ns": TAU_NS,
}
MATCHED_TOP_MAX_PCT = 0.5


@pytest.fixture(scope="module")
def typical():
    return result_figures(signoff_sim("capstack"), "capstack tt_27:")


@pytest.mark.parametrize("figure", list(HAND))
def test_figure_matches_the_hand_value(typical, figure):
    assert figure in typical, f"the bench prints no {figure}"
    print(f"{figure} = {typical[figure]:.4g}, hand {HAND[figure]:.4g} ({typical[figure] / HAND[figure] - 1:+.1%})")
    assert typical[figure] == pytest.approx(HAND[figure], rel=TOLERANCE)


def test_matched_top_is_shielded(typical):
    print(f"matched_top_pct = {typical['matched_top_pct']:.4g}, below {MATCHED_TOP_MAX_PCT} expected")
    assert 0 <= typical["matched_top_pct"] < MATCHED_TOP_MAX_PCT


def test_tolerance_catches_a_factor_of_two(typical):
    measured = typical["c_low_pf"]
    for wrong in (2 * HAND["c_low_pf"], HAND["c_low_pf"] / 2):
        print(f"c_low_pf = {measured:.4g} against a wrong hand value of {wrong:.4g}")
        assert measured != pytest.approx(wrong, rel=TOLERANCE)


def test_planted_top_capacitance_reads_back(tmp_path):
    # TOP of the matched array reads 0 % alone, so a planted 1 fF to SUB shows that the measure still works.
    deck = (ROOT / "benches" / "capstack.sp").read_text()
    line = "xmt top_mt bot_mt sub_mt capstack_matched\n"
    assert line in deck, f"benches/capstack.sp has no line '{line.strip()}'"
    copy = tmp_path / "capstack_planted.sp"
    copy.write_text(deck.replace(line, line + "cplanted top_mt sub_mt 1f\n"))
    print(f"running {copy.name} with 1 fF from TOP to SUB of the matched array on the schematics at tt, 27 C")
    output = signoff_sim("copy", config=COPY_CONFIG, schematic=True, defines={"deck": copy}, out=tmp_path / "signoff")
    found = result_figures(output, "copy tt_27:", ["matched_top_pct", "c_matched_pf"])
    expected = 100 * 1e-3 / found["c_matched_pf"]
    print(f"matched_top_pct = {found['matched_top_pct']:.4g}, {expected:.4g} expected from 1 fF over {found['c_matched_pf']:.4g} pF")
    assert found["matched_top_pct"] == pytest.approx(expected, rel=0.1)
