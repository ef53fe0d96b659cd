"""Device generation with Magic"""

import hashlib
import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import BUILD, kit
from .templates import render

CACHE = BUILD / "devices"
MINUTES = 5


class GenerationError(RuntimeError):
    pass


def check_parameters(device, parameters):
    if device not in kit.DEVICES:
        raise GenerationError(f"unknown device {device!r}; Magic draws {', '.join(kit.DEVICES)}")
    for key, least in kit.DEVICES[device].items():
        if key not in parameters:
            raise GenerationError(f"{device} needs {key}")
        value = float(parameters[key])
        if value < least - 1e-9:
            raise GenerationError(f"{device} {key} = {value:g} um is below the kit's least {least:g} um")
        most = kit.LARGEST.get(device, {}).get(key)
        if most is not None and value > most + 1e-9:
            raise GenerationError(f"{device} {key} = {value:g} um is above the generator's most {most:g} um")
    if "nf" in parameters and (int(parameters["nf"]) != parameters["nf"] or parameters["nf"] < 1):
        raise GenerationError(f"{device} nf = {parameters['nf']} is no whole count of fingers")


def cell_name(device, parameters):
    # 8 and 8.0 are one size, so numbers are written alike before hashing
    plain = {key: f"{value:g}" if isinstance(value, (int, float)) else str(value) for key, value in parameters.items()}
    text = json.dumps({"device": device, **plain}, sort_keys=True)
    return f"{device}_{hashlib.sha256(text.encode()).hexdigest()[:10]}"


def generate(device, cache=CACHE, **parameters):
    """The GDS of one device, drawn once for each parameter set."""
    check_parameters(device, parameters)
    rc = kit.magicrc()
    name = cell_name(device, parameters)
    target = Path(cache) / f"{name}.gds"
    if target.exists():
        return target
    target.parent.mkdir(parents=True, exist_ok=True)

    # Draw in a scratch folder and move the GDS in whole, so a failed run leaves nothing behind.
    with tempfile.TemporaryDirectory(dir=target.parent, prefix=f".{name}.") as scratch:
        script = Path(scratch) / "draw.tcl"
        script.write_text(render("device.tcl.j2", cell=name, device=device, parameters=parameters, gds=f"{name}.gds"))
        log = Path(scratch) / "magic.log"
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=scratch,
                                  capture_output=True, text=True, timeout=MINUTES * 60, stdin=subprocess.DEVNULL,
                                  env=os.environ | {"MAGTYPE": "mag"})
        except FileNotFoundError:
            raise GenerationError("magic is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise GenerationError(f"Magic took over {MINUTES} minutes on {name}") from None
        log.write_text(done.stdout + done.stderr)
        drawn = Path(scratch) / f"{name}.gds"
        if done.returncode or "SKITILE DONE" not in done.stdout or not drawn.exists():
            tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-8:])
            raise GenerationError(f"Magic did not draw {name} (exit {done.returncode}):\n{tail}")
        for line in done.stdout.splitlines():
            if line.startswith(("Error", "error")) or "not found" in line:
                raise GenerationError(f"Magic reported while drawing {name}: {line}")
        os.replace(drawn, target)
        shutil.copy(script, target.with_suffix(".tcl"))
    return target
