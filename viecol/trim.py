"""Tester trim from readings at 27 C and 1.5 V."""

from __future__ import annotations

import math
from collections.abc import Callable, Iterable, Mapping
from typing import NamedTuple

AMPLITUDE_CODES = tuple(range(8))
BAND_CODES = tuple(range(16))
REFERENCE_BAND = 8
# trim register's reset word
RESET_AMPLITUDE_CODE = 4
TARGET_GHZ = 5.15
LIMITING_WINDOW_DB = 1.0

# plausible units
SWING_RANGE_MVPP = (1.0, 10000.0)
FREQUENCY_RANGE_GHZ = (1.0, 20.0)

# The model must give back the reading it was calibrated on, within the
# specification's model agreement of 1 %.
MODEL_TOLERANCE = 0.01


class TrimError(Exception):
    """Readings that the trim cannot trust."""


def _is_code(code) -> bool:
    return isinstance(code, int) and not isinstance(code, bool)


def _finite(value, what: str) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"{what}: {value} is not finite")
    return value


# amplitude

def _checked_swings(readings: Mapping[int, float] | Iterable[tuple[int, float]]) -> list[tuple[int, float]]:
    pairs = list(readings.items()) if isinstance(readings, Mapping) else list(readings)
    if len(pairs) != len(AMPLITUDE_CODES):
        raise TrimError(f"{len(pairs)} swing readings, exactly {len(AMPLITUDE_CODES)} needed (codes 0 to 7)")

    codes = [code for code, _ in pairs]
    if not all(_is_code(code) for code in codes):
        raise TrimError(f"amplitude codes {codes} are not all integers")
    repeated = sorted({code for code in codes if codes.count(code) > 1})
    if repeated:
        raise TrimError(f"amplitude codes {codes} repeat {repeated}")
    if codes != list(AMPLITUDE_CODES):
        raise TrimError(f"amplitude codes {codes}, 0 to 7 in order needed")

    swings = [(code, _finite(swing, f"amplitude code {code}")) for code, swing in pairs]
    negative = [code for code, swing in swings if swing < 0]
    if negative:
        raise TrimError(f"negative swing at amplitude codes {negative}")
    dead = [code for code, swing in swings if swing == 0]
    if 0 < len(dead) < len(swings):
        raise TrimError(f"amplitude codes {dead} do not oscillate, so the part fails the tester")

    low, high = SWING_RANGE_MVPP
    values = [swing for _, swing in swings]
    if max(values) == 0:
        raise TrimError("every swing is zero, so no amplitude code oscillates")
    if max(values) < low:
        raise TrimError(f"every swing is below {low:g}, which looks like volts where mVpp is needed")
    if max(values) > high:
        raise TrimError(f"swing of {max(values):g} above {high:g}, which is not mVpp")
    return swings


def amplitude_code(readings: Mapping[int, float] | Iterable[tuple[int, float]]) -> int:
    """Lowest amplitude code within 1 dB of the largest swing (mVpp, codes 0 to 7)."""
    swings = _checked_swings(readings)
    largest = max(swing for _, swing in swings)
    within = [code for code, swing in swings if 20 * math.log10(largest / swing) <= LIMITING_WINDOW_DB]
    return within[0]


# band

def _checked_frequencies(frequencies: Mapping[int, float], source: str) -> dict[int, float]:
    codes = list(frequencies)
    if not all(_is_code(code) for code in codes):
        raise TrimError(f"{source} band codes {codes} are not all integers")
    if sorted(codes) != list(BAND_CODES):
        raise TrimError(f"{source} band codes {sorted(codes)}, exactly 0 to 15 needed")

    low, high = FREQUENCY_RANGE_GHZ
    checked = {}
    for code in BAND_CODES:
        frequency = _finite(frequencies[code], f"{source} band {code}")
        if not low <= frequency <= high:
            raise TrimError(f"{source} band {code}: {frequency:g} is not a frequency in GHz")
        checked[code] = frequency
    return checked


def _checked_ghz(value, what: str) -> float:
    value = _finite(value, what)
    low, high = FREQUENCY_RANGE_GHZ
    if not low <= value <= high:
        raise TrimError(f"{what}: {value:g} is not a frequency in GHz")
    return value


def band_code_by_search(frequencies: Mapping[int, float], target_ghz: float = TARGET_GHZ) -> int:
    """Band code whose reading (GHz, mid tuning) lies nearest the target."""
    frequencies = _checked_frequencies(frequencies, "measured")
    target_ghz = _checked_ghz(target_ghz, "target")

    # ties go to the lower code
    return min(BAND_CODES, key=lambda code: (abs(frequencies[code] - target_ghz), code))


