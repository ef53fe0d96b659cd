"""ngspice runs of kit-only decks"""

# Every bench that instantiates a cell runs through signoff sim. signoff refuses a deck that instantiates none of
# the cells, and a command bench whose command never reads the cells' netlist, so a second simulation drawn from
# the kit's devices alone (tests/cases/mirror_kit.sp) runs here.

import math
import re
import subprocess
import tempfile
from pathlib import Path

from . import kit

SECONDS = 300
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((\s+\w+=\s*\S+)*)\s*$")
TROUBLE = re.compile(r"\berror\b|failed|aborted|timestep too small", re.IGNORECASE)
OWN_SETTINGS = re.compile(r"^\s*\.(lib|inc|include|temp)\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
KEPT = re.compile(r"^\s*(\*.*|\.param\s.*)?$", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def corner_models(process, library=None):
    """The lines of the kit's .lib section of process, each .include made absolute."""
    library = Path(library) if library else kit.models()
    if not library.is_file():
        raise SimulationError(f"the kit's model library {library} is missing")

    # Include the section's files, not the library: ngspice's .lib reads the files of every section, about 3.6 s a run.
    lines = library.read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.split() == [".lib", process]]
    if len(starts) != 1:
        raise SimulationError(f"{library} has {len(starts)} sections named {process}")
    section = []
    for line in lines[starts[0] + 1:]:
        if line.split() == [".endl", process]:
            return section
        include = INCLUDE.match(line)
        if include:
            section.append(f".include {(library.parent / include.group(1)).resolve()}")
        elif KEPT.match(line):
            section.append(line)
        else:
            raise SimulationError(f"unread line in section {process} of {library}: {line.strip()}")
    raise SimulationError(f"section {process} of {library} has no .endl")


def compose(deck, process, temp, vdd):
    """The deck followed by the corner's models, temperature and supply."""
    lines = deck.splitlines()
    for line in lines:
        if OWN_SETTINGS.match(line):
            raise SimulationError(f"the deck sets its own models or temperature: {line.strip()}")

    # cut the deck's own .end
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".end"]
    if ends:
        lines = lines[:ends[-1]]

    # The corner's .param comes last, so it overrides the deck's default for hand runs.
    lines += corner_models(process)
    lines += [f".temp {temp}", f".param vdd={vdd}", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, folder, seconds=SECONDS):
    """The log of one ngspice run of text in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=seconds, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice took over {seconds} s in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)

    # check the exit code and the log
    if done.returncode:
        tail = "\n".join(log.strip().splitlines()[-8:])
        raise SimulationError(f"ngspice exited with {done.returncode} in {folder}:\n{tail}")
    for line in log.splitlines():
        if TROUBLE.search(line):
            raise SimulationError(f"ngspice reported in {folder}: {line.strip()}")
    return log


def figures(log):
    """The figures that a log prints as name = number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.group(1, 2)
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"figure {name} is no number: {line.strip()}") from None
        if not math.isfinite(value) or value == 0:
            raise SimulationError(f"figure {name} is {text}")
        if name in found:
            raise SimulationError(f"figure {name} is printed twice")
        found[name] = value
    return found


def run(deck, process, temp, vdd, expected, folder=None, seconds=SECONDS):
    """The figures of one kit-only deck at one corner, each of expected among them."""
    text = compose(Path(deck).read_text(), process, temp, vdd)
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="skitile-spice-") as scratch:
            log = simulate(text, scratch, seconds)
    else:
        log = simulate(text, folder, seconds)

    found = figures(log)
    missing = [name for name in expected if name not in found]
    if missing:
        raise SimulationError(f"{Path(deck).name} at {process} {temp} C printed no {', '.join(missing)}")
    return found
