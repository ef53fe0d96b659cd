"""ngspice runs of the benches"""

import argparse
import concurrent.futures
import math
import re
import subprocess
import tempfile
import tomllib
from pathlib import Path

from . import BUILD, ROOT, cells, kit, schematic

SECONDS = 300
LIMITS = ROOT / "signoff" / "skitile.limits.toml"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((\s+\w+=\s*\S+)*)\s*$")
TROUBLE = re.compile(r"\berror\b|failed|aborted|timestep too small", re.IGNORECASE)
OWN_SETTINGS = re.compile(r"^\s*\.(lib|inc|include|temp)\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def schematics(folder):
    """Every library cell's subcircuit, written to folder."""
    return [schematic.write(cell, Path(folder)) for cell in cells.CELLS.values() if getattr(cell, "template", None)]


def compose(deck, netlists, process, temp, vdd):
    """The deck followed by the cells, the kit's models and the corner."""
    lines = deck.splitlines()
    for line in lines:
        if OWN_SETTINGS.match(line):
            raise SimulationError(f"the deck sets its own models or temperature: {line.strip()}")

    # cut the deck's own .end
    ends = [number for number, line in enumerate(lines) if line.strip().lower() == ".end"]
    if ends:
        lines = lines[:ends[-1]]

    # The corner's .param comes last, so it overrides the deck's default for hand runs.
    models = kit.models()
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines += [f".lib {models} {process}", f".temp {temp}", f".param vdd={vdd}", ".end"]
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


def run(deck, netlists, process, temp, vdd, expected, folder=None, seconds=SECONDS):
    """The figures of one bench deck at one corner, each of expected among them."""
    text = compose(Path(deck).read_text(), netlists, process, temp, vdd)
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


def corners(path=LIMITS):
    """The specification's corners as (name, process, temp, vdd)."""
    table = tomllib.loads(Path(path).read_text())
    return [(corner["name"], corner["process"], corner["temp"], corner["vdd"]) for corner in table["corner"]]


def significant(value, digits=4):
    """value to digits significant figures, or to the unit when it is larger."""
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def main():
    parser = argparse.ArgumentParser(description="Run a bench deck on the schematics at every corner.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("figure", nargs="+", help="figures that every run must print")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()

    # render the cells
    output = BUILD / "spice" / arguments.deck.stem
    netlists = schematics(output / "cells")

    # run the corners, one ngspice each
    results = {}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        runs = {pool.submit(run, arguments.deck, netlists, process, temp, vdd, arguments.figure, output / name): name
                for name, process, temp, vdd in corners()}
        for future in concurrent.futures.as_completed(runs):
            name = runs[future]
            results[name] = future.result()
            print(f"{name}: done", flush=True)

    # print the table in the specification's order
    print("| corner | " + " | ".join(arguments.figure) + " |")
    print("|---" * (len(arguments.figure) + 1) + "|")
    for name, *_ in corners():
        print(f"| {name} | " + " | ".join(significant(results[name][figure]) for figure in arguments.figure) + " |")


if __name__ == "__main__":
    main()
