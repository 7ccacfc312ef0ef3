"""Start-up from noise after an enable edge, at the amplitude code that the trim picks."""

import sys

import numpy as np

from viecol import measure, procedure, sim, waveform

# The seed noise is drawn once with this seed, so every run of the bench sees the same noise
STARTUP_NOISE_SEED = 5150
NOISE_STEP_PS = 10
ENABLE_NS = 2.0
STOP_NS = 75.0
FINAL_WINDOW_NS = (65.0, 75.0)

# Index 14 of a 20-per-decade sweep from 1 GHz is 5.01 GHz
NOISE_SWEEP = "noise v(xvco.tankp, xvco.tankn) iseed_probe dec 20 1g 10g"
NOISE_INDEX = 14

# Runs seeded mainly in common mode get a differential seed 20 dB below the common one
COMMON_MODE_SHARE = 0.1
CASES = [("b0", 0, "differential"), ("b15", 15, "differential"), ("b0_cm", 0, "common"), ("b15_cm", 15, "common")]


def noise_density(signoff, amp, band):
    """Input-referred current noise across the tank at 5 GHz, with the core enabled."""
    deck = sim.Deck("Viecol noise at the tank", params={"amp": amp, "band": band},
                    lines=["Iseed_probe xvco.tankp xvco.tankn dc 0 ac 1"],
                    control=[NOISE_SWEEP, "setplot noise1", f"let density = inoise_spectrum[{NOISE_INDEX}]",
                             'echo "inoise_density = $&density"'])
    log = sim.run(deck, signoff, f"noise_{band}")
    density = sim.measured(log, "inoise_density")
    if not np.isfinite(density) or density <= 0:
        raise sim.SimulationError(f"noise density {density} A/rtHz is not usable")
    return density


def loop_gain(signoff, amp, band):
    """Small-signal loop gain at the tank's resonance, from its impedance with the core off and on.

    With the core off the real part at resonance is the tank loss alone; with it on, the loss less the
    core's negative conductance. Their ratio gives the loop gain, which is above 1 where the on
    impedance turns negative.
    """
    control = []
    for state in (0, 1):
        control += [f"alterparam en_start={state}", "reset", "ac lin 1201 3g 7g",
                    "let z = v(xvco.tankp) - v(xvco.tankn)", "let phase = ph(z)", "let resistance = real(z)",
                    f"meas ac f_{state} when phase=0", f"meas ac r_{state} find resistance when phase=0"]
    deck = sim.Deck("Viecol loop gain at the tank", params={"amp": amp, "band": band, "en_start": 0},
                    lines=["Iprobe xvco.tankn xvco.tankp dc 0 ac 1"], control=control)
    log = sim.run(deck, signoff, f"loop_gain_{band}")
    off, on = sim.measured(log, "r_0"), sim.measured(log, "r_1")
    if off <= 0:
        raise sim.SimulationError(f"the disabled tank reads {off} ohm at resonance")
    return 1 - off / on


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
    code = procedure.amplitude_trim(procedure.amplitude_sweep(signoff, "trim", at_trim=True))
    generator = np.random.default_rng(STARTUP_NOISE_SEED)
    bandwidth = 1.0 / (2 * NOISE_STEP_PS * 1e-12)

    densities = {band: noise_density(signoff, code, band) for band in sorted({band for _, band, _ in CASES})}
    gains = {band: loop_gain(signoff, code, band) for band in densities}

    # Every case runs, so that the log holds the figures of those that start
    times, emitters, failures = {}, {}, []
    for label, band, mode in CASES:
        rms = densities[band] * np.sqrt(bandwidth)
        deck = sim.Deck(f"Viecol start-up {label}", params={"amp": code, "band": band, "en_start": 0, "ten": f"{ENABLE_NS:g}n"},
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

    sim.emit("trim_code", code)
    sim.emit("emitter_disabled_mv", 1e3 * min(emitters.values()))
    for band, density in densities.items():
        sim.emit(f"seed_b{band}_pa_rthz", density * 1e12)
        sim.emit(f"loop_gain_b{band}", gains[band])
    for label, value in times.items():
        sim.emit(f"t90_{label}_ns", value)
    if failures:
        raise waveform.MeasureError("; ".join(failures))

    worst, t90 = measure.largest(times)
    print(f"slowest start-up: {worst}", file=sys.stderr)
    sim.emit("t90_ns", t90)


if __name__ == "__main__":
    sim.command("startup", main)
