import pytest

from viecol import datasheet, model

CORNERS = datasheet.CORNERS
VTUNE_POINTS = datasheet.VTUNE_POINTS
INDICES = range(len(VTUNE_POINTS))

# band code, tuning index and FM of vb at the worst phase noise of each corner, the worst of all at fast_cold
WORST = {"tt": (9, 4, -108.5), "slow_cold": (8, 4, -108.5), "slow_hot": (2, 0, -108.5), "fast_cold": (15, 3, -107.0),
         "fast_hot": (9, 4, -108.5)}


def model_figures(corner):
    """Figures of the model bench at one corner, with the worst phase noise where WORST puts it."""
    skew = CORNERS.index(corner)
    values = {}
    for code in datasheet.BAND_CODES:
        # falling gain along vtune, steeper in the upper bands
        curve = [5.4e9 - 50e6 * code - 10e6 * skew + (150e6 + 5e6 * code) * vtune - 60e6 * vtune ** 2
                 for vtune in VTUNE_POINTS]
        for index, (frequency, gain) in enumerate(zip(curve, model.tuning_gain(VTUNE_POINTS, curve))):
            values[f"f_tuning_ghz_{code}_{index}"] = frequency / 1e9
            values[f"tuning_gain_mhz_per_v_{code}_{index}"] = gain / 1e6
        values[f"tuning_gain_average_mhz_per_v_{code}"] = model.average_tuning_gain(VTUNE_POINTS, curve) / 1e6
        values[f"q_{code}"] = 7.0
        for index in INDICES:
            terms = {"pn_leeson_dbc": -114.0 - 0.1 * code + 0.2 * index - skew,
                     "pn_fm_vb_dbc": -112.0 - 0.3 * code - 0.1 * index,
                     "pn_fm_base_dbc": -121.0 - 0.2 * code,
                     "pn_fm_gate_dbc": -125.0 + 0.5 * index}
            if (code, index) == WORST[corner][:2]:
                terms["pn_fm_vb_dbc"] = WORST[corner][2]
            terms["pn_dbc"] = model.power_sum(*terms.values())
            for name, value in terms.items():
                values[f"{name}_{code}_{index}"] = value
    ratios = [model.tuning_gain_ratios(VTUNE_POINTS, [values[f"f_tuning_ghz_{code}_{index}"] for index in INDICES])
              for code in datasheet.BAND_CODES]
    values["tuning_gain_ratio_low"] = min(min(each.values()) for each in ratios)
    values["tuning_gain_ratio_high"] = max(max(each.values()) for each in ratios)
    for band3 in (0, 1):
        values[f"flicker_corner_khz_band3_{band3}"] = 40.0 + 10 * band3

    code, index, _ = WORST[corner]
    values["pn_band"] = code
    values["pn_vtune"] = VTUNE_POINTS[index]
    for name in datasheet.PN_TERMS:
        values[name] = values[f"{name}_{code}_{index}"]
    return values


def coverage_figures(corner):
    skew = CORNERS.index(corner)
    values = {}
    for code in datasheet.BAND_CODES:
        values[f"f_{code:02d}_lo_ghz"] = 5.39 - 0.05 * code - 0.01 * skew
        values[f"f_{code:02d}_hi_ghz"] = 5.50 - 0.045 * code - 0.01 * skew
    values["f_low_ghz"] = min(values.values())
    values["f_high_ghz"] = max(values.values())
    values["overlap_mhz"] = 12.0
    return values


def amplitude_figures():
    values = {"band_code": 8, "trim_code": 3}
    for code in range(8):
        values[f"swing_code{code}_mvpp"] = 300 + 40 * code
        values[f"icc_code{code}_ma"] = 4 + 0.4 * code
    return values


def write_log(path, values, drop=(), change=None):
    """A command log as the benches print it, with a line of prose among the figures."""
    values = values | (change or {})
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["worst at band 7"] + [f"{name} = {value:.6g}" for name, value in values.items() if name not in drop]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, corner="tt", drop=(), change=None):
    """A signoff run folder, with the figures in drop left out and those in change replaced at one corner."""
    spec = folder / "spec"
    for each in CORNERS:
        edits = {"drop": drop, "change": change} if each == corner else {}
        write_log(spec / "model" / each / "command.log", model_figures(each), **edits)
        write_log(spec / "coverage" / each / "post.log", coverage_figures(each))
    write_log(spec / "amplitude" / "tt" / "command.log", amplitude_figures())
    return folder


