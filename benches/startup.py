"""Start-up from noise after an enable edge, at the amplitude code that the trim picks."""

import sys

import numpy as np

from viecol import measure, procedure, sim, waveform

# Fixed noise seeds
STARTUP_NOISE_SEED = 5150
RUN_ON_NOISE_SEED = 5151
NOISE_STEP_PS = 20
ENABLE_NS = 2.0
STOP_NS = 26.0
FINAL_WINDOW_NS = (19.0, 26.0)

# A case that has not settled by STOP_NS runs once more, to RUN_ON_STOP_NS. The run-on keeps the
# case's seed and draws only its tail, so its first STOP_NS repeat the short run. Its window starts
# 7 ns after a t90 of 50 ns, so that a case as slow as the row allows has time to settle.
RUN_ON_STOP_NS = 66.0
RUN_ON_WINDOW_NS = (59.0, 66.0)

# Index 14 is 5.01 GHz
NOISE_SWEEP = "noise v(xvco.tankp, xvco.tankn) iseed_probe dec 20 1g 10g"
NOISE_INDEX = 14

# Loop gain sweep
TUNING_ENDS = (0.0, 1.2)
SWEEP = [(band, vtune) for band in procedure.BAND_CODES for vtune in TUNING_ENDS]

# A discharged loop filter starts at vtune 0. The swept tank with the least loop gain joins these at
# run time, since the band and tuning end that have it move with the corner and the varactor.
TANKS = [(0, 0.6), (15, 0.6), (15, 0.0)]

# Differential seed 20 dB down in common-mode runs
COMMON_MODE_SHARE = 0.1
MODES = ["differential", "common"]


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


def least_tank(gains):
    """The swept tank with the least loop gain, ties to the first label in sorted order."""
    labels = {tank_label(*tank): tank for tank in SWEEP if tank in gains}
    if not labels:
        raise waveform.MeasureError("no tank of the loop gain sweep was measured")
    label, _ = measure.smallest({label: gains[tank].gain for label, tank in labels.items()})
    return labels[label]


def pwl(values):
    points = " ".join(f"{index * NOISE_STEP_PS}p {value:.4e}" for index, value in enumerate(values))
    words = points.split()
    lines = [" ".join(words[start:start + 16]) for start in range(0, len(words), 16)]
    return "PWL(" + "\n+ ".join(lines) + ")"


def seed_samples(stop_ns):
    return int(round(stop_ns * 1000 / NOISE_STEP_PS)) + 1


def draw_seed(mode, rms, count, generator):
    """White seed currents of the given rms, one sample every NOISE_STEP_PS, differential first."""
    seed = {"differential": generator.normal(0.0, rms, count)}
    if mode == "common":
        seed["common"] = generator.normal(0.0, rms, count)
    return seed


def seed_lines(seed):
    if "common" not in seed:
        return [f"Iseed_diff xvco.tankp xvco.tankn {pwl(seed['differential'])}"]
    return [f"Iseed_diff xvco.tankp xvco.tankn {pwl(COMMON_MODE_SHARE * seed['differential'])}",
            f"Iseed_cm_p xvco.tankp 0 {pwl(seed['common'])}",
            f"Iseed_cm_n xvco.tankn 0 {pwl(seed['common'])}"]


def run_on_seed(seed, band, vtune, mode, rms):
    """The case's seed with a tail to RUN_ON_STOP_NS, drawn from a generator of the case's own."""
    generator = np.random.default_rng([RUN_ON_NOISE_SEED, band, round(vtune * 1000), MODES.index(mode)])
    extra = seed_samples(RUN_ON_STOP_NS) - seed_samples(STOP_NS)
    return {part: np.concatenate([values, generator.normal(0.0, rms, extra)]) for part, values in seed.items()}


def startup_run(signoff, code, band, vtune, seed, stop_ns, name):
    """One transient from the enable edge, its trace and the disabled emitter voltage."""
    deck = sim.Deck(f"Viecol start-up {name}", params={"amp": code, "band": band, "vtune": vtune, "en_start": 0,
                                                        "ten": f"{ENABLE_NS:g}n"},
                    lines=seed_lines(seed),
                    control=[f"tran 2p {stop_ns:g}n 0 2p", f"wrdata startup_{name}.txt v(outp) v(outn)",
                             f"meas tran emitter_off find v(xvco.xcore.emitp) at={ENABLE_NS / 2:g}n"])
    log = sim.run(deck, signoff, f"startup_{name}")
    trace = waveform.read_wrdata(signoff.folder / f"startup_{name}.txt")
    return trace, sim.measured(log, "emitter_off")


