"""Traceability of the converter's devices"""

import collections
import subprocess
import sys
import tomllib

import pytest

from skitile import ROOT, cells, converter, sizing, trace

CASES = ROOT / "tests" / "cases"
SMALL = CASES / "trace_small.spice"
SMALL_LIBRARY = {"sw_n": "Switch", "sw_p": "Switch", "caps": "CapStack"}


@pytest.fixture(scope="module")
def cell():
    return converter.converter_cell()


@pytest.fixture(scope="module")
def rendered(cell):
    return converter.netlist(cell)


def fingers(total_width, length=converter.LOGIC_LENGTH):
    # Size every switch as an nfet, because the split into fingers does not depend on the kind.
    return cells.Switch.sized("count", "nfet_01v8", total_width, length).fingers


def inverter_devices(n, p, length=converter.LOGIC_LENGTH):
    return fingers(n, length) + fingers(p, length)


def array_devices(array):
    """MiM units and MOS capacitors of one array."""
    units = array.grid_rows * array.grid_columns
    mos = 2 * len(array.stacks) * array.grid_columns if array.mos else 0
    return units, mos


def plant(text, old, new):
    """text with its one copy of old replaced, so that a planted fault can never miss its place."""
    assert text.count(old) == 1, f"{old!r} appears {text.count(old)} times"
    return text.replace(old, new)


def reasons(text, top, library, source="planted"):
    """The reasons a planted netlist fails, printed as they are found."""
    with pytest.raises(trace.TraceError) as raised:
        trace.trace(trace.parse(text, source), top, library, report=print)
    for reason in raised.value.reasons:
        print(f"reason: {reason}")
    return raised.value.reasons


