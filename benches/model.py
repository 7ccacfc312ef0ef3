"""Model of the VCO from block simulations at the corner, against transients of the whole circuit."""

import dataclasses
import math
import sys
from typing import NamedTuple

from viecol import characterise, measure, model, procedure, sim, trim, waveform

BAND_CODES = range(16)
VTUNE_POINTS = characterise.VTUNE_POINTS
MID_TUNING = characterise.MID_TUNING

# The pushing comes from kicked transients with vb lowered by this step, because the small-signal
# resonance of the model's core states moves 6 to 60 times as much with vb as the running
# oscillator does. In kicked runs of the extracted circuit at slow_hot band 7 and tt band 0 this
# backward difference read 2 to 3 % above the one centred on vb.
PUSHING_STEP_V = 0.01
# Pushed runs at three codes of each divider state, with a parabola through them for the others.
# Against runs at all 16 codes at tt and slow_hot it moved the sum of the two terms by 0.44 dB at
# most and the worst code not at all, though single FM terms at the knee moved by up to 4.5 dB.
PUSHING_CODES = ((0, 3, 7), (8, 11, 15))

# Tuning points whose gain the linearity budget compares with the band's average
LINEAR_SPAN_V = (0.2, 1.0)

# The band table is taken from the model at this corner
BAND_TABLE_CORNER = "tt"


class Running(NamedTuple):
    frequency: float
    amplitude: float
    stop_ns: float


def transients(signoff, amp, stops, name="model", push=0.0):
    """Frequency (Hz), tank amplitude per side (V) and stop (ns) of band codes at mid tuning, vb moved by push (V).

    stops gives each code the time of its first run. Returns the runs and their simulated time (ns).
    """
    passes = []

    def run(pending):
        deck = sim.Deck("Viecol model pushing" if push else "Viecol model comparison",
                        params={"amp": amp, "vtune": MID_TUNING}, lines=[sim.KICK])
        if push:
            deck.params["push"] = push
        for code, stop in pending.items():
            deck.control += [f"alterparam band={code}", "reset",
                             *sim.kick_transient(f"{name}_{code}.txt", stop_ns=stop, tank=True)]
        text = deck.text(signoff)
        if push:
            top = signoff.folder / "vco_pushed.spice"
            top.write_text(characterise.pushed_top(sim.TOP.read_text()))
            if text.count(f".include {sim.TOP}\n") != 1:
                raise sim.SimulationError(f"{name}: the deck does not include {sim.TOP} once")
            text = text.replace(f".include {sim.TOP}\n", f".include {top}\n")
        sim.run_text(text, signoff, name if not passes else f"{name}_again_{len(passes)}")
        passes.append(pending)
        return {code: waveform.read_wrdata(signoff.folder / f"{name}_{code}.txt") for code in pending}

    found, simulated = characterise.kicked_runs(run, stops, waveform.differential, "band code")
    return {code: Running(kicked.oscillation.frequency, procedure.tank_amplitude(kicked.trace, *kicked.window_ns),
                          kicked.window_ns[1])
            for code, kicked in found.items()}, simulated



def emit_terms(suffix, terms, vb_name="pn_fm_vb_dbc"):
    """The phase noise at one band code or point, with its Leeson term and each FM term."""
    sim.emit(f"pn_dbc_{suffix}", terms.total)
    sim.emit(f"pn_leeson_dbc_{suffix}", terms.leeson)
    sim.emit(f"{vb_name}_{suffix}", terms.vb)
    sim.emit(f"pn_fm_base_dbc_{suffix}", terms.bases)
    sim.emit(f"pn_fm_gate_dbc_{suffix}", terms.gates)