def settled(trace, window, label):
    """Whether measure.oscillation finds a steady oscillation in the window at the end of the run."""
    start, stop = window
    try:
        measure.oscillation(trace.time, waveform.differential(trace), start * 1e-9, stop * 1e-9)
    except waveform.MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return False
    return True


def main():
    signoff = sim.Signoff.from_environment()
    trimmed = procedure.tester_trim(signoff)
    code = trimmed.amplitude
    generator = np.random.default_rng(STARTUP_NOISE_SEED)
    bandwidth = 1.0 / (2 * NOISE_STEP_PS * 1e-12)

    # The trim reads band 8 once and then every amplitude code at its band, one kicked run each.
    transient_ns = sim.KICK_STOP_NS * (1 + len(trimmed.readings))

    # Run every case before failing, so the log holds every figure that can be read.
    gains, times, emitters, failures = {}, {}, {}, []
    for tank in SWEEP + [tank for tank in TANKS if tank not in SWEEP]:
        try:
            gains[tank] = loop_gain(signoff, code, *tank)
        except waveform.MeasureError as error:
            failures.append(f"loop gain {tank_label(*tank)}: {error}")

    try:
        least = least_tank(gains)
    except waveform.MeasureError as error:
        failures.append(str(error))
        least = None
    tanks = TANKS + ([least] if least is not None and least not in TANKS else [])
    densities = {tank: noise_density(signoff, code, *tank) for tank in tanks}

    run_on, unsettled = [], []
    for band, vtune, mode in [(band, vtune, mode) for band, vtune in tanks for mode in MODES]:
        label = case_label(band, vtune, mode)
        rms = densities[band, vtune] * np.sqrt(bandwidth)
        seed = draw_seed(mode, rms, seed_samples(STOP_NS), generator)
        trace, emitters[label] = startup_run(signoff, code, band, vtune, seed, STOP_NS, label)
        transient_ns += STOP_NS
        window = FINAL_WINDOW_NS

        if not settled(trace, window, label):
            print(f"{label}: running on to {RUN_ON_STOP_NS:g} ns", file=sys.stderr)
            seed = run_on_seed(seed, band, vtune, mode, rms)
            trace, _ = startup_run(signoff, code, band, vtune, seed, RUN_ON_STOP_NS, f"{label}_run_on")
            transient_ns += RUN_ON_STOP_NS
            window = RUN_ON_WINDOW_NS
            run_on.append(label)

            # A case still moving at the end of its run-on counts as started at that end, which fails the row.
            if not settled(trace, window, label):
                times[label] = RUN_ON_STOP_NS - ENABLE_NS
                print(f"{label}: not settled by {RUN_ON_STOP_NS:g} ns, counted as {times[label]:g} ns",
                      file=sys.stderr)
                unsettled.append(label)
                continue

        start, stop = window
        try:
            times[label] = measure.startup_time(trace.time, waveform.differential(trace), ENABLE_NS * 1e-9,
                                                (start * 1e-9, stop * 1e-9)) * 1e9
        except waveform.MeasureError as error:
            failures.append(f"{label}: {error}")

    sim.emit("band_code", trimmed.band)
    sim.emit("trim_code", code)
    sim.emit("emitter_disabled_mv", 1e3 * min(emitters.values()))
    for tank, found in gains.items():
        sim.emit(f"loop_gain_{tank_label(*tank)}", found.gain)
    if least is not None:
        sim.emit("loop_gain_least", gains[least].gain)
        sim.emit("least_band", least[0])
        sim.emit("least_vtune_mv", round(least[1] * 1000))
    for tank in tanks:
        label = tank_label(*tank)
        sim.emit(f"seed_{label}_pa_rthz", densities[tank] * 1e12)
        if tank in gains:
            sim.emit(f"resonance_{label}_ghz", gains[tank].frequency / 1e9)
    for label, value in times.items():
        sim.emit(f"t90_{label}_ns", value)
    sim.emit("run_on_cases", len(run_on))
    sim.emit("unsettled_cases", len(unsettled))
    sim.emit("transient_ns", transient_ns)
    if failures:
        raise waveform.MeasureError("; ".join(failures))

    worst, t90 = measure.largest(times)
    print(f"slowest start-up: {worst}", file=sys.stderr)
    sim.emit("t90_ns", t90)


if __name__ == "__main__":
    sim.command("startup", main)
