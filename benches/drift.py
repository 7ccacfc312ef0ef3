"""Trim at 27 C and 1.5 V through the model, then the mid-tuning frequency at the supply and temperature extremes."""

import itertools
import sys

from viecol import band_table, measure, procedure, sim, trim, waveform

TARGET_GHZ = 5.15

# vmid follows vddd and biases the varactors, so the two supplies move apart
VCC = [("vcc_low", 1.35), ("vcc_high", 1.65)]
VDDD = [("vddd_low", 1.14), ("vddd_high", 1.26)]
TEMPS = [("cold", -40.0), ("hot", 105.0)]
EXTREMES = [(f"{vcc_label}_{vddd_label}_{temp_label}", vcc, vddd, temp)
            for (vcc_label, vcc), (vddd_label, vddd), (temp_label, temp) in itertools.product(VCC, VDDD, TEMPS)]


def frequency_at(signoff, label, amp, band, vcc, vddd, temp):
    deck = sim.Deck(f"Viecol drift {label}", params={"amp": amp, "band": band}, lines=[sim.KICK],
                    control=sim.kick_transient(f"drift_{label}.txt"))
    deck.temp, deck.vdd, deck.vddd = temp, vcc, vddd
    sim.run(deck, signoff, f"drift_{label}")
    trace = waveform.read_wrdata(signoff.folder / f"drift_{label}.txt")
    start, stop = sim.KICK_WINDOW_NS
    return measure.oscillation(trace.time, waveform.differential(trace), start * 1e-9, stop * 1e-9).frequency / 1e9


def main():
    signoff = sim.Signoff.from_environment()

    # tester readings: the band 8 frequency first, then the swings at the band code it gives
    trimmed_part = procedure.tester_trim(signoff)
    band, amp, reference = trimmed_part.band, trimmed_part.amplitude, trimmed_part.reference_ghz

    # The trim's own sweep already ran the trimmed codes at the tester's conditions.
    trimmed = trimmed_part.readings[amp].frequency
    if trimmed is None:
        raise waveform.MeasureError(f"band {band} at amplitude code {amp} does not oscillate at the tester's conditions")

    # The neighbours' frequencies come from the same scaled model, so that the half step
    # counts the quantization that any part of this process may see.
    predicted = trim.scaled_model(band_table.MODEL_GHZ)
    frequencies = {code: trimmed * predicted(code, reference) / predicted(band, reference)
                   for code in (band - 1, band, band + 1) if code in trim.BAND_CODES}

    shifts = {label: frequency_at(signoff, label, amp, band, vcc, vddd, temp)
              for label, vcc, vddd, temp in EXTREMES}
    error_pct, half_step_pct, mapping_pct, worst_shift = procedure.drift_error(frequencies, band, shifts, TARGET_GHZ)
    worst, _ = measure.largest_magnitude({label: value - trimmed for label, value in shifts.items()})
    print(f"largest shift at {worst}", file=sys.stderr)
    _, measured_pct = measure.largest_magnitude({label: 100 * (value - TARGET_GHZ) / TARGET_GHZ for label, value in shifts.items()})

    sim.emit("error_pct", error_pct)
    sim.emit("measured_error_pct", abs(measured_pct))
    sim.emit("band_code", band)
    sim.emit("amp_code", amp)
    sim.emit("reference_ghz", reference)
    sim.emit("trimmed_ghz", trimmed)
    sim.emit("half_step_pct", half_step_pct)
    sim.emit("mapping_pct", mapping_pct)
    sim.emit("shift_pct", abs(worst_shift))
    for label, value in shifts.items():
        sim.emit(f"f_{label}_ghz", value)


if __name__ == "__main__":
    sim.command("drift", main)
