"""Converter sizing"""

import copy
import math
import shutil

import numpy as np
import pytest

from skitile import sizing
from skitile.characterise import CAPSTACK_TABLE, CELL_TABLE, CROSSINGS, SWITCH_TABLE

# the hand calculation of the sizing datasheet at tt_27, 1.8 V and the nominal clock
HAND = {"r_ssl": 55.30, "r_fsl": 43.25, "r_cap": 2.142, "vout": 0.5642, "efficiency": 0.7407}
TOLERANCE = 0.005


@pytest.fixture(scope="module")
def tables():
    return sizing.load_tables()


@pytest.fixture(scope="module")
def point():
    return sizing.read_point()


def within(value, reference, tolerance=TOLERANCE):
    return abs(value / reference - 1) <= tolerance


def by_hand(point, tables, corner, frequency):
    """R_SSL, R_FSL, R_cap, VOUT and the input power terms in the plan's own form, written out apart from the package."""
    switch = tables.switch(corner)
    capstack = tables.capstack[corner]
    widths = point.widths
    c1 = point.fly_units * capstack["c_low_pf"] / 16 * 1e-12
    c2 = point.fly_units * capstack["c_high_pf"] / 16 * 1e-12
    flying = 4 * (c1 + c2)
    phase1 = 0.6 - 0.4e-9 * frequency
    phase2 = 0.4 - 0.4e-9 * frequency

    # the plan's R_SSL = 4 / (9 C_fly f), with C_fly all the flying capacitance
    r_ssl = 4 / (9 * flying * frequency)
    conducting1 = (switch["ron_p1_ohm_um"] / widths["S1"] + switch["ron_n3_ohm_um"] / widths["S3"]
                   + switch["ron_n3_ohm_um"] / widths["S6"] + switch["ron_n0_ohm_um"] / widths["S7"])
    conducting2 = (switch["ron_p2_ohm_um"] / widths["S2"] + switch["ron_n0_ohm_um"] / widths["S4"]
                   + switch["ron_n3_ohm_um"] / widths["S8"])
    r_fsl = (conducting1 / phase1 + conducting2 / phase2) / 9 / 4
    esr = capstack["esr_ohm"] * 16 / point.fly_units
    r_cap = 2 * esr * (1 / phase1 + 1 / phase2) / 9 / 4
    vout = 0.6 - math.sqrt(r_ssl ** 2 + (r_fsl + r_cap) ** 2) * 0.5e-3

    # input power, term by term
    n_width = widths["S3"] + widths["S4"] + widths["S6"] + widths["S7"] + widths["S8"]
    p_width = widths["S1"] + widths["S2"]
    alpha = (capstack["alpha_bot_pct"] + capstack["alpha_top_pct"]) / 100
    terms = {
        "transferred": 1.8 * 0.5e-3 / 3,
        "bottom": alpha * 4 * 2 * c1 * 0.6 ** 2 * frequency,
        "gate": 1.5 * 4 * (n_width * switch["qg_n_fc_um"] + p_width * switch["qg_p_fc_um"]) * 1e-15 * 1.8 * frequency,
        "clock": 22e-6,
    }
    off = (0.6 * switch["leak_p_third_pa_um"] * widths["S1"] * (1 - phase1)
           + 1.2 * switch["leak_p_two_thirds_pa_um"] * widths["S2"] * (1 - phase2)
           + 0.6 * switch["leak_n_third_pa_um"] * (widths["S3"] + widths["S6"] + widths["S7"]) * (1 - phase1)
           + 0.6 * switch["leak_n_third_pa_um"] * (widths["S4"] + widths["S8"]) * (1 - phase2)
           + 1.2 * switch["leak_n_two_thirds_pa_um"] * widths["S5"] * 0.4)
    drivers = 1.8 * (n_width + p_width + widths["S5"]) * 0.5 / 4 * (switch["leak_n_full_pa_um"] + switch["leak_p_full_pa_um"])
    terms["leakage"] = 4 * (off + drivers) * 1e-12
    return {"r_ssl": r_ssl, "r_fsl": r_fsl, "r_cap": r_cap, "vout": vout, "conducting": conducting1 + conducting2,
            "conduction": (0.6 - vout) * 0.5e-3, **terms,
            "efficiency": vout * 0.5e-3 / sum(terms.values())}


