"""Start-up from noise after an enable edge, at the amplitude code that the trim picks."""

import sys

import numpy as np

from viecol import measure, procedure, sim, waveform

# Fixed noise seed
STARTUP_NOISE_SEED = 5150
NOISE_STEP_PS = 20
ENABLE_NS = 2.0
STOP_NS = 26.0
FINAL_WINDOW_NS = (19.0, 26.0)

# Index 14 is 5.01 GHz
NOISE_SWEEP = "noise v(xvco.tankp, xvco.tankn) iseed_probe dec 20 1g 10g"
NOISE_INDEX = 14

# Band 15 at vtune 0 has the least loop gain, and a discharged loop filter starts there.
TANKS = [(0, 0.6), (15, 0.6), (15, 0.0)]

# Differential seed 20 dB down in common-mode runs
COMMON_MODE_SHARE = 0.1
MODES = ["differential", "common"]
CASES = [(band, vtune, mode) for band, vtune in TANKS for mode in MODES]


def tank_label(band, vtune):
    return f"b{band}_t{round(vtune * 1000)}"


def case_label(band, vtune, mode):
    return tank_label(band, vtune) + ("_cm" if mode == "common" else "")


def noise_density(signoff, amp, band, vtune):
    """Input-referred current noise across the tank at 5 GHz, with the core enabled."""
    label = tank_label(band, vtune)
    deck = sim.Deck("Viecol noise at the tank", params={"amp": amp, "band": band, "vtune": vtune},
                    lines=["Iseed_probe xvco.tankp xvco.tankn dc 0 ac 1"],
                    control=[NOISE_SWEEP, "setplot noise1", f"let density = inoise_spectrum[{NOISE_INDEX}]",
                             'echo "inoise_density = $&density"'])
    log = sim.run(deck, signoff, f"noise_{label}")
    density = sim.measured(log, "inoise_density")
    if not np.isfinite(density) or density <= 0:
        raise sim.SimulationError(f"noise density {density} A/rtHz is not usable")
    return density


def loop_gain(signoff, amp, band, vtune):
    """Small-signal loop gain from the tank's admittance with the core off and on."""
    label = tank_label(band, vtune)
    control = []
    for state in (0, 1):
        control += [f"alterparam en_start={state}", "reset", "ac lin 1201 3g 7g",
                    "let admittance = 1 / (v(xvco.tankp) - v(xvco.tankn))",
                    "let conductance = real(admittance)", "let susceptance = imag(admittance)",
                    f"wrdata loop_gain_{label}_{state}.txt conductance susceptance"]
    deck = sim.Deck("Viecol loop gain at the tank", params={"amp": amp, "band": band, "vtune": vtune, "en_start": 0},
                    lines=["Iprobe xvco.tankn xvco.tankp dc 0 ac 1"], control=control)
    sim.run(deck, signoff, f"loop_gain_{label}")
    off, on = (waveform.read_wrdata(signoff.folder / f"loop_gain_{label}_{state}.txt", scale="frequency")
               for state in (0, 1))
    if not np.array_equal(off["frequency"], on["frequency"]):
        raise waveform.MeasureError(f"loop gain {label}: the two sweeps have different frequencies")
    return measure.loop_gain(off["frequency"], off["conductance"] + 1j * off["susceptance"],
                             on["conductance"] + 1j * on["susceptance"])


def pwl(values):
    points = " ".join(f"{index * NOISE_STEP_PS}p {value:.4e}" for index, value in enumerate(values))
    words = points.split()
    lines = [" ".join(words[start:start + 16]) for start in range(0, len(words), 16)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def seed_lines(mode, rms, generator):
    """White seed current of the given rms, sampled every NOISE_STEP_PS."""
    count = int(STOP_NS * 1000 / NOISE_STEP_PS) + 1
    differential = generator.normal(0.0, rms, count)
    if mode == "differential":
        return [f"Iseed_diff xvco.tankp xvco.tankn {pwl(differential)}"]
    common = generator.normal(0.0, rms, count)
    return [f"Iseed_diff xvco.tankp xvco.tankn {pwl(COMMON_MODE_SHARE * differential)}",
            f"Iseed_cm_p xvco.tankp 0 {pwl(common)}",
            f"Iseed_cm_n xvco.tankn 0 {pwl(common)}"]


def main():
    signoff = sim.Signoff.from_environment()
    trimmed = procedure.tester_trim(signoff)
    code = trimmed.amplitude
    generator = np.random.default_rng(STARTUP_NOISE_SEED)
    bandwidth = 1.0 / (2 * NOISE_STEP_PS * 1e-12)

    densities = {tank: noise_density(signoff, code, *tank) for tank in TANKS}

    # Run every case before failing, so the log holds every figure that can be read.
    gains, times, emitters, failures = {}, {}, {}, []
    for tank in TANKS:
        try:
            gains[tank] = loop_gain(signoff, code, *tank)
        except waveform.MeasureError as error:
            failures.append(f"loop gain {tank_label(*tank)}: {error}")

    for band, vtune, mode in CASES:
        label = case_label(band, vtune, mode)
        rms = densities[band, vtune] * np.sqrt(bandwidth)
        deck = sim.Deck(f"Viecol start-up {label}", params={"amp": code, "band": band, "vtune": vtune, "en_start": 0,
                                                             "ten": f"{ENABLE_NS:g}n"},
                        lines=seed_lines(mode, rms, generator),
                        control=[f"tran 2p {STOP_NS:g}n 0 2p", f"wrdata startup_{label}.txt v(outp) v(outn)",
                                 f"meas tran emitter_off find v(xvco.xcore.emitp) at={ENABLE_NS / 2:g}n"])
        log = sim.run(deck, signoff, f"startup_{label}")
        emitters[label] = sim.measured(log, "emitter_off")
        trace = waveform.read_wrdata(signoff.folder / f"startup_{label}.txt")
        start, stop = FINAL_WINDOW_NS
        try:
            times[label] = measure.startup_time(trace.time, waveform.differential(trace), ENABLE_NS * 1e-9,
                                                (start * 1e-9, stop * 1e-9)) * 1e9
        except waveform.MeasureError as error:
            failures.append(f"{label}: {error}")

    sim.emit("band_code", trimmed.band)
    sim.emit("trim_code", code)
    sim.emit("emitter_disabled_mv", 1e3 * min(emitters.values()))
    for tank in TANKS:
        label = tank_label(*tank)
        sim.emit(f"seed_{label}_pa_rthz", densities[tank] * 1e12)
        if tank in gains:
            sim.emit(f"loop_gain_{label}", gains[tank].gain)
            sim.emit(f"resonance_{label}_ghz", gains[tank].frequency / 1e9)
    for label, value in times.items():
        sim.emit(f"t90_{label}_ns", value)
    if failures:
        raise waveform.MeasureError("; ".join(failures))

    worst, t90 = measure.largest(times)
    print(f"slowest start-up: {worst}", file=sys.stderr)
    sim.emit("t90_ns", t90)


if __name__ == "__main__":
    sim.command("startup", main)