def main():
    signoff = sim.Signoff.from_environment()
    trimmed = procedure.tester_trim(signoff)
    amp = trimmed.amplitude
    parameters = characterise.characterise(signoff, amp)
    points = [(code, vtune) for code in BAND_CODES for vtune in VTUNE_POINTS]
    predicted = {point: model.predict(parameters, *point) for point in points}
    measured, measured_ns = transients(signoff, amp, {code: sim.KICK_STOP_NS for code in BAND_CODES})
    # Each pushed run starts at the time its code needed, so both read the same window.
    pushed_codes = [code for codes in PUSHING_CODES for code in codes]
    lowered, lowered_ns = transients(signoff, amp, {code: measured[code].stop_ns for code in pushed_codes},
                                     "pushed", push=-PUSHING_STEP_V)

    errors = {code: 100 * (predicted[code, MID_TUNING].frequency / measured[code].frequency - 1) for code in BAND_CODES}
    known = {band3: {code: model.pushing(measured[code].frequency, lowered[code].frequency, PUSHING_STEP_V)
                     for code in codes}
             for band3, codes in enumerate(PUSHING_CODES)}

    pushing, gains, noise = {}, {}, {}
    for code, vtune in points:
        band3 = code >> 3
        found = predicted[code, vtune]
        state = {other: predicted[other, MID_TUNING].frequency for other in BAND_CODES if other >> 3 == band3}
        pushing[code, vtune] = model.pushing_at(known[band3], model.equivalent_code(found.frequency, state))
        gains[code, vtune] = tuple(model.bias_node_gain(parameters, code, vtune, node) for node in model.BIAS_NODES)
        # The tank amplitude is measured at mid tuning only, so other points scale it by the model's.
        amplitude = measured[code].amplitude * found.amplitude / predicted[code, MID_TUNING].amplitude
        noise[code, vtune] = model.phase_noise_terms(found, amplitude, signoff.temp, pushing[code, vtune],
                                                     gains[code, vtune], model.node_noise(parameters, code))
    # Loss by block from the transients' netlist, whose varactor loss is the RF model's gate
    # offset fitted as a series resistor
    budget = {code: model.loss_budget(parameters, code, MID_TUNING, predicted[code, MID_TUNING].frequency)
              for code in BAND_CODES}
    budget_errors = {code: 100 * (sum(budget[code].values()) / predicted[code, MID_TUNING].loss_conductance - 1)
                     for code in BAND_CODES}

    worst_error_code, worst_error = measure.largest_magnitude(errors)
    worst = max(points, key=lambda point: noise[point].total)
    closest = min(points, key=lambda point: noise[point].leeson - noise[point].vb)
    closest_gate = min(points, key=lambda point: noise[point].leeson - noise[point].gates)
    print(f"worst frequency error at band {worst_error_code}, worst phase noise at band {worst[0]} and "
          f"vtune {worst[1]:g} V, FM of vb closest to Leeson's at band {closest[0]} and vtune {closest[1]:g} V, "
          f"FM of the gates closest at band {closest_gate[0]} and vtune {closest_gate[1]:g} V", file=sys.stderr)

    sim.emit("pn_dbc", noise[worst].total)
    sim.emit("pn_band", worst[0])
    sim.emit("pn_vtune", worst[1])
    sim.emit("pn_leeson_dbc", noise[worst].leeson)
    sim.emit("pn_fm_vb_dbc", noise[worst].vb)
    sim.emit("pn_fm_base_dbc", noise[worst].bases)
    sim.emit("pn_fm_gate_dbc", noise[worst].gates)
    sim.emit("freq_error_pct", abs(worst_error))
    sim.emit("amp_code", amp)
    sim.emit("fm_under_leeson_db", noise[closest].leeson - noise[closest].vb)
    sim.emit("fm_gate_under_leeson_db", noise[closest_gate].leeson - noise[closest_gate].gates)
    sim.emit("loss_budget_error_pct", measure.largest_magnitude(budget_errors)[1])

    for band3 in (0, 1):
        found = model.node_noise(parameters, 8 * band3)
        sim.emit(f"vb_noise_nv_band3_{band3}", found.vb * 1e9)
        sim.emit(f"vmid_noise_nv_band3_{band3}", found.vmid * 1e9)
        sim.emit(f"vhigh_noise_nv_band3_{band3}", found.vhigh * 1e9)
        sim.emit(f"vmid_vhigh_correlation_band3_{band3}", found.cross() / (found.vmid * found.vhigh))
        sides = {"base": (found.base, found.vb), "gate_low": (found.gate_low, found.vmid),
                 "gate_high": (found.gate_high, found.vhigh)}
        for node, (pair, common) in sides.items():
            for side, total in zip("pn", pair):
                sim.emit(f"{node}_{side}_noise_nv_band3_{band3}", total * 1e9)
                sim.emit(f"{node}_{side}_own_noise_nv_band3_{band3}", model.own_noise(total, common) * 1e9)

    for code in BAND_CODES:
        found = predicted[code, MID_TUNING]
        terms = noise[code, MID_TUNING]
        sim.emit(f"f_model_ghz_{code}", found.frequency / 1e9)
        sim.emit(f"f_transient_ghz_{code}", measured[code].frequency / 1e9)
        sim.emit(f"f_lossless_ghz_{code}", found.lossless_frequency / 1e9)
        sim.emit(f"error_pct_{code}", errors[code])
        # pn_fm_dbc keeps its earlier name for the FM of vb at mid tuning
        emit_terms(f"{code}", terms, vb_name="pn_fm_dbc")
        sim.emit(f"pushing_mhz_per_v_{code}", pushing[code, MID_TUNING] / 1e6)
        sim.emit(f"q_{code}", found.q)
        sim.emit(f"noise_factor_db_{code}", 10 * math.log10(found.noise_factor))
        sim.emit(f"loss_ms_{code}", 1e3 * found.loss_conductance)
        for block in model.LOSS_BLOCKS:
            sim.emit(f"loss_{block}_ms_{code}", 1e3 * budget[code][block])
        sim.emit(f"loss_sum_ms_{code}", 1e3 * sum(budget[code].values()))
        sim.emit(f"amplitude_v_{code}", measured[code].amplitude)
        sim.emit(f"amplitude_model_v_{code}", found.amplitude)
        sim.emit(f"transient_stop_ns_{code}", measured[code].stop_ns)
        for index, vtune in enumerate(VTUNE_POINTS):
            terms = noise[code, vtune]
            emit_terms(f"{code}_{index}", terms)
            sim.emit(f"pushing_mhz_per_v_{code}_{index}", pushing[code, vtune] / 1e6)
            for node, gain in zip(model.BIAS_NODES, gains[code, vtune]):
                sim.emit(f"gain_{node}_mhz_per_v_{code}_{index}", gain / 1e6)
    for band3 in (0, 1):
        sim.emit(f"flicker_corner_khz_band3_{band3}", parameters.flicker_corner[band3] / 1e3)

    # Band 8 at the reading's amplitude code, for the tester's band table. The running core's
    # large-signal capacitance moves with the tail current, so we read it again at that code.
    reading_ns = 0.0
    if signoff.corner == BAND_TABLE_CORNER:
        band3 = trim.REFERENCE_BAND >> 3
        reading_core = parameters.large_signal[band3]
        if amp != trim.RESET_AMPLITUDE_CODE:
            reading_core, reading_ns = characterise.core_large_signal(
                signoff, band3, trim.RESET_AMPLITUDE_CODE, parameters.core[band3], parameters.load, parameters.coil)
        at_reading = dataclasses.replace(parameters, large_signal=parameters.large_signal | {band3: reading_core})
        sim.emit("f_reading_model_ghz", model.frequency(at_reading, trim.REFERENCE_BAND, MID_TUNING) / 1e9)

    # tuning curves for the datasheet, and their gain, from the model alone
    ratios = {}
    for code in BAND_CODES:
        curve = [model.frequency(parameters, code, vtune) for vtune in VTUNE_POINTS]
        for index, (frequency, gain) in enumerate(zip(curve, model.tuning_gain(VTUNE_POINTS, curve))):
            sim.emit(f"f_tuning_ghz_{code}_{index}", frequency / 1e9)
            sim.emit(f"tuning_gain_mhz_per_v_{code}_{index}", gain / 1e6)
        sim.emit(f"tuning_gain_average_mhz_per_v_{code}", model.average_tuning_gain(VTUNE_POINTS, curve) / 1e6)
        for vtune, ratio in model.tuning_gain_ratios(VTUNE_POINTS, curve, LINEAR_SPAN_V).items():
            ratios[f"band {code} at {vtune:g} V"] = ratio
    lowest, ratio_low = measure.smallest(ratios)
    highest, ratio_high = measure.largest(ratios)
    print(f"tuning gain over its average lowest at {lowest}, highest at {highest}", file=sys.stderr)
    sim.emit("tuning_gain_ratio_low", ratio_low)
    sim.emit("tuning_gain_ratio_high", ratio_high)

    # The tester's trim reads band 8 once and then each amplitude code, every run as long as a kick's.
    trim_ns = (1 + len(trimmed.readings)) * sim.KICK_STOP_NS
    sim.emit("transient_ns", trim_ns + parameters.transient_ns + measured_ns + lowered_ns + reading_ns)


if __name__ == "__main__":
    sim.command("model", main)
