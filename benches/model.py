"""Model of the VCO from block simulations at the corner, against transients of the whole circuit."""

import dataclasses
import math
import sys

from viecol import characterise, measure, model, procedure, sim, trim, waveform

BAND_CODES = range(16)

# The pushing comes from kicked transients with vb lowered by this step, because the small-signal
# resonance of the model's core states moves 6 to 60 times as much with vb as the running
# oscillator does. In kicked runs of the extracted circuit at slow_hot band 7 and tt band 0 this
# backward difference read 2 to 3 % above the one centred on vb.
PUSHING_STEP_V = 0.01
# Pushed runs at three codes of each divider state, with a parabola through them for the others.
# Against runs at all 16 codes at tt and slow_hot it moved the sum of the two terms by 0.44 dB at
# most and the worst code not at all, though single FM terms at the knee moved by up to 4.5 dB.
PUSHING_CODES = ((0, 3, 7), (8, 11, 15))


def transients(signoff, amp, name="model", push=0.0, codes=BAND_CODES):
    """Frequency (Hz) and tank amplitude per side (V) of band codes at mid tuning, vb moved by push (V)."""
    deck = sim.Deck("Viecol model comparison", params={"amp": amp, "vtune": characterise.MID_TUNING},
                    lines=[sim.KICK])
    if push:
        deck.title = "Viecol model pushing"
        deck.params["push"] = push
    for code in codes:
        deck.control += [f"alterparam band={code}", "reset", *sim.kick_transient(f"{name}_{code}.txt", tank=True)]
    text = deck.text(signoff)
    if push:
        top = signoff.folder / "vco_pushed.spice"
        top.write_text(characterise.pushed_top(sim.TOP.read_text()))
        if text.count(f".include {sim.TOP}\n") != 1:
            raise sim.SimulationError(f"{name}: the deck does not include {sim.TOP} once")
        text = text.replace(f".include {sim.TOP}\n", f".include {top}\n")
    sim.run_text(text, signoff, name)

    start, stop = (time * 1e-9 for time in sim.KICK_WINDOW_NS)
    found = {}
    for code in codes:
        trace = waveform.read_wrdata(signoff.folder / f"{name}_{code}.txt")
        running = measure.oscillation(trace.time, waveform.differential(trace), start, stop)
        found[code] = (running.frequency, procedure.tank_amplitude(trace, *sim.KICK_WINDOW_NS))
    return found


def main():
    signoff = sim.Signoff.from_environment()
    amp = procedure.tester_trim(signoff).amplitude
    parameters = characterise.characterise(signoff, amp)
    predicted = {code: model.predict(parameters, code, characterise.MID_TUNING) for code in BAND_CODES}
    measured = transients(signoff, amp)
    lowered = transients(signoff, amp, "pushed", push=-PUSHING_STEP_V,
                         codes=[code for codes in PUSHING_CODES for code in codes])

    errors = {code: 100 * (predicted[code].frequency / measured[code][0] - 1) for code in BAND_CODES}
    pushing = {}
    for band3, codes in enumerate(PUSHING_CODES):
        known = {code: model.pushing(measured[code][0], lowered[code][0], PUSHING_STEP_V) for code in codes}
        pushing |= model.pushing_over_codes(known, [code for code in BAND_CODES if code >> 3 == band3])
    noise = {code: model.phase_noise_terms(predicted[code], measured[code][1], signoff.temp, pushing[code],
                                           parameters.base_noise[code >> 3])
             for code in BAND_CODES}
    budget = {code: model.loss_budget(parameters, code, predicted[code].frequency) for code in BAND_CODES}
    budget_errors = {code: 100 * (sum(budget[code].values()) / predicted[code].loss_conductance - 1) for code in BAND_CODES}

    worst_error_code, worst_error = measure.largest_magnitude({code: value for code, value in errors.items()})
    worst_noise_code, worst_noise = measure.largest({code: found.total for code, found in noise.items()})
    closest_code, margin = measure.smallest({code: found.leeson - found.frequency_modulation for code, found in noise.items()})
    print(f"worst frequency error at band {worst_error_code}, worst phase noise at band {worst_noise_code}, "
          f"FM term closest to Leeson's at band {closest_code}", file=sys.stderr)

    sim.emit("pn_dbc", worst_noise)
    sim.emit("freq_error_pct", abs(worst_error))
    sim.emit("amp_code", amp)
    sim.emit("fm_under_leeson_db", margin)
    sim.emit("loss_budget_error_pct", measure.largest_magnitude(budget_errors)[1])
    for band3 in (0, 1):
        sim.emit(f"vb_noise_nv_band3_{band3}", parameters.base_noise[band3] * 1e9)
    for code in BAND_CODES:
        found = predicted[code]
        sim.emit(f"f_model_ghz_{code}", found.frequency / 1e9)
        sim.emit(f"f_transient_ghz_{code}", measured[code][0] / 1e9)
        sim.emit(f"f_lossless_ghz_{code}", found.lossless_frequency / 1e9)
        sim.emit(f"error_pct_{code}", errors[code])
        sim.emit(f"pn_dbc_{code}", noise[code].total)
        sim.emit(f"pn_leeson_dbc_{code}", noise[code].leeson)
        sim.emit(f"pn_fm_dbc_{code}", noise[code].frequency_modulation)
        sim.emit(f"pushing_mhz_per_v_{code}", pushing[code] / 1e6)
        sim.emit(f"q_{code}", found.q)
        sim.emit(f"noise_factor_db_{code}", 10 * math.log10(found.noise_factor))
        sim.emit(f"loss_ms_{code}", 1e3 * found.loss_conductance)
        for block in model.LOSS_BLOCKS:
            sim.emit(f"loss_{block}_ms_{code}", 1e3 * budget[code][block])
        sim.emit(f"loss_sum_ms_{code}", 1e3 * sum(budget[code].values()))
        sim.emit(f"amplitude_v_{code}", measured[code][1])
        sim.emit(f"amplitude_model_v_{code}", found.amplitude)
    for band3 in (0, 1):
        sim.emit(f"flicker_corner_khz_band3_{band3}", parameters.flicker_corner[band3] / 1e3)

    # Band 8 at the reading's amplitude code, for the tester's band table. The running core's
    # large-signal capacitance moves with the tail current, so we read it again at that code.
    reading_core = characterise.core_large_signal(signoff, trim.REFERENCE_BAND >> 3, trim.RESET_AMPLITUDE_CODE,
                                                  parameters.core[trim.REFERENCE_BAND >> 3], parameters.load,
                                                  parameters.coil)
    at_reading = dataclasses.replace(parameters, large_signal=parameters.large_signal | {trim.REFERENCE_BAND >> 3: reading_core})
    sim.emit("f_reading_model_ghz", model.frequency(at_reading, trim.REFERENCE_BAND, characterise.MID_TUNING) / 1e9)

    # tuning curves for the datasheet, from the model alone
    for code in BAND_CODES:
        for index, vtune in enumerate(characterise.VTUNE_POINTS):
            sim.emit(f"f_tuning_ghz_{code}_{index}", model.frequency(parameters, code, vtune) / 1e9)


if __name__ == "__main__":
    sim.command("model", main)
