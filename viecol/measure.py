"""Oscillator figures from ngspice transients."""

from __future__ import annotations

import argparse
import math
import re
import sys
from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from viecol.waveform import (
    MeasureError,
    UnsteadyError,
    check_trace,
    differential,
    read_wrdata,
    window_indices,
)

# rule for a figure that counts
MIN_SWING = 0.300
MAX_ENVELOPE_CHANGE = 0.02
MIN_CYCLES = 20
MIN_SAMPLES_PER_CYCLE = 8

SETTLED_FRACTION = 0.9
HYSTERESIS = 0.1
BAND_CODES = tuple(range(16))


@dataclass(frozen=True)
class Cycles:
    edges: np.ndarray
    swings: np.ndarray
    samples: np.ndarray


@dataclass(frozen=True)
class Oscillation:
    frequency: float
    swing: float
    envelope_change: float
    cycles: int


@dataclass(frozen=True)
class LoopGain:
    gain: float
    frequency: float


@dataclass(frozen=True)
class Coverage:
    f_low: float
    f_high: float
    overlap: float
    worst_pair: tuple[int, int]


# cycle finding

def _refined_extreme(time: np.ndarray, signal: np.ndarray, index: int, sign: float) -> float:
    """Vertex of the parabola through an extreme sample and its neighbours."""
    if index == 0 or index == len(signal) - 1:
        return float(signal[index])
    y0, y1, y2 = sign * signal[index - 1 : index + 2]
    if y1 < y0 or y1 < y2:
        return float(signal[index])

    u0 = time[index - 1] - time[index]
    u2 = time[index + 1] - time[index]
    curvature = ((y2 - y1) / u2 - (y0 - y1) / u0) / (u2 - u0)
    slope = (y0 - y1) / u0 - curvature * u0
    if curvature >= 0:
        return float(signal[index])
    return float(sign * (y1 - slope**2 / (4 * curvature)))


def _peak_to_peak(time: np.ndarray, signal: np.ndarray, first: int, end: int) -> float:
    # ngspice steps are uneven, so a bare max minus min would jitter by about a
    # percent from cycle to cycle at 20 samples a cycle. We take the vertex of a
    # parabola at each extreme instead.
    segment = signal[first:end]
    high = first + int(np.argmax(segment))
    low = first + int(np.argmin(segment))
    return _refined_extreme(time, signal, high, 1.0) - _refined_extreme(time, signal, low, -1.0)


def _rising_crossings(time: np.ndarray, level: np.ndarray) -> np.ndarray:
    # A crossing counts only after the signal has been below -10 % of its half
    # swing, so ripple or a slow step near zero cannot add a cycle.
    half_swing = (level.max() - level.min()) / 2
    arm_level = -HYSTERESIS * half_swing
    below = level < 0
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    armed = np.flatnonzero(level < arm_level)

    edges = []
    last = -1
    for i in rising:
        next_armed = np.searchsorted(armed, last, side="right")
        if next_armed == len(armed) or armed[next_armed] > i:
            continue
        last = i
        edges.append(time[i] - level[i] * (time[i + 1] - time[i]) / (level[i + 1] - level[i]))
    return np.array(edges)


def find_cycles(time, signal, start: float, stop: float) -> Cycles:
    """Whole cycles between rising crossings of the window mean."""
    time, signal = check_trace(time, signal)
    first, last = window_indices(time, start, stop)
    t = time[first : last + 1]
    s = signal[first : last + 1]

    # time-weighted mean
    mean = np.sum((s[1:] + s[:-1]) * np.diff(t)) / (2 * (t[-1] - t[0]))
    edges = _rising_crossings(t, s - mean)

    swings = []
    samples = []
    for begin, end in zip(edges[:-1], edges[1:]):
        a = int(np.searchsorted(time, begin, side="left"))
        b = int(np.searchsorted(time, end, side="right"))
        swings.append(_peak_to_peak(time, signal, a, b))
        samples.append(b - a)
    return Cycles(edges, np.array(swings), np.array(samples, dtype=int))


