import math

import numpy as np
import pytest

from viecol import measure
from viecol.measure import (
    MeasureError,
    band_overlap,
    find_cycles,
    largest,
    largest_magnitude,
    loop_gain,
    oscillation,
    smallest,
    startup_time,
)
from viecol.waveform import differential, read_wrdata

NS = 1e-9
GHZ = 1e9


# signals

def uneven_time(stop, seed=1, shortest=4e-12, longest=12e-12):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def sine(time, frequency, vpp, phase=0.3):
    return vpp / 2 * np.sin(2 * np.pi * frequency * time + phase)


def write_wrdata(path, columns):
    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    names = list(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns.values()):
        lines.append("".join(f" {value:.8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_buffer(path, time, signal, common=0.9):
    return write_wrdata(
        path, {"time": time, "v(outp)": common + signal / 2, "v(outn)": common - signal / 2}
    )


def logistic_startup(time, enable, tau, final_vpp, frequency, seed_ratio=1e-4):
    """Growth from a seed with time constant tau, saturating at final_vpp."""
    k = 1 / seed_ratio - 1
    elapsed = np.maximum(time - enable, 0)
    envelope = final_vpp / (1 + k * np.exp(-elapsed / tau))
    return sine(time, frequency, 1.0) * envelope


# reading

NGSPICE_TEXT = """\
 time            v(outp)         v(outn)        
 0.00000000e+00  9.00000000e-01  9.00000000e-01 
 1.00000000e-13  9.00628317e-01  8.99371683e-01 
 2.00000000e-13  9.01256629e-01  8.98743371e-01 
 4.00000000e-13  9.02513208e-01  8.97486792e-01 
"""


def test_reads_ngspice_table(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(NGSPICE_TEXT)
    waveform = read_wrdata(path)
    assert waveform.names == ["time", "v(outp)", "v(outn)"]
    assert waveform.time[-1] == pytest.approx(4e-13)
    assert waveform["V(OUTP)"][1] == pytest.approx(0.900628317)
    assert differential(waveform)[3] == pytest.approx(0.902513208 - 0.897486792)


def test_differential_is_plus_less_minus(tmp_path):
    path = write_wrdata(
        tmp_path / "run.txt",
        {"time": [0, 1e-12, 2e-12], "v(outp)": [1.0, 1.1, 1.2], "v(outn)": [0.7, 0.7, 0.7]},
    )
    waveform = read_wrdata(path)
    assert differential(waveform) == pytest.approx([0.3, 0.4, 0.5])
    assert differential(waveform, "v(outn)", "v(outp)") == pytest.approx([-0.3, -0.4, -0.5])


@pytest.mark.parametrize(
    "text, reason",
    [
        ("", "empty"),
        (" 0.0 1.0 2.0\n 1.0 1.0 2.0\n", "column names"),
        (" time v(outp) time v(outn)\n 0 1 0 1\n", "wr_singlescale"),
        (" v(outp) time\n 0 1\n 1 2\n 2 3\n", "not time"),
        (" time v(outp)\n 0 1\n 1e-12 1.1\n 2e-12 abc\n", r":4: not a number"),
        (" time v(outp)\n 0 1\n 1e-12 1.1\n 2e-12\n", r":4: 1 fields"),
        (" time v(outp)\n 0 1\n 1e-12 nan\n 2e-12 1\n", "non-finite"),
        (" time v(outp)\n 0 1\n 1e-12 1.1\n", "2 points"),
        (" time v(outp)\n 0 1\n 2e-12 1.1\n 2e-12 1.2\n", "2 distinct points"),
        (" time v(outp)\n 0 1\n 2e-12 1.1\n 1e-12 1.2\n 3e-12 1.3\n", r":4: time .* goes back"),
    ],
)
def test_garbled_table_fails(tmp_path, text, reason):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_wrdata(path)


def test_repeated_time_point_keeps_the_later_sample(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(outp)\n 0 1\n 2e-12 1.1\n 2e-12 1.2\n 3e-12 1.3\n")
    waveform = read_wrdata(path)
    assert list(waveform.time) == pytest.approx([0, 2e-12, 3e-12])
    assert list(waveform["v(outp)"]) == pytest.approx([1.0, 1.2, 1.3])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(NGSPICE_TEXT)
    with pytest.raises(MeasureError, match=r"no column 'v\(tankp\)'"):
        differential(read_wrdata(path), "v(tankp)", "v(tankn)")


# oscillation

@pytest.mark.parametrize(
    "frequency, vpp", [(5.00 * GHZ, 0.8), (4.70 * GHZ, 0.8), (4.40 * GHZ, 1.5), (5.80 * GHZ, 0.35)]
)
def test_oscillation_known_sine(frequency, vpp):
    time = uneven_time(20 * NS)
    signal = 0.05 + sine(time, frequency, vpp)
    result = oscillation(time, signal, 5 * NS, 15 * NS)
    assert result.frequency == pytest.approx(frequency, rel=1e-3)
    assert result.swing == pytest.approx(vpp, rel=1e-2)
    assert abs(result.envelope_change) < 1e-3
    assert result.cycles >= 43


def test_4p7_ghz_does_not_read_5():
    time = uneven_time(20 * NS)
    result = oscillation(time, sine(time, 4.7 * GHZ, 0.8), 5 * NS, 15 * NS)
    assert result.frequency != pytest.approx(5.0 * GHZ, rel=1e-2)


def test_sign_does_not_change_figures():
    time = uneven_time(20 * NS)
    signal = sine(time, 5 * GHZ, 0.8)
    plus = oscillation(time, signal, 5 * NS, 15 * NS)
    minus = oscillation(time, -signal, 5 * NS, 15 * NS)
    assert minus.frequency == pytest.approx(plus.frequency, rel=1e-4)
    assert minus.swing == pytest.approx(plus.swing, rel=1e-3)


def test_cycles_start_on_rising_edges():
    time = uneven_time(10 * NS)
    period = 1 / (5 * GHZ)
    cycles = find_cycles(time, sine(time, 5 * GHZ, 0.8, phase=0.0), 1 * NS, 9 * NS)
    phase = (cycles.edges / period + 0.5) % 1 - 0.5
    assert np.all(np.abs(phase) < 1e-3)


def test_ripple_adds_no_cycle():
    # the ripple alone is steeper than the sine at its crossing
    time = uneven_time(20 * NS, shortest=1e-12, longest=3e-12)
    signal = sine(time, 5 * GHZ, 0.8) + 0.06 * np.sin(2 * np.pi * 50 * GHZ * time)
    result = oscillation(time, signal, 5 * NS, 15 * NS)
    assert result.frequency == pytest.approx(5 * GHZ, rel=1e-3)


def test_decaying_sine_fails():
    # 10 % down over the window, a tank ringing down from its initial conditions
    time = uneven_time(20 * NS)
    envelope = np.exp(math.log(0.9) * (time - 5 * NS) / (10 * NS))
    with pytest.raises(MeasureError, match="not steady, decays"):
        oscillation(time, sine(time, 5 * GHZ, 0.8) * envelope, 5 * NS, 15 * NS)


def test_growing_sine_fails():
    time = uneven_time(20 * NS)
    envelope = np.exp(math.log(1.1) * (time - 5 * NS) / (10 * NS))
    with pytest.raises(MeasureError, match="not steady, grows"):
        oscillation(time, sine(time, 5 * GHZ, 0.8) * envelope, 5 * NS, 15 * NS)


def test_200_mvpp_fails():
    time = uneven_time(20 * NS)
    with pytest.raises(MeasureError, match="swing 200.0 mVpp, at least 300"):
        oscillation(time, sine(time, 5 * GHZ, 0.2), 5 * NS, 15 * NS)


def test_too_few_cycles_fail():
    time = uneven_time(20 * NS)
    with pytest.raises(MeasureError, match="whole cycles, at least 20"):
        oscillation(time, sine(time, 5 * GHZ, 0.8), 5 * NS, 8 * NS)


def test_flat_signal_fails():
    time = uneven_time(20 * NS)
    with pytest.raises(MeasureError, match="no whole cycle"):
        oscillation(time, np.full_like(time, 0.9), 5 * NS, 15 * NS)


def test_coarse_sampling_fails():
    time = uneven_time(20 * NS, shortest=35e-12, longest=45e-12)
    with pytest.raises(MeasureError, match="too coarsely"):
        oscillation(time, sine(time, 5 * GHZ, 0.8), 5 * NS, 15 * NS)


@pytest.mark.parametrize("start, stop", [(5 * NS, 25 * NS), (-1 * NS, 15 * NS), (15 * NS, 5 * NS)])
def test_window_outside_run_fails(start, stop):
    time = uneven_time(20 * NS)
    with pytest.raises(MeasureError, match="window"):
        oscillation(time, sine(time, 5 * GHZ, 0.8), start, stop)


# start-up

@pytest.mark.parametrize("tau", [1 * NS, 2 * NS])
def test_startup_known_t90(tau):
    enable = 2 * NS
    time = uneven_time(45 * NS, seed=3)
    signal = logistic_startup(time, enable, tau, 0.8, 5 * GHZ)
    expected = tau * math.log(9 * (1 / 1e-4 - 1))
    t90 = startup_time(time, signal, enable, (35 * NS, 45 * NS))
    assert t90 == pytest.approx(expected, abs=0.2 * NS)


def test_startup_dip_after_first_90_percent_counts():
    # overshoot to full swing at 10 ns, sag to 70 % by 14 ns, back to full by 20 ns
    enable = 2 * NS
    time = uneven_time(45 * NS, seed=3)
    envelope = np.interp(time, [0, enable, 10 * NS, 14 * NS, 20 * NS, 45 * NS], [1e-3, 1e-3, 1.0, 0.7, 1.0, 1.0])
    signal = sine(time, 5 * GHZ, 0.8) * envelope
    expected = 14 * NS + (0.9 - 0.7) / 0.3 * 6 * NS - enable
    t90 = startup_time(time, signal, enable, (35 * NS, 45 * NS))
    assert t90 == pytest.approx(expected, abs=0.2 * NS)


def test_startup_at_noise_level_fails():
    rng = np.random.default_rng(7)
    time = uneven_time(45 * NS, seed=3)
    signal = 2e-3 * rng.standard_normal(len(time)) + sine(time, 5 * GHZ, 4e-3)
    with pytest.raises(MeasureError, match="at least 300"):
        startup_time(time, signal, 2 * NS, (35 * NS, 45 * NS))


def test_startup_still_growing_fails():
    time = uneven_time(45 * NS, seed=3)
    signal = logistic_startup(time, 2 * NS, 4 * NS, 0.8, 5 * GHZ)
    with pytest.raises(MeasureError, match="not steady, grows"):
        startup_time(time, signal, 2 * NS, (35 * NS, 45 * NS))


def test_startup_running_before_enable_fails():
    time = uneven_time(45 * NS, seed=3)
    with pytest.raises(MeasureError, match="did not start from noise"):
        startup_time(time, sine(time, 5 * GHZ, 0.8), 2 * NS, (35 * NS, 45 * NS))


def test_startup_enable_inside_final_window_fails():
    time = uneven_time(45 * NS, seed=3)
    signal = logistic_startup(time, 2 * NS, 1 * NS, 0.8, 5 * GHZ)
    with pytest.raises(MeasureError, match="before the final window"):
        startup_time(time, signal, 38 * NS, (35 * NS, 45 * NS))


# loop gain

def tank(frequency, conductance, capacitance, inductance=1.8e-9):
    omega = 2 * np.pi * frequency
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def resonance(capacitance, inductance=1.8e-9):
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def test_loop_gain_reads_both_tanks_at_the_enabled_resonance():
    # The loss grows with frequency and the core adds capacitance, so the off resonance would read low
    frequency = np.linspace(3 * GHZ, 7 * GHZ, 1201)
    loss = 1e-3 * (frequency / (5 * GHZ)) ** 2
    off = tank(frequency, loss, 0.50e-12)
    on = tank(frequency, loss - 1.5e-3, 0.56e-12)
    result = loop_gain(frequency, off, on)
    expected_frequency = resonance(0.56e-12)
    expected_loss = 1e-3 * (expected_frequency / (5 * GHZ)) ** 2
    assert result.frequency == pytest.approx(expected_frequency, rel=1e-5)
    assert result.gain == pytest.approx(1.5e-3 / expected_loss, rel=1e-4)


def test_loop_gain_below_one_for_a_weak_core():
    frequency = np.linspace(3 * GHZ, 7 * GHZ, 1201)
    off = tank(frequency, 1e-3, 0.5e-12)
    result = loop_gain(frequency, off, tank(frequency, 0.2e-3, 0.5e-12))
    assert result.gain == pytest.approx(0.8, rel=1e-6)


def test_loop_gain_without_a_crossing_fails():
    frequency = np.linspace(3 * GHZ, 4 * GHZ, 301)
    off = tank(frequency, 1e-3, 0.5e-12)
    with pytest.raises(MeasureError, match="does not rise through zero"):
        loop_gain(frequency, off, off - 0.5e-3)


def test_loop_gain_ignores_a_pole():
    # A falling sign change of the susceptance is a pole, which gives no resonance
    frequency = np.linspace(3 * GHZ, 7 * GHZ, 401)
    on = 1e-3 + 1j * np.where(frequency < 5 * GHZ, 1e-2, -1e-2)
    with pytest.raises(MeasureError, match="does not rise through zero"):
        loop_gain(frequency, np.full(len(frequency), 1e-3 + 0j), on)


def test_loop_gain_with_two_resonances_fails():
    frequency = np.linspace(3 * GHZ, 7 * GHZ, 401)
    on = 1e-3 + 1j * np.sin(2 * np.pi * (frequency - 3.5 * GHZ) / (2 * GHZ))
    with pytest.raises(MeasureError, match="rises through zero 2 times"):
        loop_gain(frequency, np.full(len(frequency), 1e-3 + 0j), on)


def test_loop_gain_with_a_lossless_disabled_tank_fails():
    frequency = np.linspace(3 * GHZ, 7 * GHZ, 401)
    with pytest.raises(MeasureError, match="disabled tank's conductance"):
        loop_gain(frequency, tank(frequency, 0.0, 0.5e-12), tank(frequency, -1e-4, 0.5e-12))


def test_loop_gain_reads_an_ngspice_frequency_table(tmp_path):
    frequency = np.linspace(3 * GHZ, 7 * GHZ, 401)
    admittance = tank(frequency, 1e-3, 0.5e-12)
    path = write_wrdata(tmp_path / "ac.txt", {"frequency": frequency, "conductance": admittance.real,
                                              "susceptance": admittance.imag})
    table = read_wrdata(path, scale="frequency")
    assert table["susceptance"] == pytest.approx(admittance.imag, rel=1e-7, abs=1e-12)
    with pytest.raises(MeasureError, match="not time"):
        read_wrdata(path)


# band overlap

def band_edges(raise_low=None):
    """Bands 160 MHz wide, 85 MHz apart, falling with code: 75 MHz overlap."""
    raise_low = raise_low or {}
    edges = {}
    for code in range(16):
        high = 5.70 - 0.085 * code
        low = high - 0.160 + raise_low.get(code, 0.0)
        edges[code] = (low * GHZ, high * GHZ)
    return edges


@pytest.mark.parametrize(
    "raise_low, worst_pair, overlap",
    [
        ({6: 0.020, 11: 0.030}, (11, 12), 0.045),
        ({6: 0.030, 11: 0.020}, (6, 7), 0.045),
    ],
)
@pytest.mark.parametrize("flip_odd", [False, True])
def test_band_overlap_known(raise_low, worst_pair, overlap, flip_odd):
    edges = band_edges(raise_low)
    if flip_odd:
        edges = {code: pair[::-1] if code % 2 else pair for code, pair in edges.items()}
    coverage = band_overlap(edges)
    assert coverage.f_low == pytest.approx((5.70 - 0.085 * 15 - 0.160) * GHZ)
    assert coverage.f_high == pytest.approx(5.70 * GHZ)
    assert coverage.overlap == pytest.approx(overlap * GHZ)
    assert coverage.worst_pair == worst_pair


def test_band_gap_is_negative():
    coverage = band_overlap(band_edges({7: 0.100}))
    assert coverage.overlap == pytest.approx(-0.025 * GHZ)
    assert coverage.worst_pair == (7, 8)


@pytest.mark.parametrize(
    "change, reason",
    [
        (lambda edges: edges.pop(15), "exactly 0 to 15"),
        (lambda edges: edges.update({16: (5e9, 5.1e9)}), "exactly 0 to 15"),
        (lambda edges: edges.update({3: (5e9, math.nan)}), "finite positive"),
        (lambda edges: edges.update({3: (5e9, -5.1e9)}), "finite positive"),
        (lambda edges: edges.update({3: (5e9,)}), "finite positive"),
        (lambda edges: edges.update({3: 5e9}), "not two frequencies"),
    ],
)
def test_band_overlap_bad_input_fails(change, reason):
    edges = band_edges()
    change(edges)
    with pytest.raises(MeasureError, match=reason):
        band_overlap(edges)


# worst over runs

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_helpers_any_order(reverse):
    def ordered(pairs):
        return dict(reversed(pairs) if reverse else pairs)

    assert largest(ordered([("fast_cold", 1.52), ("fast_hot", 1.47)])) == ("fast_cold", 1.52)
    assert largest(ordered([("fast_cold", 1.47), ("fast_hot", 1.52)])) == ("fast_hot", 1.52)
    assert smallest(ordered([("tt", 0.71), ("slow_hot", 0.42)])) == ("slow_hot", 0.42)
    assert smallest(ordered([("tt", 0.42), ("slow_hot", 0.71)])) == ("tt", 0.42)
    assert largest_magnitude(ordered([("cold", 0.9), ("hot", -1.3)])) == ("hot", -1.3)
    assert largest_magnitude(ordered([("cold", -0.9), ("hot", 1.3)])) == ("hot", 1.3)
    assert largest_magnitude(ordered([("cold", -1.3), ("hot", 0.9)])) == ("cold", -1.3)


@pytest.mark.parametrize(
    "values", [{}, {"a": 1.0, "b": math.nan}, {"a": math.nan, "b": 1.0}, [("a", 1.0), ("a", 2.0)]]
)
def test_worst_helpers_bad_input_fails(values):
    with pytest.raises(MeasureError):
        largest(values)


# command line

def test_cli_oscillation(tmp_path, capsys):
    time = uneven_time(20 * NS)
    path = write_buffer(tmp_path / "run.txt", time, sine(time, 5 * GHZ, 0.8))
    assert measure.main(["oscillation", str(path), "--start", "5", "--stop", "15", "--prefix", "tt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["tt_freq_ghz", "tt_swing_mvpp"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(5.0, rel=1e-3)
    assert float(lines[1].split(" = ")[1]) == pytest.approx(800, rel=1e-2)


def test_cli_oscillation_other_columns(tmp_path, capsys):
    time = uneven_time(20 * NS)
    signal = sine(time, 4.7 * GHZ, 1.0)
    path = write_wrdata(tmp_path / "run.txt", {"time": time, "v(tankp)": 1.2 + signal / 2, "v(tankn)": 1.2 - signal / 2})
    arguments = ["oscillation", str(path), "--start", "5", "--stop", "15", "--plus", "v(tankp)", "--minus", "v(tankn)"]
    assert measure.main(arguments) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["freq_ghz"]) == pytest.approx(4.7, rel=1e-3)
    assert float(figures["swing_mvpp"]) == pytest.approx(1000, rel=1e-2)


def test_cli_dead_swing_prints_a_failing_swing_alone(tmp_path, capsys):
    time = uneven_time(20 * NS)
    envelope = np.exp(-time / (1 * NS))
    path = write_buffer(tmp_path / "dead.txt", time, sine(time, 5 * GHZ, 0.4) * envelope)
    assert measure.main(["oscillation", str(path), "--start", "15", "--stop", "20", "--dead-swing"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["swing_mvpp"]
    assert float(figures["swing_mvpp"]) < 1.0


def test_cli_dead_swing_keeps_a_known_small_swing(tmp_path, capsys):
    time = uneven_time(20 * NS)
    path = write_buffer(tmp_path / "small.txt", time, sine(time, 5 * GHZ, 0.2))
    assert measure.main(["oscillation", str(path), "--start", "5", "--stop", "15", "--dead-swing"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["swing_mvpp"]) == pytest.approx(200, rel=2e-2)


def test_cli_dead_swing_refuses_an_unsteady_large_swing(tmp_path, capsys):
    time = uneven_time(20 * NS)
    envelope = np.exp(-(time - 5 * NS) / (40 * NS))
    path = write_buffer(tmp_path / "decay.txt", time, sine(time, 5 * GHZ, 0.8) * envelope)
    assert measure.main(["oscillation", str(path), "--start", "5", "--stop", "15", "--dead-swing"]) == 1
    assert capsys.readouterr().out == ""


def test_cli_failures_print_no_figure(tmp_path, capsys):
    time = uneven_time(20 * NS)
    envelope = np.exp(-(time - 5 * NS) / (6 * NS))
    decaying = write_buffer(tmp_path / "decay.txt", time, sine(time, 5 * GHZ, 0.8) * envelope)
    cases = [
        (["oscillation", str(tmp_path / "absent.txt"), "--start", "5", "--stop", "15"], "no such file"),
        (["oscillation", str(decaying), "--start", "5", "--stop", "15", "--plus", "v(x)"], "no column"),
        (["oscillation", str(decaying), "--start", "5", "--stop", "15"], "not steady"),
        (["startup", str(decaying), "--enable", "1", "--start", "5", "--stop", "15"], "not steady"),
    ]
    for arguments, reason in cases:
        assert measure.main(arguments) == 1
        captured = capsys.readouterr()
        assert captured.out == ""
        assert reason in captured.err


def test_cli_startup(tmp_path, capsys):
    time = uneven_time(45 * NS, seed=3)
    path = write_buffer(tmp_path / "run.txt", time, logistic_startup(time, 2 * NS, 1 * NS, 0.8, 5 * GHZ))
    assert measure.main(["startup", str(path), "--enable", "2", "--start", "35", "--stop", "45"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["t90_ns", "final_mvpp"]
    assert float(figures["t90_ns"]) == pytest.approx(1 * math.log(9 * (1e4 - 1)), abs=0.2)
    assert float(figures["final_mvpp"]) == pytest.approx(800, rel=1e-2)


def write_coverage(directory, edges, broken=None):
    time = uneven_time(8 * NS, seed=5, shortest=6e-12, longest=14e-12)
    for code, (low, high) in edges.items():
        for end, frequency in (("lo", low), ("hi", high)):
            name = f"cov_{code:02d}_{end}.txt"
            signal = sine(time, frequency, 0.8)
            if name == broken:
                signal = signal * np.exp(-time / (4 * NS))
            write_buffer(directory / name, time, signal)


def test_cli_coverage(tmp_path, capsys):
    write_coverage(tmp_path, band_edges({6: 0.020, 11: 0.030}))
    assert measure.main(["coverage", str(tmp_path), "--start", "1", "--stop", "8"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(figures) == 3 + 32
    assert float(figures["f_low_ghz"]) == pytest.approx(5.70 - 0.085 * 15 - 0.160, abs=1e-3)
    assert float(figures["f_high_ghz"]) == pytest.approx(5.70, abs=1e-3)
    assert float(figures["overlap_mhz"]) == pytest.approx(45, abs=1)
    assert float(figures["f_00_hi_ghz"]) == pytest.approx(5.70, abs=1e-3)
    assert float(figures["f_15_lo_ghz"]) == pytest.approx(5.70 - 0.085 * 15 - 0.160, abs=1e-3)


def test_cli_coverage_one_bad_file_fails(tmp_path, capsys):
    write_coverage(tmp_path, band_edges(), broken="cov_09_hi.txt")
    (tmp_path / "cov_03_lo.txt").unlink()
    assert measure.main(["coverage", str(tmp_path), "--start", "1", "--stop", "8"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cov_03_lo.txt" in captured.err and "no such file" in captured.err
    assert "cov_09_hi.txt" in captured.err and "not steady" in captured.err
