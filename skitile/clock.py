"""Phase source figures from a run's raw files"""

import argparse
import dataclasses
import os
import sys
from pathlib import Path

import numpy as np

from . import sizing
from .waveforms import WaveformError, average, crossings, read_raw

STARTS = ("dc", "ring_high", "ring_alternating", *(f"flops_{state:04b}" for state in range(16)), "ramp")
OUTPUTS = ("out0", "out1", "out2", "out3")
TAPS = ("r0", "r2")
TRACES = {**{name: f"v({name})" for name in OUTPUTS}, **{name: f"v(xps.{name})" for name in TAPS}}
SUPPLY = ("v(vin)", "i(vvin)")

# VIN counts as settled from the first moment it reaches this share of its final value
SETTLED = 0.999

# Measure within two periods of the slowest clock that the frequency row allows, 20 % below the nominal f.
PERIODS = 2
SLOWEST = 0.8

# each figure with +1 where the highest is the worst, -1 where the lowest is
SENSE = {
    "freq_deviation_pct": 1,
    "freq_low_mhz": -1,
    "freq_high_mhz": 1,
    "duty_low_pct": -1,
    "duty_high_pct": 1,
    "spacing_low_deg": -1,
    "spacing_high_deg": 1,
    "ring_duty_low_pct": -1,
    "ring_duty_high_pct": 1,
    "power_uw": 1,
}


@dataclasses.dataclass(frozen=True)
class Cycle:
    """A signal's last two rising edges in the window and its falling edge between them."""

    rise: float
    fall: float
    next_rise: float

    @property
    def period(self):
        return self.next_rise - self.rise

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def duty(self):
        return (self.fall - self.rise) / self.period


@dataclasses.dataclass(frozen=True)
class Start:
    """The measures of one start: its window, each signal's last cycle, the four spacings in degrees and the power in W."""

    name: str
    window: tuple
    cycles: dict
    spacings: dict
    power: float


def settled_at(time, vin):
    """The first time at which vin reaches SETTLED of its final value, by linear interpolation."""
    final = vin[-1]
    if final <= 0:
        raise WaveformError(f"v(vin) ends at {final:.4g} V")
    level = SETTLED * final
    reached = int(np.argmax(vin >= level))
    if reached == 0:
        return float(time[0])
    return float(np.interp(level, vin[reached - 1:reached + 1], time[reached - 1:reached + 1]))