# figures

def _window_text(start: float, stop: float) -> str:
    return f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns"


def oscillation(time, signal, start: float, stop: float) -> Oscillation:
    """Frequency (Hz) and swing (Vpp) of a steady oscillation in [start, stop] (s)."""
    cycles = find_cycles(time, signal, start, stop)
    count = len(cycles.swings)
    if count == 0:
        raise MeasureError(
            f"no trustworthy oscillation in {_window_text(start, stop)}: "
            f"no whole cycle, at least {MIN_CYCLES} needed"
        )

    failures = []
    if count < MIN_CYCLES:
        failures.append(f"{count} whole cycles, at least {MIN_CYCLES} needed")

    swing = float(np.mean(cycles.swings))
    if swing < MIN_SWING:
        failures.append(f"swing {swing * 1e3:.1f} mVpp, at least {MIN_SWING * 1e3:.0f} needed")

    # Steadiness compares the mean swing of the last quarter of the cycles with
    # that of the first quarter. A tank ringing down from its initial conditions
    # fails here while it still gives clean zero crossings.
    quarter = max(1, count // 4)
    envelope_change = (np.mean(cycles.swings[-quarter:]) - np.mean(cycles.swings[:quarter])) / swing
    unsteady = abs(envelope_change) > MAX_ENVELOPE_CHANGE
    if unsteady:
        trend = "grows" if envelope_change > 0 else "decays"
        failures.append(
            f"envelope not steady, {trend} by {abs(envelope_change) * 100:.1f} % from the first "
            f"to the last quarter, at most {MAX_ENVELOPE_CHANGE * 100:.0f} % allowed"
        )

    fewest = int(cycles.samples.min())
    if fewest < MIN_SAMPLES_PER_CYCLE:
        failures.append(
            f"sampled too coarsely, a cycle holds {fewest} samples and at least "
            f"{MIN_SAMPLES_PER_CYCLE} are needed (lower the maximum step)"
        )

    if failures:
        error = UnsteadyError if unsteady and len(failures) == 1 else MeasureError
        raise error(f"no trustworthy oscillation in {_window_text(start, stop)}: " + "; ".join(failures))

    period = (cycles.edges[-1] - cycles.edges[0]) / count
    return Oscillation(float(1 / period), swing, float(envelope_change), count)


def late_swing(time, signal, start: float, stop: float) -> float:
    """Peak-to-peak (V) over the last quarter of the window, with no claim that anything oscillates."""
    time, signal = check_trace(time, signal)
    first, last = window_indices(time, start + 0.75 * (stop - start), stop)
    if last - first < 2:
        raise MeasureError(f"too few points in the last quarter of {_window_text(start, stop)}")
    return float(np.max(signal[first:last + 1]) - np.min(signal[first:last + 1]))


def startup_time(time, signal, enable_time: float, final_window: tuple[float, float]) -> float:
    """Seconds from enable until the envelope stays at 90 % of its final swing."""
    time, signal = check_trace(time, signal)
    final_start, final_stop = final_window
    final = oscillation(time, signal, final_start, final_stop)
    if not time[0] <= enable_time < final_start:
        raise MeasureError(
            f"enable at {enable_time * 1e9:.3f} ns must lie in the run and before the final "
            f"window ({_window_text(final_start, final_stop)})"
        )

    # envelope, one final period a segment
    period = 1 / final.frequency
    count = int((final_stop - enable_time) / period)
    begins = enable_time + period * np.arange(count)
    envelope = np.empty(count)
    for k, begin in enumerate(begins):
        a = int(np.searchsorted(time, begin, side="left"))
        b = int(np.searchsorted(time, begin + period, side="left"))
        if b - a < MIN_SAMPLES_PER_CYCLE:
            raise MeasureError(
                f"sampled too coarsely after enable, the cycle at {begin * 1e9:.3f} ns holds "
                f"{b - a} samples and at least {MIN_SAMPLES_PER_CYCLE} are needed "
                f"(lower the maximum step)"
            )
        envelope[k] = _peak_to_peak(time, signal, a, b)

    # last cycle below 90 %
    threshold = SETTLED_FRACTION * final.swing
    below = np.flatnonzero(envelope < threshold)
    if len(below) == 0:
        raise MeasureError(
            "envelope at 90 % of its final swing in the first cycle after enable, "
            "so the run did not start from noise"
        )
    k = int(below[-1])
    if k == count - 1:
        raise MeasureError("envelope never stays at 90 % of its final swing")

    # interpolate between cycle centres
    fraction = (threshold - envelope[k]) / (envelope[k + 1] - envelope[k])
    t90 = begins[k] + period / 2 + fraction * period
    return float(t90 - enable_time)


def band_overlap(frequencies: Mapping[int, Sequence[float]]) -> Coverage:
    """Band edges (Hz) and the worst overlap of adjacent codes; negative is a gap."""
    codes = list(frequencies)
    if not all(isinstance(code, (int, np.integer)) and not isinstance(code, bool) for code in codes):
        raise MeasureError(f"band codes {codes} are not all integers")
    if sorted(int(code) for code in codes) != list(BAND_CODES):
        raise MeasureError(f"band codes {sorted(codes)}, exactly 0 to 15 needed")

    lower = {}
    upper = {}
    for code in BAND_CODES:
        try:
            pair = [float(value) for value in frequencies[code]]
        except (TypeError, ValueError):
            raise MeasureError(f"band {code}: {frequencies[code]!r} is not two frequencies") from None
        if len(pair) != 2 or not all(math.isfinite(f) and f > 0 for f in pair):
            raise MeasureError(f"band {code}: {pair} is not two finite positive frequencies")
        lower[code] = min(pair)
        upper[code] = max(pair)

    overlaps = {
        (code, code + 1): min(upper[code], upper[code + 1]) - max(lower[code], lower[code + 1])
        for code in BAND_CODES[:-1]
    }
    worst_pair = min(overlaps, key=lambda pair: (overlaps[pair], pair))
    return Coverage(min(lower.values()), max(upper.values()), overlaps[worst_pair], worst_pair)


# small signal

def loop_gain(frequency, admittance_off, admittance_on) -> LoopGain:
    """Small-signal loop gain of the tank with the core on, from its admittance with the core off and on.

    Both are read where the enabled tank's susceptance rises through zero: there the disabled
    conductance is the tank's loss alone, the enabled one that loss less the core's negative
    conductance, and 1 - G_on / G_off is the loop gain.
    """
    frequency = np.asarray(frequency, dtype=float)
    off = np.asarray(admittance_off, dtype=complex)
    on = np.asarray(admittance_on, dtype=complex)
    if frequency.ndim != 1 or off.shape != frequency.shape or on.shape != frequency.shape:
        raise MeasureError(f"frequency {frequency.shape} and admittances {off.shape}, {on.shape} do not match")
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency axis does not increase")
    if not (np.all(np.isfinite(off)) and np.all(np.isfinite(on))):
        raise MeasureError("non-finite admittance")

    # A falling sign change is a pole of the admittance, not a resonance
    susceptance = on.imag
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    span = f"{frequency[0] / 1e9:.3f} to {frequency[-1] / 1e9:.3f} GHz"
    if len(rising) == 0:
        raise MeasureError(f"the enabled tank's susceptance does not rise through zero in {span}")
    if len(rising) > 1:
        found = ", ".join(f"{frequency[index] / 1e9:.3f}" for index in rising)
        raise MeasureError(f"the enabled tank's susceptance rises through zero {len(rising)} times in {span} (near {found} GHz)")

    index = int(rising[0])
    fraction = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    crossing = frequency[index] + fraction * (frequency[index + 1] - frequency[index])
    conductance_off = np.interp(crossing, frequency, off.real)
    conductance_on = np.interp(crossing, frequency, on.real)
    if conductance_off <= 0:
        raise MeasureError(f"the disabled tank's conductance is {conductance_off:.4g} S at {crossing / 1e9:.4f} GHz")
    return LoopGain(float(1 - conductance_on / conductance_off), float(crossing))


# worst over runs

def _named_values(values: Mapping[str, float] | Iterable[tuple[str, float]]) -> list[tuple[str, float]]:
    items = list(values.items()) if isinstance(values, Mapping) else list(values)
    if not items:
        raise MeasureError("no values to pick from")
    names = [name for name, _ in items]
    if len(set(names)) != len(names):
        raise MeasureError(f"repeated names in {names}")

    # NaN compares false either way, so max() would return whatever came first.
    checked = []
    for name, value in items:
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name}: value {value} is not finite")
        checked.append((name, value))
    return checked


