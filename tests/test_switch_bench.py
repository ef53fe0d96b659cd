"""Switch bench against the survey"""

import pytest

from skitile import ROOT, spice

# figures of the architecture's survey at tt, 27 C and 1.8 V
SURVEY = {
    "ron_n_ohm_um": 1643,
    "ron_p_ohm_um": 7452,
    "qg_n_fc_um": 1.27 * 1.8,
    "qg_p_fc_um": 1.05 * 1.8,
}

# The two gate charges lie 17 % apart, so 5 % catches a swap as well as a factor of 2.
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch")
    print(f"running benches/switch.sp on the schematics at tt, 27 C, 1.8 V in {folder}")
    netlists = spice.schematics(folder / "cells")
    return spice.run(ROOT / "benches" / "switch.sp", netlists, "tt", 27, 1.8, list(SURVEY), folder / "run")


@pytest.mark.parametrize("figure", list(SURVEY))
def test_figure_matches_the_survey(typical, figure):
    print(f"{figure} = {typical[figure]:.4g}, survey {SURVEY[figure]:.4g}")
    assert typical[figure] == pytest.approx(SURVEY[figure], rel=TOLERANCE)


def test_bench_prints_only_its_figures(typical):
    assert set(typical) == set(SURVEY)
