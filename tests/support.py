"""Helpers shared by the layout and bench tests"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib

import klayout.db as db
import pytest

from skitile import ROOT, kit

MINUTES = 15

# a config whose bench "copy" runs the deck that its variable deck names
COPY_CONFIG = "tests/cases/bench_copy.toml"


def read_top(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def flat(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair)))


def labels_of(layout, top):
    """{text: {(layer, datatype), ...}} of the labels in the top cell itself."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            found.setdefault(shape.text.string, set()).add((info.layer, info.datatype))
    return found


def check_ring_kind(kind, layout, top):
    """A pfet's diffusion lies wholly in n-well, and an nfet's cell draws no n-well."""
    well = flat(layout, top, kit.NWELL)
    diffusion = flat(layout, top, kit.DIFF)
    if kind.startswith("pfet"):
        assert (diffusion - well).is_empty()
    else:
        assert well.is_empty()


def signoff_sim(bench, corner="tt_27", config="signoff/skitile.toml", schematic=False, defines=None, out=None, missed=()):
    """The output of signoff sim for one bench, on the extracted cells or the schematics; any failure to run fails the test.

    defines sets entries of the config's [vars], and out is the folder of its runs (signoff's default when None). missed
    names rows on signoff/pending that may miss; any other failure still fails the test.
    """
    command = ["signoff", "sim", str(config), bench, "--corner", corner]
    if schematic:
        command.append("--schematic")
    for name, value in (defines or {}).items():
        command += ["-D", f"{name}={value}"]
    if out is not None:
        command += ["--out", str(out)]
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH, so bench {bench} cannot run")
    print(f"running {' '.join(command)} in {ROOT}")
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MINUTES * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} took over {MINUTES} minutes")
    print(f"bench {bench} done in {time.monotonic() - start:.1f} s")
    if done.returncode and not only_listed_misses(done.stdout, missed):
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-12:])
        pytest.fail(f"{' '.join(command)} exited {done.returncode}:\n{tail}")
    return done.stdout


def only_listed_misses(output, missed):
    """Whether every row that signoff sim judged was met, or missed and among the listed misses, with one missed at least."""
    rows = re.findall(r"^row (\w+), ([\w ]+):", output, re.MULTILINE)
    misses = [name for name, verdict in rows if verdict != "met"]
    for name, verdict in rows:
        if verdict != "met":
            print(f"row {name}: {verdict}{' (listed miss)' if verdict == 'missed' and name in missed else ''}")
    return bool(misses) and all(verdict in ("met", "missed") for _, verdict in rows) and set(misses) <= set(missed)


def result_figures(output, header, expected=()):
    """{name: value} from the line of signoff sim's output that starts with header, each of expected among them."""
    lines = [line for line in output.splitlines() if line.startswith(header)]
    if len(lines) != 1:
        pytest.fail(f"{len(lines)} lines start with '{header}' in:\n{output}")
    line = lines[0]
    pairs = re.findall(r"(\w+)=([^,\s]+)", line[len(header):])
    if not pairs:
        pytest.fail(f"no name=value pairs in: {line}")
    figures = {}
    for name, value in pairs:
        if name in figures:
            pytest.fail(f"{name} is printed twice in: {line}")
        try:
            figures[name] = float(value)
        except ValueError:
            pytest.fail(f"{name}={value} is not a number in: {line}")
        if not math.isfinite(figures[name]):
            pytest.fail(f"{name}={value} is not a finite number in: {line}")
    missing = [name for name in expected if name not in figures]
    if missing:
        pytest.fail(f"no {', '.join(missing)} in: {line}")
    return figures


def post(main, folder, capsys):
    """Exit code, output and error output of a post script's main on folder."""
    earlier = capsys.readouterr()
    code = main([str(folder)])
    done = capsys.readouterr()

    # Echo every captured line again, so the progress of the test still shows.
    sys.stdout.write(earlier.out + done.out)
    sys.stderr.write(earlier.err + done.err)
    return code, done.out, done.err


def printed_figures(output):
    """{name: value} of the lines "name = value" that a post script prints."""
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def spec_limit(name, bound):
    """One bound of the row of signoff/skitile.toml named name."""
    with open(ROOT / "signoff" / "skitile.toml", "rb") as file:
        rows = [row for row in tomllib.load(file)["spec"] if row["name"] == name]
    assert len(rows) == 1, f"signoff/skitile.toml has {len(rows)} rows named {name}"
    return rows[0][bound]


def post_command_exits(module, folders):
    """Run python -m module with SIGNOFF_DIR at each folder, and hold its exit code to the one given for that folder."""
    for folder, expected in folders:
        print(f"running python -m {module} with SIGNOFF_DIR at {folder.name}")
        done = subprocess.run([sys.executable, "-m", module], cwd=ROOT, capture_output=True, text=True,
                              timeout=60, stdin=subprocess.DEVNULL, env={**os.environ, "SIGNOFF_DIR": str(folder)})
        print(f"exit code {done.returncode}: {(done.stdout + done.stderr).strip().splitlines()[-1]}")
        assert done.returncode == expected