def _pick(items: list[tuple[str, float]], key) -> tuple[str, float]:
    # ties go to the first name in sorted order
    best = max(key(value) for _, value in items)
    return min((name, value) for name, value in items if key(value) == best)


def largest(values) -> tuple[str, float]:
    """Name and value of the largest value."""
    return _pick(_named_values(values), lambda value: value)


def smallest(values) -> tuple[str, float]:
    """Name and value of the smallest value."""
    return _pick(_named_values(values), lambda value: -value)


def largest_magnitude(values) -> tuple[str, float]:
    """Name and signed value of the value largest in magnitude."""
    return _pick(_named_values(values), abs)


# command line

def _prefixed(prefix: str | None, name: str) -> str:
    return f"{prefix}_{name}" if prefix else name


def _prefix(text: str) -> str:
    if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"prefix {text!r} is not a plain name")
    return text


def _trace(path: str | Path, plus: str, minus: str) -> tuple[np.ndarray, np.ndarray]:
    waveform = read_wrdata(path)
    return waveform.time, differential(waveform, plus, minus)


def _run_oscillation(arguments) -> list[tuple[str, str]]:
    time, signal = _trace(arguments.file, arguments.plus, arguments.minus)
    start, stop = arguments.start * 1e-9, arguments.stop * 1e-9
    try:
        result = oscillation(time, signal, start, stop)
    except MeasureError as error:
        # A dead oscillator's late swing is a true figure that fails its row, so we print it;
        # a swing above the limit that is not steady still prints nothing.
        swing = late_swing(time, signal, start, stop) if arguments.dead_swing else MIN_SWING
        if swing >= MIN_SWING:
            raise
        print(f"viecol.measure oscillation: {error}", file=sys.stderr)
        return [(_prefixed(arguments.prefix, "swing_mvpp"), f"{swing * 1e3:.2f}")]
    return [
        (_prefixed(arguments.prefix, "freq_ghz"), f"{result.frequency * 1e-9:.6f}"),
        (_prefixed(arguments.prefix, "swing_mvpp"), f"{result.swing * 1e3:.2f}"),
    ]