def test_hand_calculation_at_tt_27(tables, point):
    figures = sizing.evaluate(point, tables, names=["tt_27"])["nominal"]
    hand = by_hand(point, tables, "tt_27", point.frequency)
    for name in ("r_ssl", "r_fsl", "r_cap", "vout"):
        code = float(figures[name][0])
        print(f"{name}: code {code:.5g}, written out {hand[name]:.5g}, datasheet {HAND[name]:.5g}")
        assert within(code, hand[name]), name
        assert within(code, HAND[name]), f"{name} moved from the datasheet's hand calculation"
    efficiency = float(figures["efficiency"][0])
    print(f"efficiency: code {100 * efficiency:.2f} %, written out {100 * hand['efficiency']:.2f} %, "
          f"datasheet {100 * HAND['efficiency']:.2f} %")
    assert abs(efficiency - hand["efficiency"]) <= 0.005 and abs(efficiency - HAND["efficiency"]) <= 0.005

    # show that the tolerance catches 2/9 for 4/9, one cell for four, a duty left out and the 50 % form
    wrong = {"R_SSL with 2/9": (figures["r_ssl"], hand["r_ssl"] / 2),
             "R_FSL of one cell": (figures["r_fsl"], 4 * hand["r_fsl"]),
             "R_FSL without duty": (figures["r_fsl"], hand["conducting"] / 9 / 4),
             "R_FSL at 50 % duty": (figures["r_fsl"], 2 * hand["conducting"] / 9 / 4)}
    for label, (code, reference) in wrong.items():
        print(f"{label} would read {reference:.4g} Ohm against {float(code[0]):.4g} Ohm")
        assert not within(float(code[0]), reference), label


def test_efficiency_by_hand_at_ff_125(tables, point):
    # at the fastest clock, where leakage is largest
    fastest = point.frequency * 1.2
    figures = sizing.evaluate(point, tables, names=["ff_125"])["fastest"]
    hand = by_hand(point, tables, "ff_125", fastest)
    for term in ("transferred", "conduction", "bottom", "gate", "leakage", "clock"):
        code = float(np.ravel(figures[term])[0])
        print(f"{term}: code {1e6 * code:.2f} uW, by hand {1e6 * hand[term]:.2f} uW")
        assert within(code, hand[term], 0.01), term
    points = 100 * abs(float(figures["efficiency"][0]) - hand["efficiency"])
    print(f"efficiency: code {100 * float(figures['efficiency'][0]):.2f} %, by hand {100 * hand['efficiency']:.2f} %")
    assert points <= 0.5
    assert hand["leakage"] > 10e-6, "the ff_125 check should carry the leakage that it is meant to check"


def test_each_target_just_past():
    corners = 2
    good = {"vout": np.full((1, corners), 0.5551), "ripple": np.full((1, corners), 19.99e-3),
            "efficiency": np.full((1, corners), 0.5801), "area": np.array([269999.0])}
    past = {"vout": 0.5549, "ripple": 20.01e-3, "efficiency": 0.5799, "area": 270001.0}
    assert not any(missed.any() for missed in sizing.misses(good["vout"], good["ripple"], good["efficiency"], good["area"]).values())
    for target, value in past.items():
        figures = {name: array.copy() for name, array in good.items()}
        if target == "area":
            figures["area"][0] = value
        else:
            figures[target][0, 1] = value
        missed = sizing.misses(figures["vout"], figures["ripple"], figures["efficiency"], figures["area"])
        print(f"{target} at {value}: misses {[name for name, flag in missed.items() if flag.any()]}")
        assert [name for name, flag in missed.items() if flag.any()] == [target]


