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
VTUNE_POINTS = (0.0, 0.3, 0.6, 0.9, 1.2)
BAND_CODES = range(16)
OFFSETS = [10 ** (4 + step / 10) for step in range(41)]
SIZE = (6.0, 4.0)
DPI = 80

# Tuning gain over its band's average. The span must match LINEAR_SPAN_V in benches/model.py,
# which prints tuning_gain_ratio_low and tuning_gain_ratio_high over it.
GAIN_SPAN_V = (0.2, 1.0)
GAIN_RATIO_BUDGET = (0.4, 2.5)
PN_LIMIT_DBC = -106

# Printed figures carry six digits, so a sum or ratio of them may miss the printed one by this much
PN_TOLERANCE_DB = 0.01
RATIO_TOLERANCE = 1e-3

# phase noise at 1 MHz by printed name, and its legend labels
PN_TERMS = {
    "pn_dbc": "total",
    "pn_leeson_dbc": "Leeson term",
    "pn_fm_vb_dbc": "FM of vb",
    "pn_fm_base_dbc": "FM of the bases",
    "pn_fm_gate_dbc": "FM of the varactor gates",
}
PN_COLORS = {"pn_dbc": "black", "pn_leeson_dbc": "tab:blue", "pn_fm_vb_dbc": "tab:orange",
             "pn_fm_base_dbc": "tab:green", "pn_fm_gate_dbc": "tab:purple"}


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


def model_figures(run, corner):
    return printed(run / "spec" / "model" / corner / "command.log")


def tuning_index(values, where):
    """Index in VTUNE_POINTS of the printed pn_vtune."""
    vtune = figure(values, "pn_vtune", where)
    for index, point in enumerate(VTUNE_POINTS):
        if abs(vtune - point) < 1e-6:
            return index
    raise DatasheetError(f"{where} printed pn_vtune = {vtune:g}, which is none of the tuning points "
                         f"{', '.join(f'{point:g}' for point in VTUNE_POINTS)} V")


def band_code(values, where):
    code = figure(values, "pn_band", where)
    if code not in BAND_CODES:
        raise DatasheetError(f"{where} printed pn_band = {code:g}, which is no band code")
    return int(code)


def agree(found, expected, tolerance, what, where):
    if not abs(found - expected) <= tolerance:
        raise DatasheetError(f"{where} printed {what} = {found:g}, but its other figures give {expected:g}")


def worst_phase_noise(values, where):
    """Band code and tuning index of pn_dbc, checked against the terms printed at every point."""
    code, index = band_code(values, where), tuning_index(values, where)
    worst = figure(values, "pn_dbc", where)
    for name in PN_TERMS:
        agree(figure(values, name, where), figure(values, f"{name}_{code}_{index}", where), PN_TOLERANCE_DB,
              name, where)
    terms = [figure(values, name, where) for name in PN_TERMS if name != "pn_dbc"]
    agree(worst, model.power_sum(*terms), PN_TOLERANCE_DB, "pn_dbc", where)
    every = max(figure(values, f"pn_dbc_{each}_{point}", where)
                for each in BAND_CODES for point in range(len(VTUNE_POINTS)))
    agree(worst, every, PN_TOLERANCE_DB, "pn_dbc", where)
    return code, index


def gain_margin(ratios):
    """Smallest log distance of a band's gain ratios from the budget's edges, negative outside it."""
    low, high = GAIN_RATIO_BUDGET
    if min(ratios) <= 0:
        return -math.inf
    return min(min(math.log(ratio / low), math.log(high / ratio)) for ratio in ratios)


