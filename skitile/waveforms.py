"""Converter figures from a run's raw file"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

# A switch counts as on from the moment its gate leaves its off rail by this share of VIN until it returns within it.
ON_SHARE = 0.1

# the cell's switches by phase, and the kind that sets each one's off rail
PHASE_1 = ("S1", "S3", "S6", "S7")
PHASE_2 = ("S2", "S4", "S8")
PFETS = ("S1", "S2")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class WaveformError(RuntimeError):
    pass


def read_raw(path, names):
    """{name: array} of the named traces and of time, from an ngspice raw file."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    try:
        raw = RawRead(str(path), traces_to_read=["time", *names], dialect="ngspice", verbose=False)
        waves = {name: np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in ["time", *names]}
    except WaveformError:
        raise
    except Exception as error:
        raise WaveformError(f"{path}: {type(error).__name__}: {error}") from None
    time = np.abs(waves["time"])
    waves["time"] = time
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: the time axis does not rise")
    for name, wave in waves.items():
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise WaveformError(f"{path}: trace {name} is not a finite wave over the time axis")
    return waves


def read_figures(log, names):
    """{name: value} of the named figures that a run's log prints."""
    log = Path(log)
    if not log.is_file():
        raise WaveformError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                value = float("nan")
            if not np.isfinite(value):
                raise WaveformError(f"{log}: {match.group(1)} reads '{match.group(2)}'")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{log} prints no {', '.join(missing)}")
    return found


def average(time, wave, start, stop):
    """The mean of wave over [start, stop] by the trapezoidal rule, with both ends interpolated."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise WaveformError(f"the window {start:.4g} s to {stop:.4g} s is not within the run's {time[0]:.4g} s to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def crossings(time, wave, level, rising):
    """Times at which wave crosses level in one direction, by linear interpolation."""
    above = wave > level
    indices = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - wave[indices]) / (wave[indices + 1] - wave[indices])
    return time[indices] + fraction * (time[indices + 1] - time[indices])


def switch_events(time, gate, pfet, vin):
    """(turn-on times, turn-off times) of one switch from its gate."""
    if pfet:
        level = (1 - ON_SHARE) * vin
        return crossings(time, gate, level, rising=False), crossings(time, gate, level, rising=True)
    level = ON_SHARE * vin
    return crossings(time, gate, level, rising=True), crossings(time, gate, level, rising=False)


def gaps(turn_on, other_off, other_is_on, start, stop):
    """For each turn-on of one switch within [start, stop], the time since the other switch turned off.

    When the other switch is still on, the gap is the time until it turns off, negated.
    """
    found = []
    for moment in turn_on[(turn_on >= start) & (turn_on <= stop)]:
        if other_is_on(moment):
            after = other_off[other_off > moment]
            if not after.size:
                raise WaveformError("a switch turns on while the other switch of its pair is on, and that one never turns off")
            found.append(moment - after[0])
        else:
            before = other_off[other_off <= moment]
            if not before.size:
                raise WaveformError("a switch turns on, and the other switch of its pair has not turned off before it")
            found.append(moment - before[-1])
    return found


def state(time, gate, pfet, vin):
    """Whether the switch is on at a moment, from its gate."""
    level = (1 - ON_SHARE) * vin if pfet else ON_SHARE * vin
    return lambda moment: bool((np.interp(moment, time, gate) < level) if pfet else (np.interp(moment, time, gate) > level))


def nonoverlap(time, gates, vin, start, stop, first=PHASE_1, second=PHASE_2, pfets=PFETS):
    """{(phase-1 switch, phase-2 switch, edge): least gate non-overlap in s} over [start, stop].

    Edge "12" is a phase-1 switch turning off and then a phase-2 switch turning on, edge "21" the reverse.
    """
    events = {name: switch_events(time, gates[name], name in pfets, vin) for name in (*first, *second)}
    is_on = {name: state(time, gates[name], name in pfets, vin) for name in (*first, *second)}
    least = {}
    for one in first:
        for two in second:
            for edge, (turning, other) in (("12", (two, one)), ("21", (one, two))):
                found = gaps(events[turning][0], events[other][1], is_on[other], start, stop)
                if not found:
                    raise WaveformError(f"{one if edge == '21' else two} never turns on between {start:.4g} s and {stop:.4g} s")
                least[one, two, edge] = min(found)
    return least


def efficiency(waves, start, stop, supply, load):
    """100 times the output power over the input power, each averaged over [start, stop]."""
    time = waves["time"]
    power_in = average(time, -waves[f"v({supply[0]})"] * waves[f"i({supply[1]})"], start, stop)
    power_out = average(time, waves[f"v({load[0]})"] * waves[f"i({load[1]})"], start, stop)
    if power_in <= 0:
        raise WaveformError(f"the input power over the window is {power_in:.4g} W")
    return 100 * power_out / power_in


def agreement(numpy_pct, meas_pct):
    """100 |eta_numpy - eta_meas| / eta_meas, in %."""
    if meas_pct <= 0:
        raise WaveformError(f"the efficiency by .meas reads {meas_pct:g} %")
    return 100 * abs(numpy_pct - meas_pct) / meas_pct


def cell_figures(folder, raw_name="cell.raw", cell="xcell"):
    """The cell bench's figures from the raw file and the log of one run."""
    folder = Path(folder)
    printed = read_figures(folder / "run.log", ["window_from_ns", "window_to_ns", "efficiency_pct"])
    start, stop = 1e-9 * printed["window_from_ns"], 1e-9 * printed["window_to_ns"]
    gates = {name: f"v({cell}.g{name[1:]})" for name in (*PHASE_1, *PHASE_2)}
    waves = read_raw(folder / raw_name, ["v(vin)", "i(vvin)", "v(vout)", "i(vload)", *gates.values()])
    if waves["time"][-1] < stop:
        raise WaveformError(f"{folder / raw_name} ends at {waves['time'][-1]:.4g} s, before the window's end at {stop:.4g} s")
    vin = average(waves["time"], waves["v(vin)"], start, stop)
    figures = {}
    figures["efficiency_numpy_pct"] = efficiency(waves, start, stop, ("vin", "vvin"), ("vout", "vload"))
    figures["efficiency_agreement_pct"] = agreement(figures["efficiency_numpy_pct"], printed["efficiency_pct"])
    least = nonoverlap(waves["time"], {name: waves[trace] for name, trace in gates.items()}, vin, start, stop)
    for (one, two, edge), value in least.items():
        figures[f"nonoverlap_{one.lower()}_{two.lower()}_{edge}_ps"] = 1e12 * value
    figures["nonoverlap_ps"] = 1e12 * min(least.values())
    return figures, min(least, key=least.get)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skitile.waveforms")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."), help="the run's folder")
    args = parser.parse_args(argv)
    try:
        figures, (one, two, edge) = cell_figures(args.folder)
    except WaveformError as error:
        print(f"waveforms: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"least non-overlap: {one} {'off, then' if edge == '12' else 'on, after'} {two} "
          f"{'on' if edge == '12' else 'off'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
