"""Converter cell schematic and its bench"""

import re
import tomllib

import pytest

from skitile import ROOT, cells, converter, sizing
from skitile.characterise import CELL_TABLE, CROSSINGS, corners
from tests.support import result_figures, signoff_sim

CONFIG = ROOT / "signoff" / "skitile.toml"
DECK = ROOT / "benches" / "cell.sp"

# the bench against the sizing's prediction for one cell, at tt_27
VOUT_MOST_MV = 10
EFFICIENCY_MOST_POINTS = 3


@pytest.fixture(scope="module")
def point():
    return sizing.read_point()


@pytest.fixture(scope="module")
def cell(point):
    return converter.converter_cell(point)


SCALES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def spice_number(text):
    if text[-1].lower() in SCALES:
        return float(text[:-1]) * SCALES[text[-1].lower()]
    return float(text)


def deck_parameters():
    found = {}
    for line in DECK.read_text().splitlines():
        if line.lower().startswith(".param"):
            found.update((name, spice_number(value)) for name, value in re.findall(r"(\w+)=(\S+)", line))
    return found


def test_bench_runs_the_design_point(point):
    parameters = deck_parameters()
    print(f"bench cell: {parameters}")
    assert parameters["freq"] == pytest.approx(point.frequency, rel=1e-9)
    assert parameters["duty"] == sizing.DUTY
    assert parameters["load"] == pytest.approx(sizing.I_OUT / sizing.CELLS, rel=1e-9)

    # C_L is one of the converter's arrays
    fly, load = converter.arrays(point)
    assert re.search(rf"^xload vout 0 0 {load.name}$", DECK.read_text(), re.MULTILINE)
    assert (load.rows, load.columns) == point.load_shape and (fly.rows, fly.columns) == point.fly_shape


def test_config_lists_the_cell_and_its_arrays(cell, point):
    listed = {one["name"]: one for one in tomllib.loads(CONFIG.read_text())["cell"]}
    assert listed[cell.name]["ports"].split() == list(cell.ports)
    for array in converter.arrays(point):
        print(f"{array.name}: {array.rows} x {array.columns} units")
        assert listed[array.name]["ports"].split() == list(array.ports)


def test_switches_follow_the_design_point(cell, point):
    for name, width in point.widths.items():
        switch = cell.switches[name]
        expected = cells.Switch.sized(switch.name, switch.kind, width, sizing.LENGTH_UM)
        print(f"{name}: {switch.name}, {switch.fingers} fingers of {switch.width:g} um")
        assert (switch.fingers, switch.width, switch.length) == (expected.fingers, expected.width, expected.length)
        assert switch.kind == (sizing.SWITCHES[name].device if name in sizing.SWITCHES else "nfet_01v8")
    assert cell.fly.rows * cell.fly.columns == point.fly_units


def test_power_stage_wiring(cell):
    netlist = converter.netlist(cell)
    body = netlist[netlist.index(f".subckt {cell.name} "):]
    lines = {line.split()[0]: line.split()[1:] for line in body.splitlines() if line.startswith("X")}

    # each switch's drain, gate, source and body, as the plan's table connects them
    expected = {"XS1": ["C2T", "G1", "VIN", "VIN"], "XS2": ["C1T", "G2", "C2T", "C2T"], "XS3": ["C2B", "G3", "VOUT", "GND"],
                "XS4": ["C2B", "G4", "GND", "GND"], "XS5": ["C1T", "GND", "C2B", "GND"], "XS6": ["C1T", "G6", "VOUT", "GND"],
                "XS7": ["C1B", "G7", "GND", "GND"], "XS8": ["C1B", "G8", "VOUT", "GND"],
                "XC1": ["C1T", "C1B", "GND"], "XC2": ["C2T", "C2B", "GND"]}
    for name, nets in expected.items():
        print(f"{name}: {' '.join(lines[name])}")
        assert lines[name][:-1] == nets, name

    # phase 1 drives S1, S3, S6 and S7, phase 2 drives S2, S4 and S8; a pfet's gate takes the complement
    for switch, phase in converter.PHASE.items():
        driver = lines[f"XD{switch[1:]}"]
        assert driver[:2] == [phase, f"G{switch[1:]}"], switch
        assert phase.endswith("B") == (cell.switches[switch].kind == "pfet_01v8"), switch


def test_every_driver_delays_the_turn_on(cell):
    for name, driver in cell.drivers.items():
        turn_on = driver.pull_up if driver.switch_kind == "nfet_01v8" else driver.pull_down
        print(f"{name}: {driver.dead.name} in series with {turn_on.name}")
        assert driver.dead.kind == turn_on.kind
        assert driver.dead.length > turn_on.length
        assert driver.switch_kind == cell.switches[name].kind


def test_cell_table_is_of_the_design_point(point):
    tables = sizing.load_tables()
    slowest = sizing.clocks(point.frequency)["slowest"] / 1e6
    for corner in [*corners(), *CROSSINGS]:
        record = tables.cell[corner]
        assert record["frequency_mhz"] == pytest.approx(slowest, rel=1e-9), f"{CELL_TABLE}: run `make characterise-cell`"
        assert record["fly_units"] == point.fly_units and record["load_units"] == point.load_units // sizing.LOAD_ARRAYS


def test_bench_against_the_sizing_at_tt_27(point, tmp_path):
    output = signoff_sim("cell", schematic=True, out=tmp_path)
    bench = result_figures(output, "cell tt_27:", ["vout_v", "efficiency_pct", "ripple_mv"])
    tables = sizing.load_tables()
    designed = sizing.cell_prediction(point, tables)
    contacts_once = sizing.cell_prediction(point, tables, extraction="c")
    print(f"VOUT: bench {bench['vout_v']:.4f} V, sizing {designed['vout']:.4f} V with the rc switches, "
          f"{contacts_once['vout']:.4f} V with the c switches")
    print(f"efficiency: bench {bench['efficiency_pct']:.2f} %, sizing {100 * designed['efficiency']:.2f} %, "
          f"{100 * designed['efficiency_without_bottom']:.2f} % without the bottom plate")

    # The schematic holds neither the switches' wiring nor the arrays' wells, so compare it with the sizing on the
    # same terms: switches extracted with c, and no bottom plate.
    assert abs(bench["vout_v"] - contacts_once["vout"]) * 1000 <= VOUT_MOST_MV
    assert abs(bench["efficiency_pct"] - 100 * contacts_once["efficiency_without_bottom"]) <= EFFICIENCY_MOST_POINTS

    # show that the tolerances catch the sizing's R_out doubled and its gate drive tripled
    doubled = 0.6 - 2 * (0.6 - contacts_once["vout"])
    tripled = contacts_once["power_out"] / (contacts_once["power_in"] - contacts_once["bottom"] + 2 * contacts_once["gate"])
    print(f"R_out doubled would read {doubled:.4f} V, gate drive tripled {100 * tripled:.2f} %")
    assert abs(bench["vout_v"] - doubled) * 1000 > VOUT_MOST_MV
    assert abs(bench["efficiency_pct"] - 100 * tripled) > EFFICIENCY_MOST_POINTS