def test_worst_pick_both_orders():
    assert sizing.worst([0.56, 0.55], ["a", "b"]) == ("b", 0.55)
    assert sizing.worst([0.55, 0.56], ["a", "b"]) == ("a", 0.55)
    assert sizing.worst([0.56, 0.55], ["a", "b"], lowest=False) == ("a", 0.56)
    assert sizing.worst([0.55, 0.56], ["a", "b"], lowest=False) == ("b", 0.56)

    # best worst-corner efficiency among feasible designs, the smaller area breaking a tie
    areas = np.array([2.0, 1.0])
    assert sizing.best(np.array([0.70, 0.60]), np.array([True, True]), areas) == 0
    assert sizing.best(np.array([0.60, 0.70]), np.array([True, True]), areas) == 1
    assert sizing.best(np.array([0.70, 0.60]), np.array([False, True]), areas) == 1
    assert sizing.best(np.array([0.65, 0.65]), np.array([True, True]), areas) == 1
    assert sizing.best(np.array([0.65, 0.65]), np.array([True, True]), areas[::-1]) == 0
    assert sizing.best(np.array([0.70, 0.60]), np.array([False, False]), areas) is None

    # a design is judged by its worst corner
    worse_second = sizing.misses(np.array([[0.56, 0.55]]), np.zeros((1, 2)), np.ones((1, 2)), np.array([0.0]))
    worse_first = sizing.misses(np.array([[0.55, 0.56]]), np.zeros((1, 2)), np.ones((1, 2)), np.array([0.0]))
    assert worse_second["vout"][0] and worse_first["vout"][0]


def test_search_holds_efficiency_at_the_fastest_clock(tables, point):
    # raise every bottom-plate ratio until the committed point misses 58 % at the fastest clock alone
    lossy = copy.deepcopy(tables)
    for record in lossy.capstack.values():
        record["alpha_bot_pct"] *= 2.7
    clocks = sizing.evaluate(point, lossy)
    print(f"committed point with 2.7 times the bottom plate: {100 * clocks['nominal']['efficiency'].min():.2f} % at the "
          f"nominal clock, {100 * clocks['fastest']['efficiency'].min():.2f} % at the fastest")
    assert clocks["nominal"]["efficiency"].min() >= sizing.EFFICIENCY_LEAST > clocks["fastest"]["efficiency"].min()
    with pytest.raises(sizing.SizingError, match=r"efficiency at the fastest clock is 57\.\d\d %, below 58 %"):
        sizing.search(lossy)


def test_search_holds_vout_and_ripple_at_a_crossing(tables):
    # take a fifth off one crossing's capacitance, so that it alone sets VOUT and C_L
    weak = copy.deepcopy(tables)
    for column in ("c_low_pf", "c_high_pf"):
        weak.capstack["tt_27_caplow"][column] *= 0.8
    point = sizing.search(weak)
    names = [*weak.corners, *CROSSINGS]
    slowest = sizing.evaluate(point, weak, names=names)["slowest"]
    index = names.index("tt_27_caplow")
    print(f"tt_27_caplow at 0.8: VOUT {slowest['vout'][index]:.4f} V, ripple {1000 * slowest['ripple'][index]:.2f} mV")
    assert sizing.worst(slowest["vout"], names) == ("tt_27_caplow", pytest.approx(slowest["vout"][index]))
    assert slowest["vout"][index] >= sizing.VOUT_LEAST and slowest["ripple"][index] <= sizing.RIPPLE_MOST


def test_binding_targets_just_past():
    inside = {"vout": 0.5551, "ripple": 19.99e-3, "efficiency": 0.5801, "area": 269999.0}
    past = {"vout": 0.5549, "ripple": 20.01e-3, "efficiency": 0.5799, "area": 270001.0}
    assert sizing.binding(inside).startswith("No design")
    for target, value in past.items():
        words = sizing.binding(dict(inside, **{target: value}))
        print(f"{target} at {value}: {words}")
        assert words.count(";") == 0 and words.startswith("With every other target met")
        assert {"vout": "VOUT", "ripple": "ripple", "efficiency": "efficiency", "area": "area"}[target] in words


def test_area_by_hand(point):
    # eight flying arrays and four C_L arrays, 5 % for wiring, switches and drivers at 4 um2 per um, and the logic
    fly = sizing.array_box_um(*point.fly_shape)
    load = sizing.array_box_um(*point.load_shape)
    width = sum(point.widths.values())
    hand = (8 * fly[0] * fly[1] + 4 * load[0] * load[1]) * 1.05 + 4 * width * 1.5 * 4 + 10000
    print(f"area: code {point.area_um2():.1f} um2, by hand {hand:.1f} um2 with {width:.1f} um of switch per cell")
    assert point.area_um2() == pytest.approx(hand, rel=1e-6)
    assert len(point.widths) == 8