def _run_startup(arguments) -> list[tuple[str, str]]:
    time, signal = _trace(arguments.file, arguments.plus, arguments.minus)
    final_window = (arguments.start * 1e-9, arguments.stop * 1e-9)
    t90 = startup_time(time, signal, arguments.enable * 1e-9, final_window)
    final = oscillation(time, signal, *final_window)
    return [
        (_prefixed(arguments.prefix, "t90_ns"), f"{t90 * 1e9:.4f}"),
        (_prefixed(arguments.prefix, "final_mvpp"), f"{final.swing * 1e3:.2f}"),
    ]


def _run_coverage(arguments) -> list[tuple[str, str]]:
    directory = Path(arguments.directory)
    if not directory.is_dir():
        raise MeasureError(f"{directory}: no such directory")

    # every file first, so that one failure prints no figure
    frequencies = {}
    failures = []
    for code in BAND_CODES:
        pair = []
        for end in ("lo", "hi"):
            path = directory / f"cov_{code:02d}_{end}.txt"
            try:
                time, signal = _trace(path, arguments.plus, arguments.minus)
                pair.append(oscillation(time, signal, arguments.start * 1e-9, arguments.stop * 1e-9).frequency)
            except MeasureError as error:
                failures.append(f"{path.name}: {error}")
        frequencies[code] = pair
    if failures:
        raise MeasureError("coverage failed\n  " + "\n  ".join(failures))

    coverage = band_overlap(frequencies)
    figures = [
        (_prefixed(arguments.prefix, "f_low_ghz"), f"{coverage.f_low * 1e-9:.6f}"),
        (_prefixed(arguments.prefix, "f_high_ghz"), f"{coverage.f_high * 1e-9:.6f}"),
        (_prefixed(arguments.prefix, "overlap_mhz"), f"{coverage.overlap * 1e-6:.3f}"),
    ]
    for code in BAND_CODES:
        for end, frequency in zip(("lo", "hi"), frequencies[code]):
            figures.append((_prefixed(arguments.prefix, f"f_{code:02d}_{end}_ghz"), f"{frequency * 1e-9:.6f}"))
    return figures


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="python3 -m viecol.measure",
        description="Print oscillator figures of ngspice wrdata files as 'name = value' lines. "
        "A measure that cannot give a trustworthy figure prints none, gives its reason on "
        "stderr and exits with status 1.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    def common(command, window_help):
        command.add_argument("--start", type=float, required=True, metavar="NS", help=window_help + " start, ns")
        command.add_argument("--stop", type=float, required=True, metavar="NS", help=window_help + " stop, ns")
        command.add_argument("--plus", default="v(outp)", metavar="COL", help="plus column (v(outp))")
        command.add_argument("--minus", default="v(outn)", metavar="COL", help="minus column (v(outn))")
        command.add_argument("--prefix", type=_prefix, metavar="P", help="print P_name instead of name")

    command = commands.add_parser(
        "oscillation",
        help="frequency and swing of a steady window",
        description="Prints freq_ghz (GHz) and swing_mvpp (differential mVpp).",
    )
    command.add_argument("file")
    common(command, "window")
    command.add_argument("--dead-swing", action="store_true",
                         help="where the window holds no steady oscillation and its last quarter swings less "
                         "than 300 mVpp, print that swing alone and exit 0")
    command.set_defaults(handler=_run_oscillation)

    command = commands.add_parser(
        "startup",
        help="time from enable to 90 %% of the final swing",
        description="Prints t90_ns (ns from enable) and final_mvpp (differential mVpp of the "
        "final window).",
    )
    command.add_argument("file")
    command.add_argument("--enable", type=float, required=True, metavar="NS", help="enable edge, ns")
    common(command, "final window")
    command.set_defaults(handler=_run_startup)

    command = commands.add_parser(
        "coverage",
        help="band edges and overlap from cov_CODE_lo.txt and cov_CODE_hi.txt",
        description="Reads cov_00_lo.txt to cov_15_hi.txt (lo at vtune 0, hi at vtune 1.2). "
        "Prints f_low_ghz and f_high_ghz (GHz), overlap_mhz (MHz, the worst adjacent pair, "
        "negative for a gap) and f_CODE_lo_ghz, f_CODE_hi_ghz (GHz) for every file.",
    )
    command.add_argument("directory", metavar="DIR")
    common(command, "window")
    command.set_defaults(handler=_run_coverage)
    return parser


def main(argv: Sequence[str] | None = None) -> int:
    arguments = _parser().parse_args(argv)
    try:
        figures = arguments.handler(arguments)
    except MeasureError as error:
        print(f"viecol.measure {arguments.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