def command(*arguments):
    done = subprocess.run([sys.executable, "-m", "skitile.trace", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stdout[-3000:] + done.stderr)
    return done


# the committed converter cell

def test_converter_cell_traces_to_its_design_point(cell, rendered):
    point = sizing.read_point()
    print(f"tracing {cell.name} at {point.frequency / 1e6:g} MHz")
    rows = trace.trace(trace.parse(rendered), cell.name, trace.library_cells(cell), report=print)
    by_path = {row.path: row for row in rows}
    assert len(by_path) == len(rows)

    # count the power switches' fingers, as sized and as the design point records them
    recorded = tomllib.loads(sizing.DESIGN_POINT.read_text())["switch"]
    expected = {}
    for label, width in sorted(point.widths.items()):
        expected[f"x{label.lower()}"] = fingers(width, sizing.LENGTH_UM)
        assert expected[f"x{label.lower()}"] == recorded[label]["fingers"]

    # count both flying capacitors' units and MOS capacitors
    fly = cells.CapStack("count", *point.fly_shape, unit=sizing.UNIT_UM)
    units, mos = array_devices(fly)
    expected["xc1"] = expected["xc2"] = units + mos

    # count the non-overlap generator: input inverter, two NORs, both phases' complement, buffer and delay chain
    nor = 2 * fingers(converter.NOR[0]) + 2 * fingers(converter.NOR[1])
    expected["xphases"] = (inverter_devices(*converter.INPUT) + 2 * nor + 2 * inverter_devices(*converter.COMPLEMENT)
                           + 2 * inverter_devices(*converter.BUFFER) + 2 * converter.DELAY_STAGES * inverter_devices(*converter.DELAY))

    # count each driver's first stage, pull-up, pull-down and dead-time device
    for label, size in converter.DRIVER_SIZES.items():
        expected[f"xd{label[1:]}"] = (inverter_devices(size.first_n, size.first_p) + fingers(size.pull_up)
                                      + fingers(size.pull_down) + fingers(size.dead_width, size.dead_length))

    traced = collections.Counter(row.path.split(".")[0] for row in rows)
    for name in sorted(expected):
        print(f"{name}: {traced.get(name, 0)} devices traced, {expected[name]} from the design point")
    assert dict(traced) == expected
    print(f"{cell.name}: {len(rows)} devices traced, {sum(expected.values())} from the design point")
    assert len(rows) == sum(expected.values())

    # list every power finger and every unit of the flying capacitors by path
    for label, width in point.widths.items():
        name = f"x{label.lower()}"
        paths = {f"{name}.xm{finger}" for finger in range(1, expected[name] + 1)}
        assert paths <= by_path.keys()
        assert {by_path[path].device for path in paths} == {trace.KIT_PREFIX + recorded[label]["device"]}
        assert {by_path[path].cell for path in paths} == {cell.switches[label].name}
        assert sum(float(by_path[path].parameter("w")) for path in paths) == pytest.approx(width)
    for name in ("xc1", "xc2"):
        mims = [row for row in rows if row.path.startswith(f"{name}.") and row.device == trace.MIM]
        pfets = [row for row in rows if row.path.startswith(f"{name}.") and row.device == trace.PFET]
        assert (len(mims), len(pfets)) == (units, mos)
        assert {row.path for row in mims} == {f"{name}.xc{row}_{column}" for row in range(fly.rows) for column in range(fly.columns)}

    # check each row's library cell against the cell's own object
    library = {one.name: one for one in converter.hierarchy(cell)}
    for row in rows:
        one = library[row.cell]
        assert row.kind == type(one).__name__
        if isinstance(one, cells.Switch):
            assert row.device == trace.KIT_PREFIX + one.kind


def test_command_passes_on_the_committed_cell(cell, rendered):
    rows = trace.trace(trace.parse(rendered), cell.name, trace.library_cells(cell))
    done = command()
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "TRACE PASS"
    assert sum(line.endswith("(Switch)") or line.endswith("(CapStack)") for line in done.stdout.splitlines()) == len(rows)
    assert "xd3.xfirst.xn.xm1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 in switch_n0p84_l0p25 (Switch)" in done.stdout
    assert f"{cell.name}: {len(rows)} devices in {len(trace.counts(rows))} library cells" in done.stdout


# a small cell counted by hand

def test_small_cell_matches_the_hand_count():
    print(f"tracing {SMALL.name}")
    rows = trace.trace(trace.read(SMALL), "SMALL", SMALL_LIBRARY, report=print)
    counted = trace.counts(rows)
    print(counted)

    # two inverters and the NOR: 2 + 2 + 2 x 2 nfet fingers and 3 + 3 + 2 x 3 pfet fingers, then 2 MiM units and 2 pfets
    assert counted == {("sw_n", "Switch"): 8, ("sw_p", "Switch"): 12, ("caps", "CapStack"): 4}
    assert len(rows) == 24

    by_path = {row.path: row for row in rows}
    assert len(by_path) == 24
    assert by_path["xi1.xn.xm2"] == trace.Row("xi1.xn.xm2", trace.NFET, "sw_n", "Switch", (("w", "0.42"), ("l", "0.25")))
    assert by_path["xi2.xp.xm3"].device == trace.PFET
    assert by_path["xi2.xp.xm1"].parameters == (("w", "0.56"), ("l", "0.25"))
    assert by_path["xnor.xpb.xm3"].cell == "sw_p"
    assert by_path["xnor.xnb.xm1"].cell == "sw_n"
    assert (by_path["xcaps.xc0_1"].device, by_path["xcaps.xc0_1"].cell) == (trace.MIM, "caps")
    assert (by_path["xcaps.xm0_0_0"].device, by_path["xcaps.xm0_0_0"].kind) == (trace.PFET, "CapStack")
    assert "xi1.xm1" not in by_path and "xcaps.xm1" not in by_path


# planted failures in the rendered cell

def rendered_fault(rendered, name):
    """The rendered netlist with one planted fault, and the words its reason must carry."""
    faults = {
        "bare kit device in a composite": (
            "XN Y A GND GND switch_n0p84_l0p25\n",
            "XN Y A GND GND switch_n0p84_l0p25\nXM9 Y A GND GND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25\n",
            "composite inverter_n0p84_p1p68 line {line}: instance xm9: kit device sky130_fd_pr__nfet_01v8 outside a library cell",
        ),
        "resistor in the top": (
            ".subckt converter_cell IN VIN VOUT GND\n",
            ".subckt converter_cell IN VIN VOUT GND\nR1 VOUT GND 10k\n",
            "composite converter_cell line {line}: resistor r1: only instances may stand in a subcircuit",
        ),
        "undefined subcircuit": (
            "XD8 P2 G8 VIN GND driver_s8\n",
            "XD8 P2 G8 VIN GND driver_s9\n",
            "converter_cell line {line}: instance xd8: instance of driver_s9, which is not defined",
        ),
        "MiM unit in a library switch": (
            "XM4 D G S B sky130_fd_pr__nfet_01v8 w=5.25 l=0.15\n",
            "XM4 D G S B sky130_fd_pr__nfet_01v8 w=5.25 l=0.15\nXC1 D S sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n",
            "library Switch switch_n21 line {line}: instance xc1: holds sky130_fd_pr__cap_mim_m3_1, which is not a Switch's kind",
        ),
    }
    old, new, words = faults[name]
    text = plant(rendered, old, new)
    line = text[:text.index(new) + len(new)].count("\n")
    return text, words.format(line=line)


@pytest.mark.parametrize("name", ["bare kit device in a composite", "resistor in the top", "undefined subcircuit",
                                  "MiM unit in a library switch"])
def test_planted_fault_in_the_rendered_cell_fails(cell, rendered, name):
    print(f"tracing {cell.name} with a {name}")
    text, words = rendered_fault(rendered, name)
    found = reasons(text, cell.name, trace.library_cells(cell))
    assert len(found) == 1
    assert words in found[0]


def test_command_fails_on_a_planted_netlist(tmp_path, rendered):
    path = tmp_path / "converter_cell.spice"
    text, words = rendered_fault(rendered, "resistor in the top")
    path.write_text(text)
    print(f"running the trace on {path}")
    done = command(path)
    assert done.returncode == 1
    assert words in done.stdout
    assert done.stdout.splitlines()[-1] == "TRACE FAIL"


# planted failures in small netlists

def test_garbled_line_fails():
    print("reading a switch whose continuation lost its +")
    with pytest.raises(trace.TraceError, match=r"line 5: 'w=0.42' is no element name"):
        trace.read(CASES / "trace_garbled.spice")


def test_missing_ends_fails():
    print("reading a netlist whose last subcircuit has no .ends")
    with pytest.raises(trace.TraceError, match=r"subcircuit top \(line 7\) has no \.ends"):
        trace.read(CASES / "trace_unterminated.spice")


def test_missing_file_fails(tmp_path):
    print("reading a netlist that is not there")
    with pytest.raises(trace.TraceError, match="no netlist at .*nosuch.spice"):
        trace.read(tmp_path / "nosuch.spice")
    done = command(tmp_path / "nosuch.spice")
    assert done.returncode == 1
    assert "no netlist at" in done.stdout


# edits of the small cell that the parser must refuse
PARSE_FAULTS = [
    ("nested subcircuit", ".ends\n\n.subckt inv", "\n.subckt inv", r"line 24: \.subckt inside subcircuit sw_p \(line 16\), which has no \.ends"),
    ("duplicate name", ".subckt inv A Y", ".subckt sw_n A Y", r"line 25: subcircuit sw_n is defined twice, first on line 12"),
    ("stray .ends", ".ENDS small\n", ".ENDS small\n.ends\n", r"line 10: \.ends with no open subcircuit"),
    ("wrong name on .ends", ".ends caps", ".ends cap", r"line 43: \.ends cap does not close subcircuit caps"),
    ("unread control line", "XI1 IN", ".include other.spice\nXI1 IN", r"line 5: control line \.include is not read"),
    ("continuation first", "* trace_small", "+ w=1\n* trace_small", r"line 1: a continuation with no statement"),
    ("unbalanced braces", "w=10 l=4.42\n.ends", "w={10 l=4.42\n.ends", r"line 42: unbalanced braces or quotes"),
    ("word after the parameters", "w=10 l=4.42\n.ends", "w=10 l=4.42 m\n.ends", r"line 42: 'm' follows the parameters"),
]


@pytest.mark.parametrize("name, old, new, message", PARSE_FAULTS, ids=[fault[0] for fault in PARSE_FAULTS])
def test_parse_fault_fails(name, old, new, message):
    print(f"reading the small cell with a {name}")
    with pytest.raises(trace.TraceError, match=message):
        trace.parse(plant(SMALL.read_text(), old, new), "small")


# edits of the small cell that parse but break the rule
RULE_FAULTS = [
    ("MOSFET element in a switch", "XM2 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.25",
     "M2 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.25", "library Switch sw_n line 14: MOSFET m2: only instances may stand"),
    ("element outside every subcircuit", "* top,", "V1 VIN 0 1.8\n* top,", "small: line 3: voltage source v1: lies outside every subcircuit"),
    ("switch of both polarities", "XM2 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.25",
     "XM2 D G S B sky130_fd_pr__pfet_01v8 w=0.42 l=0.25", "library Switch sw_n (line 12) holds both nfet and pfet"),
    ("array holding a switch", "XC0_1 BOT TOP sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
     "XC0_1 BOT TOP BOT BOT sw_p", "library CapStack caps line 40: instance xc0_1: instance of subcircuit sw_p; a library cell holds kit devices only"),
    ("other kit device", "XC0_1 BOT TOP sky130_fd_pr__cap_mim_m3_1", "XC0_1 BOT TOP sky130_fd_pr__res_xhigh_po",
     "library CapStack caps line 40: instance xc0_1: kit device sky130_fd_pr__res_xhigh_po is none that a library cell holds"),
    ("wrong node count", "XI2 MID OUT VIN GND inv", "XI2 MID OUT VIN inv", "composite small line 6: instance xi2: 3 nodes to inv, which has 4 ports"),
    ("cycle", "XP Y A VIN VIN sw_p", "XP Y A VIN VIN sw_p\nXI Y A VIN GND inv", "xi1.xi instantiates its own holder (small -> inv -> inv)"),
    ("kit name defined", ".subckt caps TOP BOT SUB", ".subckt sky130_fd_pr__nfet_01v8 D G S B\n.ends\n.subckt caps TOP BOT SUB",
     "sky130_fd_pr__nfet_01v8 (line 38) is defined in the netlist under a kit device's name"),
]


@pytest.mark.parametrize("name, old, new, words", RULE_FAULTS, ids=[fault[0] for fault in RULE_FAULTS])
def test_rule_fault_fails(name, old, new, words):
    print(f"tracing the small cell with a {name}")
    found = reasons(plant(SMALL.read_text(), old, new), "small", SMALL_LIBRARY, source="small")
    assert any(words in reason for reason in found)


def test_unknown_top_fails():
    print("tracing the small cell from a top it does not define")
    with pytest.raises(trace.TraceError, match=r"no subcircuit large \(defined: caps, inv, nor2, small, sw_n, sw_p\)"):
        trace.trace(trace.read(SMALL), "large", SMALL_LIBRARY)


def test_top_without_devices_fails():
    print("tracing a top that holds nothing")
    with pytest.raises(trace.TraceError, match="empty holds no kit device"):
        trace.trace(trace.parse(".subckt empty A\n.ends\n"), "empty", {})