def tuning(run, output):
    values = model_figures(run, "tt")
    indices = range(len(VTUNE_POINTS))
    curves = {code: [figure(values, f"f_tuning_ghz_{code}_{index}", "model at tt") for index in indices]
              for code in BAND_CODES}
    ends = printed(run / "spec" / "coverage" / "tt" / "post.log")
    dots = [(vtune, figure(ends, f"f_{code:02d}_{end}_ghz", "coverage at tt"))
            for code in BAND_CODES for vtune, end in ((0.0, "lo"), (1.2, "hi"))]

    # band edges at every corner, from the coverage transients
    edges, labels = [], {"low": [], "high": []}
    for corner in CORNERS:
        found = printed(run / "spec" / "coverage" / corner / "post.log")
        for side in labels:
            value = figure(found, f"f_{side}_ghz", f"coverage at {corner}")
            edges.append(value)
            near = [label for label in labels[side] if abs(label[0] - value) < 0.03]
            if near:
                near[0][1].append(corner)
            else:
                labels[side].append((value, [corner]))

    # tuning gain of every band against the budget
    gains, averages, ratios = {}, {}, {}
    for code in BAND_CODES:
        gains[code] = [figure(values, f"tuning_gain_mhz_per_v_{code}_{index}", "model at tt") for index in indices]
        averages[code] = figure(values, f"tuning_gain_average_mhz_per_v_{code}", "model at tt")
        if averages[code] == 0:
            raise DatasheetError(f"model at tt printed tuning_gain_average_mhz_per_v_{code} = 0")
        ratios[code] = [gain / averages[code] for vtune, gain in zip(VTUNE_POINTS, gains[code])
                        if GAIN_SPAN_V[0] <= vtune <= GAIN_SPAN_V[1]]
    every = [ratio for each in ratios.values() for ratio in each]
    for name, expected in (("tuning_gain_ratio_low", min(every)), ("tuning_gain_ratio_high", max(every))):
        agree(figure(values, name, "model at tt"), expected, RATIO_TOLERANCE, name, "model at tt")
    worst = min(BAND_CODES, key=lambda code: gain_margin(ratios[code]))
    low, high = (ratio * averages[worst] for ratio in GAIN_RATIO_BUDGET)

    fig, (axes, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": (3, 2)})
    for curve in curves.values():
        axes.plot(VTUNE_POINTS, curve, color="tab:blue", linewidth=1)
    for vtune, frequency in dots:
        axes.plot(vtune, frequency, "o", color="tab:orange", markersize=3)
    axes.hlines(edges, 0, 1.2, colors="gray", linestyles="dotted", linewidth=0.8)
    for side, x, align in (("high", 1.21, "left"), ("low", -0.01, "right")):
        for value, names in labels[side]:
            axes.text(x, value, ", ".join(names), fontsize=6, va="center", ha=align)
    axes.axhspan(4.7, 5.3, color="tab:green", alpha=0.08)
    axes.set_xlim(-0.25, 1.45)
    axes.set_ylabel("frequency (GHz)", fontsize=8)
    axes.set_title("16 band codes at tt: model (lines), transients of the extracted core and bank (dots);\n"
                   "dotted: band edges of each corner's transients", fontsize=8)

    for code in BAND_CODES:
        if code != worst:
            lower.plot(VTUNE_POINTS, gains[code], color="tab:blue", linewidth=0.8, alpha=0.6)
    lower.plot(VTUNE_POINTS, gains[worst], "o-", color="tab:red", linewidth=1.2, markersize=3,
               label=f"band {worst}, nearest its budget")
    lower.fill_between(GAIN_SPAN_V, low, high, color="tab:red", alpha=0.12,
                       label=f"{GAIN_RATIO_BUDGET[0]:g} to {GAIN_RATIO_BUDGET[1]:g} times its average, "
                             f"{GAIN_SPAN_V[0]:g} to {GAIN_SPAN_V[1]:g} V")
    lower.axhline(averages[worst], color="tab:red", linestyle="dotted", linewidth=0.8)
    lower.set_ylim(*((0, None) if averages[worst] > 0 else (None, 0)))
    lower.set_xlabel("vtune (V)", fontsize=8)
    lower.set_ylabel("model gain (MHz/V)", fontsize=8)
    lower.legend(fontsize=6, ncol=2, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False,
                 borderaxespad=0.1)
    for each in (axes, lower):
        each.tick_params(labelsize=7)
    fig.tight_layout(pad=0.4)
    fig.savefig(output, dpi=DPI)
    plt.close(fig)


def phase_noise(run, output):
    """Offset curves at the worst band code and tuning voltage at tt and at the corner with the worst figure."""
    results = {corner: model_figures(run, corner) for corner in CORNERS}
    worst_corner = max(CORNERS, key=lambda corner: figure(results[corner], "pn_dbc", f"model at {corner}"))
    curves = []
    for corner in dict.fromkeys(("tt", worst_corner)):
        values, where = results[corner], f"model at {corner}"
        code, index = worst_phase_noise(values, where)
        terms = {name: figure(values, name, where) for name in PN_TERMS}

        # The bench prints Q at mid tuning only, so the Leeson term takes its shape from that Q and
        # its level at 1 MHz from the tuning point. The noise factor, power and temperature cancel.
        frequency = figure(values, f"f_tuning_ghz_{code}_{index}", where) * 1e9
        q = figure(values, f"q_{code}", where)
        flicker = figure(values, f"flicker_corner_khz_band3_{code >> 3}", where) * 1e3

        def shape(offset):
            return (model.leeson(offset, frequency, q, 1.0, 1.0, 27.0, flicker)
                    - model.leeson(model.OFFSET_HZ, frequency, q, 1.0, 1.0, 27.0, flicker))

        leeson = [terms["pn_leeson_dbc"] + shape(offset) for offset in OFFSETS]
        # The node noise is known at 1 MHz only, so each FM term is drawn with that density at every offset.
        modulation = [[terms[name] + 20 * math.log10(model.OFFSET_HZ / offset) for offset in OFFSETS]
                      for name in ("pn_fm_vb_dbc", "pn_fm_base_dbc", "pn_fm_gate_dbc")]
        total = [model.power_sum(*levels) for levels in zip(leeson, *modulation)]
        curves.append((f"{corner}, band {code}, vtune {VTUNE_POINTS[index]:g} V", total, leeson, terms["pn_dbc"]))

    fig, axes = plt.subplots(figsize=SIZE)
    for label, total, leeson, worst in curves:
        line, = axes.semilogx(OFFSETS, total, label=f"{label}, Leeson and every FM term")
        axes.semilogx(OFFSETS, leeson, color=line.get_color(), linestyle="dashed", linewidth=0.8,
                      label=f"{label}, Leeson term")
        axes.plot(model.OFFSET_HZ, worst, "o", color=line.get_color(), markersize=4)
    axes.axhline(PN_LIMIT_DBC, color="tab:red", linestyle="dashed", linewidth=0.8)
    axes.axvline(model.OFFSET_HZ, color="gray", linestyle="dotted", linewidth=0.8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Leeson estimate (model) with the FM of vb, the bases and the varactor gates,\n"
                   "worst band code and tuning voltage; dots: pn_dbc at 1 MHz", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(output, dpi=DPI)
    plt.close(fig)


def phase_noise_tuning(run, output):
    """Terms at 1 MHz against vtune in the worst band code of each corner."""
    panels = []
    for corner in CORNERS:
        values, where = model_figures(run, corner), f"model at {corner}"
        code, index = worst_phase_noise(values, where)
        curves = {name: [figure(values, f"{name}_{code}_{point}", where) for point in range(len(VTUNE_POINTS))]
                  for name in PN_TERMS}
        panels.append((corner, code, VTUNE_POINTS[index], figure(values, "pn_dbc", where), curves))

    fig, grid = plt.subplots(2, 3, sharex=True, sharey=True, figsize=SIZE)
    for axes, (corner, code, vtune, worst, curves) in zip(grid.flat, panels):
        for name, curve in curves.items():
            total = name == "pn_dbc"
            axes.plot(VTUNE_POINTS, curve, color=PN_COLORS[name], label=PN_TERMS[name],
                      linewidth=1.4 if total else 0.9, linestyle="solid" if total else "dashed")
        axes.plot(vtune, worst, "o", color="black", markersize=4, fillstyle="none")
        axes.axhline(PN_LIMIT_DBC, color="tab:red", linewidth=0.8)
        axes.set_title(f"{corner}, band {code}", fontsize=7)
        axes.set_xticks(VTUNE_POINTS[::2])
        axes.tick_params(labelsize=6)
        axes.grid(True, linewidth=0.3)
    for axes in grid[1]:
        axes.set_xlabel("vtune (V)", fontsize=7)
    for axes in grid[:, 0]:
        axes.set_ylabel("dBc/Hz at 1 MHz", fontsize=7)

    # the sixth panel holds the legend
    legend = grid.flat[len(panels)]
    legend.axis("off")
    handles, names = grid.flat[0].get_legend_handles_labels()
    legend.legend(handles + [plt.Line2D([], [], color="tab:red", linewidth=0.8)],
                  names + [f"limit, {PN_LIMIT_DBC} dBc/Hz"], fontsize=6, loc="center")
    grid.flat[len(panels) - 3].tick_params(labelbottom=True)
    fig.suptitle("Leeson estimate (model) and its FM terms, worst band code of each corner; "
                 "ring: pn_dbc", fontsize=8)
    fig.tight_layout(pad=0.4)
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
        phase_noise_tuning(arguments.run, arguments.out / "phase_noise_tuning.png")
        amplitude(arguments.run, arguments.out / "amplitude.png")
    except (DatasheetError, model.ModelError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
