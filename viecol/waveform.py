"""ngspice wrdata tables as named arrays."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_POINTS = 3


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


class UnsteadyError(MeasureError):
    """An oscillation whose only fault is an envelope still moving, which a longer run may settle."""


@dataclass(frozen=True)
class Waveform:
    path: str
    columns: dict[str, np.ndarray]

    @property
    def names(self) -> list[str]:
        return list(self.columns)

    @property
    def time(self) -> np.ndarray:
        return self["time"]

    def __getitem__(self, name: str) -> np.ndarray:
        # SPICE names are case-insensitive
        for column, values in self.columns.items():
            if column.lower() == name.lower():
                return values
        raise MeasureError(
            f"{self.path}: no column {name!r} (columns are {', '.join(self.columns)})"
        )


def _is_number(field: str) -> bool:
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_wrdata(path: str | Path, scale: str = "time") -> Waveform:
    """Read a table written with wr_singlescale and wr_vecnames, its first column the scale."""
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not an ASCII table") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header
    _, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line holds numbers, not column names (set wr_vecnames)")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise MeasureError(f"{path}: repeated column names {names} (set wr_singlescale)")
    if lowered[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]!r}, not {scale}")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields where the header names {len(names)}"
            )
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value in {' '.join(fields)!r}")
        rows.append(row)
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(rows)} points, at least {MIN_POINTS} needed")

    table = np.array(rows)
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        first_bad = int(np.flatnonzero(steps < 0)[0]) + 1
        number = lines[1 + first_bad][0]
        raise MeasureError(f"{path}:{number}: {scale} {time[first_bad]:.9e} goes back")

    # ngspice writes a time point twice at some breakpoints, so we keep the later of the two
    table = table[np.append(steps > 0, True)]
    if len(table) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(table)} distinct points, at least {MIN_POINTS} needed")

    columns = {name: table[:, index].copy() for index, name in enumerate(names)}
    return Waveform(str(path), columns)


def differential(waveform: Waveform, plus: str = "v(outp)", minus: str = "v(outn)") -> np.ndarray:
    """The plus column less the minus column, in volts."""
    return waveform[plus] - waveform[minus]


def check_trace(time: np.ndarray, signal: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Checked float arrays of a time axis and one signal."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasureError(f"time {time.shape} and signal {signal.shape} do not match")
    if len(time) < MIN_POINTS:
        raise MeasureError(f"{len(time)} points, at least {MIN_POINTS} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("non-finite time or signal value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time axis does not increase")
    return time, signal


def window_indices(time: np.ndarray, start: float, stop: float) -> tuple[int, int]:
    """First and last index of the samples in [start, stop]."""
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is empty or not finite")

    # Times are printed with 9 digits, so we allow a part per million of the run at the ends.
    slack = 1e-6 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)"
        )

    first = int(np.searchsorted(time, start - slack, side="left"))
    last = int(np.searchsorted(time, stop + slack, side="right")) - 1
    if last - first + 1 < MIN_POINTS:
        raise MeasureError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns holds {last - first + 1} points"
        )
    return first, last
