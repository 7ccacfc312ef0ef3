"""Model of the VCO from block simulations at the corner, against transients of the whole circuit."""

import math
import sys

from viecol import characterise, measure, model, procedure, sim, waveform

BAND_CODES = range(16)


def transients(signoff, amp):
    """Frequency (Hz) and tank amplitude per side (V) of every band code at mid tuning."""
    deck = sim.Deck("Viecol model comparison", params={"amp": amp, "vtune": characterise.MID_TUNING},
                    lines=[sim.KICK])
    for code in BAND_CODES:
        deck.control += [f"alterparam band={code}", "reset", *sim.kick_transient(f"model_{code}.txt", tank=True)]
    sim.run(deck, signoff, "model")

    start, stop = (time * 1e-9 for time in sim.KICK_WINDOW_NS)
    found = {}
    for code in BAND_CODES:
        trace = waveform.read_wrdata(signoff.folder / f"model_{code}.txt")
        running = measure.oscillation(trace.time, waveform.differential(trace), start, stop)
        found[code] = (running.frequency, procedure.tank_amplitude(trace, *sim.KICK_WINDOW_NS))
    return found


def main():
    signoff = sim.Signoff.from_environment()
    amp = procedure.amplitude_trim(procedure.amplitude_sweep(signoff, "trim", at_trim=True))
    parameters = characterise.characterise(signoff, amp)
    predicted = {code: model.predict(parameters, code, characterise.MID_TUNING) for code in BAND_CODES}
    measured = transients(signoff, amp)

    errors = {code: 100 * (predicted[code].frequency / measured[code][0] - 1) for code in BAND_CODES}
    noise = {code: model.phase_noise(predicted[code], measured[code][1], signoff.temp) for code in BAND_CODES}
    worst_error_code, worst_error = measure.largest_magnitude({code: value for code, value in errors.items()})
    worst_noise_code, worst_noise = measure.largest(noise)
    print(f"worst frequency error at band {worst_error_code}, worst phase noise at band {worst_noise_code}",
          file=sys.stderr)

    sim.emit("pn_dbc", worst_noise)
    sim.emit("freq_error_pct", abs(worst_error))
    sim.emit("amp_code", amp)
    for code in BAND_CODES:
        found = predicted[code]
        sim.emit(f"f_model_ghz_{code}", found.frequency / 1e9)
        sim.emit(f"f_transient_ghz_{code}", measured[code][0] / 1e9)
        sim.emit(f"f_lossless_ghz_{code}", found.lossless_frequency / 1e9)
        sim.emit(f"error_pct_{code}", errors[code])
        sim.emit(f"pn_dbc_{code}", noise[code])
        sim.emit(f"q_{code}", found.q)
        sim.emit(f"noise_factor_db_{code}", 10 * math.log10(found.noise_factor))
        sim.emit(f"loss_ms_{code}", 1e3 * found.loss_conductance)
        sim.emit(f"amplitude_v_{code}", measured[code][1])
        sim.emit(f"amplitude_model_v_{code}", found.amplitude)
    for band3 in (0, 1):
        sim.emit(f"flicker_corner_khz_band3_{band3}", parameters.flicker_corner[band3] / 1e3)

    # tuning curves for the datasheet, from the model alone
    for code in BAND_CODES:
        for index, vtune in enumerate(characterise.VTUNE_POINTS):
            sim.emit(f"f_tuning_ghz_{code}_{index}", model.frequency(parameters, code, vtune) / 1e9)


if __name__ == "__main__":
    sim.command("model", main)