def test_committed_point_matches_its_tables(tables):
    print("searching the design point of the committed tables")
    point = sizing.search(tables)
    assert sizing.point_text(point, tables) == sizing.DESIGN_POINT.read_text(), "run `make sizing`"


def test_point_meets_every_target(tables, point):
    print(sizing.summary(point, tables))
    names = [*tables.corners, *CROSSINGS]
    everywhere = sizing.evaluate(point, tables, names=names)
    fastest = sizing.evaluate(point, tables)["fastest"]
    area = point.area_um2()
    ripple = np.broadcast_to(everywhere["slowest"]["ripple"], (len(names),))
    missed = sizing.misses(everywhere["slowest"]["vout"], ripple, fastest["efficiency"], area)
    assert not any(missed.values()), missed

    # the crossings of slow transistors and low capacitance keep VOUT and ripple too
    for name in CROSSINGS:
        index = names.index(name)
        print(f"{name}: VOUT {everywhere['slowest']['vout'][index]:.4f} V, ripple {1000 * ripple[index]:.2f} mV")
        assert everywhere["slowest"]["vout"][index] >= sizing.VOUT_LEAST and ripple[index] <= sizing.RIPPLE_MOST


def test_quarter_width_names_the_costliest_switch(tables, point):
    name, faulted, vouts = sizing.quarter_width(point, tables)
    costs = {}
    for switch in sizing.SWITCHES:
        widths = dict(point.widths, **{switch: point.widths[switch] / 4})
        one = sizing.Point(point.frequency, point.fly_shape, point.load_shape, widths)
        costs[switch] = by_hand(one, tables, "tt_27", point.frequency)["vout"]
    print("VOUT at tt_27 with each switch at a quarter, by hand: " + ", ".join(f"{key} {value:.4f}" for key, value in costs.items()))
    assert name == min(costs, key=costs.get)
    assert faulted.widths[name] == point.widths[name] / 4
    assert within(float(vouts[1.0][tables.corners.index("tt_27")]), costs[name])

    # the sweep spans the whole spread, and the catch is the one that the datasheet and pending list state
    assert min(vouts) == pytest.approx(0.8) and max(vouts) == pytest.approx(1.2) and len(vouts) == 41
    assert sizing.catching(vouts, tables.corners) == (["ss_n40", "sf_n40"], {})


def test_summary_shows_the_binding_crossings(tables, point):
    text = sizing.summary(point, tables)
    slowest = sizing.evaluate(point, tables, names=list(CROSSINGS))["slowest"]
    lowest = CROSSINGS[int(np.argmin(slowest["vout"]))]
    highest = CROSSINGS[int(np.argmax(slowest["ripple"]))]
    shown = [line.split()[0] for line in text.splitlines() if line.split() and line.split()[0] in CROSSINGS]
    print(f"crossings shown: {shown}; lowest VOUT at {lowest}, highest ripple at {highest}")
    assert set(shown) == {"ss_n40_caplow", "ss_125_caplow", lowest, highest}


def test_catching_corners_both_orders():
    vouts = {0.8: np.array([0.530, 0.539, 0.545]), 1.0: np.array([0.535, 0.541, 0.550]),
             1.2: np.array([0.538, 0.545, 0.555])}
    assert sizing.catching(vouts, ["a", "b", "c"]) == (["a"], {"b": 0.8})
    flipped = {factor: values[::-1] for factor, values in vouts.items()}
    assert sizing.catching(flipped, ["c", "b", "a"]) == (["a"], {"b": 0.8})
    vouts[1.0][1] = 0.5399
    assert sizing.catching(vouts, ["a", "b", "c"]) == (["a"], {"b": 1.0})
    assert sizing.catching({factor: np.full(3, 0.54) for factor in vouts}, ["a", "b", "c"]) == ([], {})


