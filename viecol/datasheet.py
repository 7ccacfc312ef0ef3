"""Datasheet plots from the figures of one signoff run of signoff/viecol.toml."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from viecol import model  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
TEMPERATURES = {"tt": 27.0, "slow_cold": -40.0, "slow_hot": 105.0, "fast_cold": -40.0, "fast_hot": 105.0}
VTUNE_POINTS = (0.0, 0.3, 0.6, 0.9, 1.2)
BAND_CODES = range(16)
OFFSETS = [10 ** (4 + step / 10) for step in range(41)]
SIZE = (6.0, 4.0)
DPI = 80


class DatasheetError(Exception):
    pass


def printed(path):
    """Every 'name = number' line that a command bench printed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", text)}


def figure(values, name, where):
    if name not in values:
        raise DatasheetError(f"{where} printed no {name}")
    return values[name]


def tuning(run, output):
    values = printed(run / "spec" / "model" / "tt" / "command.log")
    fig, axes = plt.subplots(figsize=SIZE)
    for code in BAND_CODES:
        curve = [figure(values, f"f_tuning_ghz_{code}_{index}", "model at tt") for index in range(len(VTUNE_POINTS))]
        axes.plot(VTUNE_POINTS, curve, color="tab:blue", linewidth=1)

    # transient ends of each band at tt
    ends = printed(run / "spec" / "coverage" / "tt" / "post.log")
    for code in BAND_CODES:
        for vtune, end in ((0.0, "lo"), (1.2, "hi")):
            axes.plot(vtune, figure(ends, f"f_{code:02d}_{end}_ghz", "coverage at tt"), "o", color="tab:orange", markersize=3)

    # band edges at every corner, from the coverage transients
    labels = {"low": [], "high": []}
    for corner in CORNERS:
        ends = printed(run / "spec" / "coverage" / corner / "post.log")
        edges = {"low": figure(ends, "f_low_ghz", f"coverage at {corner}"),
                 "high": figure(ends, "f_high_ghz", f"coverage at {corner}")}
        axes.hlines(list(edges.values()), 0, 1.2, colors="gray", linestyles="dotted", linewidth=0.8)
        for side, value in edges.items():
            near = [label for label in labels[side] if abs(label[0] - value) < 0.03]
            if near:
                near[0][1].append(corner)
            else:
                labels[side].append((value, [corner]))
    for side, x, align in (("high", 1.21, "left"), ("low", -0.01, "right")):
        for value, names in labels[side]:
            axes.text(x, value, ", ".join(names), fontsize=6, va="center", ha=align)
    axes.axhspan(4.7, 5.3, color="tab:green", alpha=0.08)
    axes.set_xlim(-0.25, 1.45)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("16 band codes at tt: model (lines), extracted transients (dots);\n"
                   "dotted: band edges of each corner's transients", fontsize=8)
    fig.tight_layout()
    fig.savefig(output, dpi=DPI)
    plt.close(fig)


def phase_noise(run, output):
    """Leeson curve of the worst band code at tt and at the corner with the worst figure."""
    results = {corner: printed(run / "spec" / "model" / corner / "command.log") for corner in CORNERS}
    worst_corner = max(CORNERS, key=lambda corner: figure(results[corner], "pn_dbc", corner))
    fig, axes = plt.subplots(figsize=SIZE)
    for corner in dict.fromkeys(("tt", worst_corner)):
        values = results[corner]
        code = max(BAND_CODES, key=lambda each: figure(values, f"pn_dbc_{each}", corner))
        loss = figure(values, f"loss_ms_{code}", corner) * 1e-3
        prediction = model.Prediction(
            code=code, frequency=figure(values, f"f_model_ghz_{code}", corner) * 1e9, lossless_frequency=math.nan,
            base_voltage=math.nan, q=figure(values, f"q_{code}", corner), loss_conductance=loss,
            noise_factor=10 ** (figure(values, f"noise_factor_db_{code}", corner) / 10),
            flicker_corner=figure(values, f"flicker_corner_khz_band3_{code >> 3}", corner) * 1e3, amplitude=math.nan)
        amplitude = figure(values, f"amplitude_v_{code}", corner)
        pushing = figure(values, f"pushing_mhz_per_v_{code}", corner) * 1e6
        base_noise = figure(values, f"vb_noise_nv_band3_{code >> 3}", corner) * 1e-9
        leeson = [model.phase_noise(prediction, amplitude, TEMPERATURES[corner], offset) for offset in OFFSETS]
        # The noise at vb is known at 1 MHz only, so the FM term is drawn with that density at every offset.
        total = [model.power_sum(level, model.frequency_modulation(offset, pushing, base_noise))
                 for level, offset in zip(leeson, OFFSETS)]
        line, = axes.semilogx(OFFSETS, total, label=f"{corner}, band {code}, with FM")
        axes.semilogx(OFFSETS, leeson, color=line.get_color(), linestyle="dashed", linewidth=0.8,
                      label=f"{corner}, band {code}, Leeson term")
    axes.axhline(-106, color="tab:red", linestyle="dashed", linewidth=0.8)
    axes.axvline(1e6, color="gray", linestyle="dotted", linewidth=0.8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Leeson estimate with the FM of the bias noise (model), worst band code", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=DPI)
    plt.close(fig)


def amplitude(run, output):
    values = printed(run / "spec" / "amplitude" / "tt" / "command.log")
    codes = range(8)
    swing = [figure(values, f"swing_code{code}_mvpp", "amplitude bench at tt") for code in codes]
    current = [figure(values, f"icc_code{code}_ma", "amplitude bench at tt") for code in codes]
    fig, axes = plt.subplots(figsize=SIZE)
    axes.plot(codes, swing, "o-", color="tab:blue")
    axes.set_xlabel("amplitude code")
    axes.set_ylabel("buffer swing (mVpp differential)", color="tab:blue")
    other = axes.twinx()
    other.plot(codes, current, "s--", color="tab:orange")
    other.set_ylabel("vcc current (mA)", color="tab:orange")
    trimmed = int(figure(values, "trim_code", "amplitude bench at tt"))
    axes.axvline(trimmed, color="gray", linestyle="dotted", linewidth=0.8)
    band = int(figure(values, "band_code", "amplitude bench at tt"))
    axes.set_title(f"band {band}, mid tuning, tt: extracted core and bank", fontsize=9)
    fig.tight_layout()
    fig.savefig(output, dpi=DPI)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff's folder of the run, such as build/signoff/viecol")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    try:
        tuning(arguments.run, arguments.out / "tuning.png")
        phase_noise(arguments.run, arguments.out / "phase_noise.png")
        amplitude(arguments.run, arguments.out / "amplitude.png")
    except (DatasheetError, model.ModelError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
