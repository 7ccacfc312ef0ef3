"""Amplitude trim at 27 C and 1.5 V, then swing and supply current at the corner."""


from viecol import procedure, sim, waveform


def main():
    signoff = sim.Signoff.from_environment()
    readings = procedure.amplitude_sweep(signoff, "trim", at_trim=True)
    code = procedure.amplitude_trim(readings)

    # Typical reuses the trim sweep, and the other corners run the trimmed code alone
    if procedure.at_trim_conditions(signoff):
        corner = readings
    else:
        corner = procedure.amplitude_sweep(signoff, "corner", at_trim=False, codes=[code])

    sim.emit("trim_code", code)
    for each, (each_swing, each_icc, each_tank, _) in corner.items():
        if each_swing is not None:
            sim.emit(f"swing_code{each}_mvpp", 1e3 * each_swing)
        sim.emit(f"icc_code{each}_ma", each_icc)
        sim.emit(f"tank_code{each}_v", each_tank)

    swing, icc_ma, tank, _ = corner[code]
    if swing is None:
        raise waveform.MeasureError(f"the trimmed amplitude code {code} does not oscillate at {signoff.corner}")
    sim.emit("swing_mvpp", 1e3 * swing)
    sim.emit("icc_ma", icc_ma)
    sim.emit("tank_v", tank)


if __name__ == "__main__":
    sim.command("amplitude", main)
