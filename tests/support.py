"""Helpers shared by the layout and bench tests"""

import re
import shutil
import subprocess
import time

import klayout.db as db
import pytest

from skitile import ROOT, kit

MINUTES = 15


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


def signoff_sim(bench, corner="tt_27"):
    """The output of signoff sim for one bench on the extracted cells; any failure to run fails the test."""
    command = ["signoff", "sim", "signoff/skitile.toml", bench, "--corner", corner]
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH, so bench {bench} cannot run")
    print(f"running {' '.join(command)} in {ROOT}")
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MINUTES * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} took over {MINUTES} minutes")
    print(f"bench {bench} done in {time.monotonic() - start:.0f} s")
    if done.returncode:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-12:])
        pytest.fail(f"{' '.join(command)} exited {done.returncode}:\n{tail}")
    return done.stdout


def result_figures(output, header):
    """{name: value} from the line of signoff sim's output that starts with header."""
    line = next((line for line in output.splitlines() if line.startswith(header)), None)
    if line is None:
        pytest.fail(f"no '{header}' line in:\n{output}")
    pairs = re.findall(r"(\w+)=([^,\s]+)", line[len(header):])
    if not pairs:
        pytest.fail(f"no name=value pairs in: {line}")
    figures = {}
    for name, value in pairs:
        try:
            figures[name] = float(value)
        except ValueError:
            pytest.fail(f"{name}={value} is not a number in: {line}")
    return figures