def test_array_boxes_match_the_layouts():
    # the built capstack_power, and two shapes drawn here
    layout, top, _ = sizing.capstack.build(sizing.cells.CELLS["capstack_power"])
    assert sizing.array_box_um(4, 4) == pytest.approx((top.dbbox().width(), top.dbbox().height()), abs=1e-3)
    for rows, columns in ((5, 3), (2, 7)):
        layout, top, _ = sizing.capstack.build(sizing.cells.CapStack(f"shape_{rows}x{columns}", rows, columns))
        drawn = (top.dbbox().width(), top.dbbox().height())
        print(f"{rows} x {columns}: drawn {drawn[0]:.2f} x {drawn[1]:.2f} um, by formula "
              f"{sizing.array_box_um(rows, columns)[0]:.2f} x {sizing.array_box_um(rows, columns)[1]:.2f} um")
        assert sizing.array_box_um(rows, columns) == pytest.approx(drawn, abs=1e-3)


def test_smallest_shapes_both_orders(tables):
    sizes = sizing.shapes()
    for rows, columns in ((3, 4), (4, 3), (2, 6), (6, 2)):
        assert sizes[12][2] <= sizing.array_box_um(rows, columns)[0] * sizing.array_box_um(rows, columns)[1]

    # the smallest array that holds the ripple, whichever comes first
    needed = sizing.load_shape_for(6.25e6, tables, list(sizing.CROSSINGS), sizes)
    least_unit = min(tables.capstack[corner]["c_low_pf"] for corner in sizing.CROSSINGS) * 1e-12 / 16
    units = tables.ripple_factor * 0.5e-3 / (0.8 * 6.25e6 * 20e-3 * least_unit * 4)
    print(f"each C_L array needs {units:.2f} units at 6.25 MHz")
    bigger = {count: shape for count, shape in sizes.items() if count >= units}
    cases = [{21: (7, 3, 100.0), 24: (4, 6, 90.0)}, {24: (4, 6, 90.0), 21: (7, 3, 100.0)}]
    for case in cases:
        assert sizing.load_shape_for(6.25e6, tables, list(sizing.CROSSINGS), case) == (90.0, (4, 6))
    assert needed[0] == min(shape[2] for shape in bigger.values())
    assert sizing.load_shape_for(6.25e6, tables, list(sizing.CROSSINGS), {2: (1, 2, 1.0)}) is None


# broken tables

def copy_tables(tmp_path):
    switch = tmp_path / "switch_table.csv"
    capstack = tmp_path / "capstack_table.csv"
    shutil.copy(SWITCH_TABLE, switch)
    shutil.copy(CAPSTACK_TABLE, capstack)
    return switch, capstack


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def rejected(switch, capstack, words):
    with pytest.raises(sizing.SizingError) as raised:
        sizing.load_tables(switch, capstack)
    print(f"rejected: {raised.value}")
    assert words in str(raised.value)


def test_tables_read_whole(tmp_path):
    switch, capstack = copy_tables(tmp_path)
    tables = sizing.load_tables(switch, capstack)
    assert len(tables.switches) == 45 and len(tables.capstack) == 30


def test_missing_corner_is_rejected(tmp_path):
    switch, capstack = copy_tables(tmp_path)
    lines = [line for line in switch.read_text().splitlines() if not line.startswith("sf_125,1.98,")]
    switch.write_text("\n".join(lines) + "\n")
    rejected(switch, capstack, "sf_125 at 1.98 V")


def test_missing_capstack_figures_are_rejected(tmp_path):
    switch, capstack = copy_tables(tmp_path)
    lines = [line for line in capstack.read_text().splitlines() if not line.startswith("ss_125_caplow,")]
    capstack.write_text("\n".join(lines) + "\n")
    rejected(switch, capstack, "ss_125_caplow")
    capstack.unlink()
    rejected(switch, capstack, "make characterise")