def last_cycle(time, wave, level, window, trace):
    """The last two rising edges of wave within window, with the falling edge between them."""
    start, stop = window
    rises = crossings(time, wave, level, rising=True)
    falls = crossings(time, wave, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    if not rises.size and not falls.size:
        inside = (time >= start) & (time <= stop)
        raise WaveformError(f"{trace} stays within {wave[inside].min():.4g} V to {wave[inside].max():.4g} V, "
                            f"never crossing {level:.4g} V from {start:.4g} s to {stop:.4g} s")
    if rises.size < 2:
        raise WaveformError(f"{trace} has {rises.size} rising edge{'' if rises.size == 1 else 's'} through {level:.4g} V "
                            f"from {start:.4g} s to {stop:.4g} s, and the measure needs 2")
    rise, next_rise = rises[-2:]
    between = falls[(falls > rise) & (falls < next_rise)]
    if between.size != 1:
        raise WaveformError(f"{trace} falls {between.size} times between its rising edges at {rise:.4g} s and "
                            f"{next_rise:.4g} s")
    return Cycle(float(rise), float(between[0]), float(next_rise))


def spacings(rises, first, stop):
    """{(output, next output): degrees} from OUT0's rising edge at first, each step to the next output's next rising edge."""
    order = [*OUTPUTS, OUTPUTS[0]]
    edges = [first.rise]
    for name in order[1:]:
        later = rises[name][rises[name] > edges[-1]]
        if not later.size:
            raise WaveformError(f"{TRACES[name]} does not rise after {edges[-1]:.4g} s")
        edges.append(float(later[0]))
    if edges[-1] > stop:
        raise WaveformError(f"{TRACES[OUTPUTS[0]]} rises again after {TRACES[OUTPUTS[-1]]} only at {edges[-1]:.4g} s, "
                            f"past the window's end at {stop:.4g} s")
    return {(one, two): 360 * (late - early) / first.period
            for one, two, early, late in zip(order, order[1:], edges, edges[1:])}


def measure(path, name, frequency):
    """The measures of one start from its raw file."""
    waves = read_raw(path, [*TRACES.values(), *SUPPLY])
    time, vin = waves["time"], waves["v(vin)"]
    start = settled_at(time, vin)
    stop = start + PERIODS / (SLOWEST * frequency)
    if time[-1] < stop:
        raise WaveformError(f"{path} ends at {time[-1]:.4g} s, before the window's end at {stop:.4g} s")

    # time each signal at half of VIN's final value
    level = vin[-1] / 2
    cycles = {signal: last_cycle(time, waves[trace], level, (start, stop), trace) for signal, trace in TRACES.items()}
    rises = {signal: crossings(time, waves[TRACES[signal]], level, rising=True) for signal in OUTPUTS}
    first = cycles[OUTPUTS[0]]

    # average the supply's power over OUT0's last whole period
    power = average(time, vin * -waves["i(vvin)"], first.rise, first.next_rise)
    return Start(name, (start, stop), cycles, spacings(rises, first, stop), power)


def entries(start, frequency):
    """(figure, value, signal) of every figure that one start gives."""
    for signal in OUTPUTS:
        cycle = start.cycles[signal]
        yield "freq_deviation_pct", 100 * abs(cycle.frequency / frequency - 1), signal
        yield "freq_low_mhz", cycle.frequency / 1e6, signal
        yield "freq_high_mhz", cycle.frequency / 1e6, signal
        yield "duty_low_pct", 100 * cycle.duty, signal
        yield "duty_high_pct", 100 * cycle.duty, signal
    for (one, two), degrees in start.spacings.items():
        yield "spacing_low_deg", degrees, f"{one} to {two}"
        yield "spacing_high_deg", degrees, f"{one} to {two}"
    for signal in TAPS:
        yield "ring_duty_low_pct", 100 * start.cycles[signal].duty, signal
        yield "ring_duty_high_pct", 100 * start.cycles[signal].duty, signal
    yield "power_uw", 1e6 * start.power, "vin"


def worst(starts, frequency):
    """{figure: (value, start, signal)} of the worst value of each figure over every start; a tie keeps the earlier."""
    found = {}
    for start in starts:
        for figure, value, signal in entries(start, frequency):
            if figure not in found or SENSE[figure] * value > SENSE[figure] * found[figure][0]:
                found[figure] = (value, start.name, signal)
    return {figure: found[figure] for figure in SENSE}


def start_line(start):
    signals = "; ".join(f"{signal} {cycle.frequency / 1e6:.4f} MHz {100 * cycle.duty:.2f} %"
                        for signal, cycle in start.cycles.items())
    degrees = " ".join(f"{value:.2f}" for value in start.spacings.values())
    return (f"{start.name}: from {1e9 * start.window[0]:.1f} ns to {1e9 * start.window[1]:.1f} ns; {signals}; "
            f"spacing {degrees} deg; {1e6 * start.power:.4f} uW")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m skitile.clock")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."), help="the run's folder")
    args = parser.parse_args(argv)
    frequency = sizing.read_point().frequency

    # measure every start, and name each one that gives no measure
    measured, failed = [], []
    for name in STARTS:
        try:
            measured.append(measure(Path(args.folder) / f"clock_{name}.raw", name, frequency))
        except WaveformError as error:
            failed.append(name)
            print(f"clock: {name}: {error}", file=sys.stderr)
    for start in measured:
        print(start_line(start))
    if failed:
        print(f"clock: {len(failed)} of {len(STARTS)} starts give no measure ({', '.join(failed)}), so no figure is "
              f"printed", file=sys.stderr)
        return 1

    # print the worst of every start and signal, and where each comes from
    figures = worst(measured, frequency)
    for figure, (value, _, _) in figures.items():
        print(f"{figure} = {value:.6g}")
    print("worst of: " + ", ".join(f"{figure} {start} {signal}" for figure, (_, start, signal) in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
