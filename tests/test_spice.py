"""Runner of kit-only decks"""

from pathlib import Path

import pytest

from skitile import kit, spice

DIVIDER = """* divider
.param vdd=1.8
v1 top 0 {vdd}
r1 top middle 1k
r2 middle 0 1k
.tran 1n 10n
.meas tran half find v(middle) at=5n
.end
"""

LIBRARY = """* a kit library
.lib tt
.param corner_factor=1
.include models/tt.spice
.endl tt
"""


def write(folder, text, name="deck.sp"):
    deck = folder / name
    deck.write_text(text)
    return deck


def test_divider_prints_its_figure(tmp_path):
    print("running a divider at tt, 27 C, 1.62 V")
    found = spice.run(write(tmp_path, DIVIDER), "tt", 27, 1.62, ["half"])
    assert found["half"] == pytest.approx(0.81)


def test_missing_figure_fails(tmp_path):
    print("asking the divider for a figure that it never prints")
    with pytest.raises(spice.SimulationError, match="printed no quarter"):
        spice.run(write(tmp_path, DIVIDER), "tt", 27, 1.8, ["half", "quarter"])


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
        spice.compose(".lib /somewhere/sky130.lib.spice tt\n" + DIVIDER, "tt", 27, 1.8)


def test_corner_parameter_comes_last():
    lines = spice.compose(DIVIDER, "ss", -40, 1.62).splitlines()
    assert lines[1] == ".param vdd=1.8"
    assert lines[-3:] == [".temp -40", ".param vdd=1.62", ".end"]


@pytest.mark.parametrize("process", ["tt", "ss", "ff", "sf", "fs"])
def test_corner_section_names_existing_files(process):
    lines = spice.corner_models(process)
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    print(f"{process}: {len(includes)} files")
    assert ".param MC_MM_SWITCH=0" in lines
    assert includes and all(Path(path).is_file() for path in includes)
    assert any(path.endswith(f"parameters_fet_{process}.spice") for path in includes)


def test_section_includes_are_made_absolute(tmp_path):
    library = write(tmp_path, LIBRARY, "kit.lib.spice")
    assert spice.corner_models("tt", library) == [".param corner_factor=1", f".include {tmp_path.resolve()}/models/tt.spice"]


@pytest.mark.parametrize("text, message", [
    (LIBRARY.replace(".lib tt", ".lib ss").replace(".endl tt", ".endl ss"), "0 sections"),
    (LIBRARY + LIBRARY, "2 sections"),
    (LIBRARY.replace(".endl tt\n", ""), "no .endl"),
    (LIBRARY.replace(".include", ".lib models/all.spice tt\n.include"), "unread line"),
    (LIBRARY.replace(".param", "m1 d g s b nmos"), "unread line"),
])
def test_garbled_library_fails(tmp_path, text, message):
    print(f"reading a library that gives '{message}'")
    with pytest.raises(spice.SimulationError, match=message):
        spice.corner_models("tt", write(tmp_path, text, "kit.lib.spice"))


def test_missing_library_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.corner_models("tt", tmp_path / "sky130.lib.spice")


def test_wrong_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no sky130A"):
        spice.compose(DIVIDER, "tt", 27, 1.8)