def test_garbled_values_are_rejected(tmp_path):
    switch, capstack = copy_tables(tmp_path)
    row = next(line for line in switch.read_text().splitlines() if line.startswith("tt_27,1.8,"))
    fields = row.split(",")
    edit(switch, row, ",".join(fields[:2] + ["12o0"] + fields[3:]))
    rejected(switch, capstack, "'12o0' is not a number")

    switch, capstack = copy_tables(tmp_path)
    edit(switch, row, ",".join(fields[:3] + ["-" + fields[3]] + fields[4:]))
    rejected(switch, capstack, "ron_n3_ohm_um = -")

    switch, capstack = copy_tables(tmp_path)
    edit(switch, row, ",".join(fields[:-1]))
    rejected(switch, capstack, "fields")

    switch, capstack = copy_tables(tmp_path)
    edit(switch, row, row + "\n" + row)
    rejected(switch, capstack, "appears twice")

    switch, capstack = copy_tables(tmp_path)
    edit(capstack, "esr_ohm", "esr")
    rejected(switch, capstack, "columns")

    switch, capstack = copy_tables(tmp_path)
    edit(capstack, "# Generated by", "# Written by")
    rejected(switch, capstack, "generator")


def one_cell_factor(record, unit_pf):
    """The cell bench's ripple over I_cell / (f C_L,cell), written out apart from the package."""
    load = record["load_units"] * unit_pf * 1e-12
    return record["ripple_mv"] * 1e-3 * record["frequency_mhz"] * 1e6 * load / (0.5e-3 / 4)


def test_ripple_factor_by_hand_from_the_cell_table(tables):
    factors = {corner: one_cell_factor(record, tables.capstack[corner]["c_low_pf"] / 16)
               for corner, record in tables.cell.items()}
    worst = max(factors, key=factors.get)
    print(f"one cell's ripple factor {factors[worst]:.4f} at {worst}; the converter's, a quarter of it: "
          f"{tables.ripple_factor:.4f}; the plan's survey: 0.135")
    assert within(tables.ripple_factor, factors[worst] / 4)

    # show that one cell's factor, or half the converter's, falls outside
    assert not within(tables.ripple_factor, factors[worst])
    assert not within(tables.ripple_factor, factors[worst] / 8)

    # at the cell bench's own clock and C_L, the converter's ripple is a quarter of the cell's
    record = tables.cell[worst]
    figures = sizing.corner_arrays(tables, [worst])
    point = sizing.read_point()
    ripple = float(sizing.operate(record["frequency_mhz"] * 1e6, point.fly_units, 4 * record["load_units"],
                                  point.widths, figures)["ripple"][0])
    print(f"converter ripple at {worst}: {1000 * ripple:.2f} mV against a quarter of the cell's {record['ripple_mv']:.2f} mV")
    assert within(ripple, record["ripple_mv"] * 1e-3 / 4)


def test_ripple_factor_takes_the_worst_record_in_both_orders(tables):
    names = list(tables.cell)
    for high, low in ((names[0], names[1]), (names[1], names[0])):
        cell = copy.deepcopy(tables.cell)
        cell[high]["ripple_mv"] = 200.0
        cell[low]["ripple_mv"] = 100.0
        changed = sizing.Tables(tables.switches, tables.capstack, tables.corners, cell)
        print(f"200 mV at {high}, 100 mV at {low}: factor {changed.ripple_factor:.4f}")
        assert changed.ripple_factor == pytest.approx(changed.ripple_factors()[high])
        assert changed.ripple_factors()[high] > changed.ripple_factors()[low]


def test_missing_or_garbled_cell_table_is_rejected(tmp_path):
    switch, capstack = copy_tables(tmp_path)
    cell = tmp_path / "cell_table.csv"
    shutil.copy(CELL_TABLE, cell)
    lines = [line for line in cell.read_text().splitlines() if not line.startswith("fs_n40_caplow,")]
    cell.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizing.SizingError, match="fs_n40_caplow"):
        sizing.load_tables(switch, capstack, cell_path=cell)

    shutil.copy(CELL_TABLE, cell)
    row = next(line for line in cell.read_text().splitlines() if line.startswith("tt_27,"))
    edit(cell, row, ",".join(row.split(",")[:4] + ["failed"] + row.split(",")[5:]))
    with pytest.raises(sizing.SizingError, match="'failed' is not a number"):
        sizing.load_tables(switch, capstack, cell_path=cell)

    cell.unlink()
    with pytest.raises(sizing.SizingError, match="is missing"):
        sizing.load_tables(switch, capstack, cell_path=cell)