def test_printed_reads_name_value_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("pn_dbc = -107.5\nworst at band 7\nq_7 = 6.2\n")
    assert datasheet.printed(log) == {"pn_dbc": -107.5, "q_7": 6.2}


def test_missing_figure_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="printed no q_3"):
        datasheet.figure({"q_2": 6.0}, "q_3", "model at tt")


def test_missing_run_fails(tmp_path):
    assert datasheet.main([str(tmp_path / "no_run"), str(tmp_path / "out")]) == 1


def test_complete_run_draws_every_plot(tmp_path):
    run = write_run(tmp_path / "run")
    out = tmp_path / "out"
    assert datasheet.main([str(run), str(out)]) == 0
    for name in ("tuning.png", "phase_noise.png", "phase_noise_tuning.png", "amplitude.png"):
        assert (out / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n", name


def test_worst_phase_noise_is_the_printed_point(tmp_path):
    values = datasheet.printed(write_run(tmp_path / "run") / "spec" / "model" / "slow_hot" / "command.log")
    assert datasheet.worst_phase_noise(values, "model at slow_hot") == WORST["slow_hot"][:2]


# (plot, corner, figure left out)
MISSING = [
    ("tuning", "tt", "tuning_gain_mhz_per_v_5_2"),
    ("tuning", "tt", "tuning_gain_average_mhz_per_v_11"),
    ("tuning", "tt", "tuning_gain_ratio_low"),
    ("tuning", "tt", "tuning_gain_ratio_high"),
    ("phase_noise_tuning", "slow_hot", "pn_fm_gate_dbc_2_3"),
    ("phase_noise_tuning", "fast_cold", "pn_leeson_dbc_15_0"),
    ("phase_noise_tuning", "tt", "pn_fm_base_dbc_9_1"),
    ("phase_noise_tuning", "slow_cold", "pn_fm_vb_dbc"),
    ("phase_noise_tuning", "fast_hot", "pn_vtune"),
    ("phase_noise", "fast_cold", "pn_fm_base_dbc_15_3"),
    ("phase_noise", "tt", "pn_band"),
    ("phase_noise", "fast_cold", "pn_dbc_4_2"),
    ("phase_noise", "tt", "q_9"),
    ("phase_noise", "fast_cold", "flicker_corner_khz_band3_1"),
]


@pytest.mark.parametrize("plot, corner, name", MISSING)
def test_missing_gain_or_phase_noise_term_fails(tmp_path, plot, corner, name):
    run = write_run(tmp_path / "run", corner, drop=(name,))
    with pytest.raises(datasheet.DatasheetError, match=f"model at {corner} printed no {name}$"):
        getattr(datasheet, plot)(run, tmp_path / "plot.png")
    assert not (tmp_path / "plot.png").exists()


def test_missing_term_fails_the_command(tmp_path, capsys):
    run = write_run(tmp_path / "run", "slow_hot", drop=("pn_fm_gate_dbc_2_3",))
    assert datasheet.main([str(run), str(tmp_path / "out")]) == 1
    assert "model at slow_hot printed no pn_fm_gate_dbc_2_3" in capsys.readouterr().err


@pytest.mark.parametrize("plot, change, reason", [
    # a total without the FM of the gates
    ("phase_noise", {"pn_dbc": -108.0}, "printed pn_dbc = -108"),
    # a worst point that is not the worst
    ("phase_noise_tuning", {"pn_band": 3, "pn_vtune": 0.3}, "printed pn_dbc = "),
    ("phase_noise_tuning", {"pn_vtune": 0.45}, "none of the tuning points"),
    ("phase_noise_tuning", {"pn_band": 16}, "no band code"),
    ("tuning", {"tuning_gain_ratio_low": 0.1}, "printed tuning_gain_ratio_low = 0.1"),
    ("tuning", {"tuning_gain_average_mhz_per_v_4": 0.0}, "tuning_gain_average_mhz_per_v_4 = 0"),
])
def test_figures_that_disagree_fail(tmp_path, plot, change, reason):
    run = write_run(tmp_path / "run", "tt", change=change)
    with pytest.raises(datasheet.DatasheetError, match=reason):
        getattr(datasheet, plot)(run, tmp_path / "plot.png")
