"""Steps that several command benches share: sweeps at the tester's conditions and the trim."""

import math
import sys
from typing import NamedTuple

from viecol import measure, sim, trim, waveform

AMPLITUDE_CODES = range(8)
BAND_CODES = range(16)
REFERENCE_MA = 0.1


def _oscillation(trace, start, stop, what):
    """The oscillation in the late window, or None where the late-window guard refuses it."""
    try:
        return measure.oscillation(trace.time, waveform.differential(trace), start * 1e-9, stop * 1e-9)
    except waveform.MeasureError as error:
        print(f"{what}: {error}", file=sys.stderr)
        return None


class Reading(NamedTuple):
    """One amplitude code at a band code and mid tuning. swing and frequency are None where it does not run."""

    swing: float | None
    icc_ma: float
    tank: float
    frequency: float | None
    band: int


def tank_amplitude(trace, start, stop):
    """Amplitude per side of the tank (V), a quarter of the differential peak-to-peak."""
    return measure.late_swing(trace.time, trace["v(xvco.tankp)"] - trace["v(xvco.tankn)"], start * 1e-9, stop * 1e-9) / 4


def amplitude_sweep(signoff, name, at_trim, band=8, codes=AMPLITUDE_CODES):
    """Swing (Vpp), vcc current, tank amplitude (V) and frequency (GHz) of each amplitude code."""
    deck = sim.Deck(f"Viecol amplitude sweep {name}", params={"band": band}, lines=[sim.KICK])
    start, stop = sim.KICK_WINDOW_NS
    for code in codes:
        deck.control += [f"alterparam amp={code}", "reset", *sim.kick_transient(f"{name}_{code}.txt", tank=True),
                         f"meas tran icc_pin_{code} avg i(vmacro_vcc) from={start}n to={stop}n"]
    if at_trim:
        sim.trim_conditions(deck)
    log = sim.run(deck, signoff, name)

    results = {}
    for code in codes:
        icc_ma = 1e3 * sim.measured(log, f"icc_pin_{code}") + REFERENCE_MA
        trace = waveform.read_wrdata(signoff.folder / f"{name}_{code}.txt")
        found = _oscillation(trace, start, stop, f"amplitude code {code} ({name})")
        results[code] = Reading(found.swing if found else None, icc_ma, tank_amplitude(trace, start, stop),
                                found.frequency / 1e9 if found else None, band)
    return results


def swings_mvpp(readings):
    """The tester reads no swing from a code that does not oscillate."""
    return {code: 1e3 * (reading.swing or 0.0) for code, reading in readings.items()}


class TesterTrim(NamedTuple):
    """Band and amplitude codes, the band 8 frequency (GHz) they came from, and the readings at the picked band."""

    band: int
    amplitude: int
    reference_ghz: float
    readings: dict


def tester_trim(signoff, table=None):
    """The tester's trim on the simulated die at 27 C and 1.5 V, frequency first, then swings."""
    sweeps = {}

    def read_frequency(band, amplitude):
        reading = amplitude_sweep(signoff, "trim_band", at_trim=True, band=band, codes=[amplitude])[amplitude]
        return trim.FrequencyReading(reading.band, amplitude, math.nan if reading.frequency is None else reading.frequency)

    def read_swings(band):
        readings = sweeps[band] = amplitude_sweep(signoff, "trim", at_trim=True, band=band)
        bands = {reading.band for reading in readings.values()}
        if len(bands) != 1:
            raise trim.TrimError(f"one swing sweep read at band codes {sorted(bands)}")
        return trim.SwingReadings(bands.pop(), swings_mvpp(readings))

    found = trim.trim_part(read_frequency, read_swings, table)
    return TesterTrim(found.band, found.amplitude, found.reference_ghz, sweeps[found.band])


def band_sweep(signoff, name, amp, codes=BAND_CODES):
    """Mid-tuning frequency of each band code at the tester's conditions, in GHz."""
    deck = sim.trim_conditions(sim.Deck(f"Viecol band sweep {name}", params={"amp": amp}, lines=[sim.KICK]))
    start, stop = sim.KICK_WINDOW_NS
    for code in codes:
        deck.control += [f"alterparam band={code}", "reset", *sim.kick_transient(f"{name}_{code}.txt")]
    sim.run(deck, signoff, name)
    frequencies = {}
    for code in codes:
        trace = waveform.read_wrdata(signoff.folder / f"{name}_{code}.txt")
        found = _oscillation(trace, start, stop, f"band code {code} ({name})")
        if found is None:
            raise waveform.MeasureError(f"band code {code} does not oscillate at the tester's conditions")
        frequencies[code] = found.frequency / 1e9
    return frequencies


def drift_error(frequencies, band, extremes, target_ghz):
    """Worst error after trim, in % of the target: half the local step, any mapping error, the largest shift.

    Any die lands within half the local band step of the target, whatever this die's own residual,
    so we take that half step in place of the residual, plus any part of the residual beyond it.
    """
    if band not in frequencies or not extremes:
        raise waveform.MeasureError(f"drift needs the trimmed code {band} and at least one extreme")
    trimmed = frequencies[band]
    neighbours = [frequencies[code] for code in (band - 1, band + 1) if code in frequencies]
    if not neighbours:
        raise waveform.MeasureError(f"no neighbour of band code {band} was measured")
    half_step = 50 * max(abs(trimmed - other) for other in neighbours) / target_ghz
    mapping = max(0.0, 100 * abs(trimmed - target_ghz) / target_ghz - half_step)
    _, shift = measure.largest_magnitude({label: 100 * (value - trimmed) / target_ghz for label, value in extremes.items()})
    return half_step + mapping + abs(shift), half_step, mapping, shift


def at_trim_conditions(signoff):
    return (signoff.temp, signoff.vdd, signoff.vddd) == (sim.TRIM_TEMP_C, sim.TRIM_VCC, sim.TRIM_VDDD)