def band_code_from_reading(
    reference_ghz: float,
    model: Callable[[int, float], float],
    target_ghz: float = TARGET_GHZ,
    reading_ratio: float = 1.0,
) -> int:
    """Band code nearest the target, from one band 8 reading and a model.

    model(code, reference_ghz) gives the frequency in GHz at mid tuning that
    the model predicts for a code, on a part that reads reference_ghz at band 8.
    reading_ratio is band 8's frequency at the reading's amplitude code over that
    at the running one.
    """
    reference_ghz = _checked_ghz(reference_ghz, f"band {REFERENCE_BAND} reading")
    predicted = _checked_frequencies(
        {code: model(code, reference_ghz) for code in BAND_CODES}, "model"
    )

    at_reading = predicted[REFERENCE_BAND] * _finite(reading_ratio, "reading ratio")
    error = at_reading / reference_ghz - 1
    if abs(error) > MODEL_TOLERANCE:
        raise TrimError(
            f"model gives {at_reading:.4f} GHz at band {REFERENCE_BAND} against a "
            f"reading of {reference_ghz:.4f} GHz ({error * 100:+.2f} %)"
        )
    return band_code_by_search(predicted, target_ghz)


def scaled_model(table: Mapping[int, float], reading_ghz: float | None = None) -> Callable[[int, float], float]:
    """A model that scales a fixed table of band frequencies to the part's band 8 reading.

    reading_ghz is the table's band 8 frequency at the reading's amplitude code, where the part
    runs at another one. Without it the table's own band 8 entry stands for the reading.
    """
    table = _checked_frequencies(table, "band table")
    at_reading = table[REFERENCE_BAND] if reading_ghz is None else _checked_ghz(reading_ghz, "band table's reading")

    def predicted(code: int, reference_ghz: float) -> float:
        return reference_ghz * table[code] / at_reading

    return predicted


def band_code(reference_ghz: float, table: Mapping[int, float] | None = None, target_ghz: float = TARGET_GHZ,
              reading_ghz: float | None = None) -> int:
    """Band code nearest the target from the band 8 reading (GHz, mid tuning, 27 C, 1.5 V).

    Every part uses the same table, the model's frequencies at the typical corner at the amplitude
    code that the trim picks there, with band 8's frequency at the reading's amplitude code.
    """
    if table is None:
        from viecol.band_table import MODEL_GHZ as table, READING_GHZ as reading_ghz
    model = scaled_model(table, reading_ghz)
    ratio = 1.0 if reading_ghz is None else reading_ghz / table[REFERENCE_BAND]
    return band_code_from_reading(reference_ghz, model, target_ghz, ratio)


# whole trim

class FrequencyReading(NamedTuple):
    """Mid-tuning frequency (GHz) that the tester read at a band and amplitude code."""

    band: int
    amplitude: int
    ghz: float


class SwingReadings(NamedTuple):
    """Buffer swings (mVpp) that the tester read at a band code, as (amplitude code, swing) pairs."""

    band: int
    swings: Mapping[int, float] | Iterable[tuple[int, float]]


class Trim(NamedTuple):
    band: int
    amplitude: int
    reference_ghz: float
    swings: Mapping[int, float] | Iterable[tuple[int, float]]


def _read_at(taken: tuple, asked: tuple) -> bool:
    return all(_is_code(code) for code in taken) and taken == asked


def trim_part(
    read_frequency: Callable[[int, int], FrequencyReading],
    read_swings: Callable[[int], SwingReadings],
    table: Mapping[int, float] | None = None,
    target_ghz: float = TARGET_GHZ,
) -> Trim:
    """Band code from the band 8 frequency, then amplitude code from the swings at that band code.

    read_frequency(band, amplitude) and read_swings(band) are the tester's readings at 27 C and 1.5 V,
    and each names the codes at which it was taken.
    """
    reference = read_frequency(REFERENCE_BAND, RESET_AMPLITUDE_CODE)
    if not isinstance(reference, FrequencyReading):
        raise TrimError(f"reference frequency {reference!r} does not name the codes it was read at")
    if not _read_at((reference.band, reference.amplitude), (REFERENCE_BAND, RESET_AMPLITUDE_CODE)):
        raise TrimError(f"reference frequency read at band {reference.band!r} and amplitude code "
                        f"{reference.amplitude!r}, band {REFERENCE_BAND} and code {RESET_AMPLITUDE_CODE} needed")
    band = band_code(reference.ghz, table, target_ghz)

    # The swing flattens at a different code in each band, so we read it at the band the part will run in.
    swings = read_swings(band)
    if not isinstance(swings, SwingReadings):
        raise TrimError(f"swing sweep {swings!r} does not name the band code it was read at")
    if not _read_at((swings.band,), (band,)):
        raise TrimError(f"swings read at band {swings.band!r}, but the band trim picked band {band}")
    amplitude = amplitude_code(swings.swings)
    return Trim(band, amplitude, reference.ghz, swings.swings)
