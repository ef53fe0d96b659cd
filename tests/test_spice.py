"""ngspice runner"""

import pytest

from skitile import spice

DIVIDER = """* divider
.param vdd=1.8
v1 top 0 {vdd}
r1 top middle 1k
r2 middle 0 1k
.tran 1n 10n
.meas tran half find v(middle) at=5n
.end
"""


def write(folder, text):
    deck = folder / "deck.sp"
    deck.write_text(text)
    return deck


def test_divider_prints_its_figure(tmp_path):
    print("running a divider at tt, 27 C, 1.62 V")
    found = spice.run(write(tmp_path, DIVIDER), [], "tt", 27, 1.62, ["half"])
    assert found["half"] == pytest.approx(0.81)


def test_missing_figure_fails(tmp_path):
    print("asking the divider for a figure that it never prints")
    with pytest.raises(spice.SimulationError, match="printed no quarter"):
        spice.run(write(tmp_path, DIVIDER), [], "tt", 27, 1.8, ["half", "quarter"])


def test_garbled_deck_fails(tmp_path):
    print("running a deck with an unknown subcircuit")
    with pytest.raises(spice.SimulationError, match="exited"):
        spice.simulate("* garbled\nx1 a 0 nosuch\nv1 a 0 1\n.op\n.end\n", tmp_path)


def test_failed_measure_fails(tmp_path):
    print("running a deck whose measure lies past the end of its transient")
    text = DIVIDER.replace("at=5n", "at=20n")
    with pytest.raises(spice.SimulationError, match="measure"):
        spice.simulate(text, tmp_path)


def test_timeout_fails(tmp_path):
    print("running a long transient with a time-out of 1 s")
    text = DIVIDER.replace("{vdd}", "sin(0 {vdd} 1g)").replace(".tran 1n 10n", ".tran 1f 1m")
    with pytest.raises(spice.SimulationError, match="took over"):
        spice.simulate(text, tmp_path, seconds=1)


@pytest.mark.parametrize("line", ["half = failed", "half = 0.000000e+00", "half = nan"])
def test_unreadable_figure_fails(line):
    print(f"reading {line!r}")
    with pytest.raises(spice.SimulationError):
        spice.figures(f"Measurements for Transient Analysis\n{line}\n")


def test_ngspice_chatter_is_no_figure():
    assert spice.figures("Stack = 0 bytes.\nhalf = 8.1e-01 from= 0 to= 1e-08\n") == {"half": 0.81}


def test_deck_with_its_own_models_is_refused():
    with pytest.raises(spice.SimulationError, match="own models"):
        spice.compose(".lib /somewhere/sky130.lib.spice tt\n" + DIVIDER, [], "tt", 27, 1.8)


def test_corner_parameter_comes_last():
    lines = spice.compose(DIVIDER, [], "ss", -40, 1.62).splitlines()
    assert lines[1] == ".param vdd=1.8"
    assert lines[-3:] == [".temp -40", ".param vdd=1.62", ".end"]
