"""Trim at 27 C and 1.5 V, then swing and supply current at the corner in the trimmed band."""


from viecol import procedure, sim, waveform


def main():
    signoff = sim.Signoff.from_environment()
    trimmed = procedure.tester_trim(signoff)
    band, code = trimmed.band, trimmed.amplitude

    # Typical reuses the trim sweep, and the other corners run the trimmed codes alone
    if procedure.at_trim_conditions(signoff):
        corner = trimmed.readings
    else:
        corner = procedure.amplitude_sweep(signoff, "corner", at_trim=False, band=band, codes=[code])

    sim.emit("band_code", band)
    sim.emit("trim_code", code)
    sim.emit("reference_ghz", trimmed.reference_ghz)
    for each, reading in corner.items():
        if reading.swing is not None:
            sim.emit(f"swing_code{each}_mvpp", 1e3 * reading.swing)
        sim.emit(f"icc_code{each}_ma", reading.icc_ma)
        sim.emit(f"tank_code{each}_v", reading.tank)

    reading = corner[code]
    if reading.swing is None:
        raise waveform.MeasureError(f"the trimmed codes, band {band} and amplitude {code}, do not oscillate at "
                                    f"{signoff.corner}")
    sim.emit("swing_mvpp", 1e3 * reading.swing)
    sim.emit("icc_ma", reading.icc_ma)
    sim.emit("tank_v", reading.tank)


if __name__ == "__main__":
    sim.command("amplitude", main)
