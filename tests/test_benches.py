import importlib.util
from pathlib import Path

import numpy as np
import pytest

from viecol import measure, netlist, procedure, sim, trim, waveform

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PORTS = sim.fixture_ports()

_spec = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
startup = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(startup)


# drift error

def test_drift_error_known_answer():
    frequencies = {7: 5.20, 8: 5.12, 9: 5.04}
    error, half_step, mapping, shift = procedure.drift_error(frequencies, 8, {"cold": 5.15, "hot": 5.07}, 5.15)
    assert half_step == pytest.approx(50 * 0.08 / 5.15)
    assert mapping == 0.0
    assert shift == pytest.approx(100 * -0.05 / 5.15)
    assert error == pytest.approx(half_step + 100 * 0.05 / 5.15)


def test_drift_error_takes_largest_shift_in_either_order():
    frequencies = {3: 5.25, 4: 5.15, 5: 5.05}
    small, large = {"a": 5.16}, {"b": 5.05}
    first = procedure.drift_error(frequencies, 4, small | large, 5.15)[0]
    second = procedure.drift_error(frequencies, 4, large | small, 5.15)[0]
    assert first == second == pytest.approx(50 * 0.10 / 5.15 + 100 * 0.10 / 5.15)


def test_drift_error_counts_a_residual_beyond_half_a_step():
    frequencies = {0: 5.60, 1: 5.55}
    error, half_step, mapping, _ = procedure.drift_error(frequencies, 1, {"x": 5.55}, 5.15)
    assert mapping == pytest.approx(100 * 0.40 / 5.15 - half_step)
    assert error == pytest.approx(100 * 0.40 / 5.15)


def test_drift_error_needs_a_neighbour_and_an_extreme():
    with pytest.raises(waveform.MeasureError):
        procedure.drift_error({8: 5.1}, 8, {"x": 5.1}, 5.15)
    with pytest.raises(waveform.MeasureError):
        procedure.drift_error({7: 5.2, 8: 5.1}, 8, {}, 5.15)


# tester trim on the simulated die

# band frequencies falling with code, GHz; a die reading 5.01 at band 8 trims to band 6
TABLE = {code: 5.70 - 0.09 * code for code in range(16)}
KNEE_V = [0.212, 0.305, 0.431, 0.562, 0.641, 0.668, 0.675, 0.679]
NO_KNEE_V = [0.100, 0.200, 0.300, 0.400, 0.500, 0.600, 0.700, 0.800]


def fake_sweeps(monkeypatch, by_band, reference_ghz=5.01):
    calls = []

    def amplitude_sweep(signoff, name, at_trim, band=8, codes=procedure.AMPLITUDE_CODES):
        calls.append((name, at_trim, band, list(codes)))
        frequency = reference_ghz if band == 8 else 5.15
        return {code: procedure.Reading(by_band[band][code], 5.0 + code, 0.3,
                                        None if by_band[band][code] is None else frequency, band) for code in codes}

    monkeypatch.setattr(procedure, "amplitude_sweep", amplitude_sweep)
    return calls


@pytest.mark.parametrize("band_6, band_8, code", [(NO_KNEE_V, KNEE_V, 7), (KNEE_V, NO_KNEE_V, 4)])
def test_tester_trim_sweeps_the_picked_band(monkeypatch, band_6, band_8, code):
    calls = fake_sweeps(monkeypatch, {6: band_6, 8: band_8})
    found = procedure.tester_trim(object(), TABLE)
    assert calls == [("trim_band", True, 8, [4]), ("trim", True, 6, list(range(8)))]
    assert (found.band, found.amplitude, found.reference_ghz) == (6, code, 5.01)
    assert [reading.swing for reading in found.readings.values()] == band_6
    assert {reading.band for reading in found.readings.values()} == {6}


def test_tester_trim_fails_on_a_dead_band_8(monkeypatch):
    fake_sweeps(monkeypatch, {8: [None] * 8})
    with pytest.raises(trim.TrimError, match="not finite"):
        procedure.tester_trim(object(), TABLE)


def test_tester_trim_fails_on_a_dead_code_at_the_picked_band(monkeypatch):
    fake_sweeps(monkeypatch, {6: [None] + NO_KNEE_V[1:], 8: KNEE_V})
    with pytest.raises(trim.TrimError, match=r"codes \[0\] do not oscillate"):
        procedure.tester_trim(object(), TABLE)


# start-up bench

def startup_trace(tau_ns, stop_ns):
    """Buffer trace of a logistic start-up at 5 GHz, 1 Vpp final, 40 samples a cycle."""
    time = np.arange(0, stop_ns * 1e-9, 5e-12)
    elapsed = np.maximum(time - startup.ENABLE_NS * 1e-9, 0)
    envelope = 1.0 / (1 + 1e4 * np.exp(-elapsed / (tau_ns * 1e-9)))
    signal = envelope * np.sin(2 * np.pi * 5e9 * time)
    return waveform.Waveform("synthetic", {"time": time, "v(outp)": 0.9 + signal / 2, "v(outn)": 0.9 - signal / 2})


def test_startup_least_tank_comes_from_the_tuning_ends():
    gains = {tank: measure.LoopGain(2.0 + tank[0] / 10 + tank[1], 5e9) for tank in startup.SWEEP}
    gains[7, 1.2] = measure.LoopGain(1.1, 5e9)
    gains[15, 0.6] = measure.LoopGain(1.0, 5e9)
    assert startup.least_tank(gains) == (7, 1.2)


def test_startup_least_tank_needs_a_swept_tank():
    with pytest.raises(waveform.MeasureError):
        startup.least_tank({(15, 0.6): measure.LoopGain(1.3, 5e9)})


def test_startup_run_on_repeats_the_short_seed():
    short = startup.draw_seed("common", 1e-6, startup.seed_samples(startup.STOP_NS), np.random.default_rng(1))
    long = startup.run_on_seed(short, 15, 0.0, "common", 1e-6)
    for part in ("differential", "common"):
        assert len(long[part]) == startup.seed_samples(startup.RUN_ON_STOP_NS)
        assert np.array_equal(long[part][:len(short[part])], short[part])
    assert not np.array_equal(long["differential"][len(short["differential"]):],
                              long["common"][len(short["common"]):])


def test_startup_slow_case_settles_only_in_the_run_on_window():
    trace = startup_trace(4.0, startup.RUN_ON_STOP_NS)
    assert not startup.settled(trace, startup.FINAL_WINDOW_NS, "slow")
    assert startup.settled(trace, startup.RUN_ON_WINDOW_NS, "slow")
    t90 = measure.startup_time(trace.time, waveform.differential(trace), startup.ENABLE_NS * 1e-9,
                               tuple(edge * 1e-9 for edge in startup.RUN_ON_WINDOW_NS)) * 1e9
    assert 26 < t90 < 50


def test_startup_dead_case_never_settles():
    trace = startup_trace(40.0, startup.RUN_ON_STOP_NS)
    assert not startup.settled(trace, startup.RUN_ON_WINDOW_NS, "dead")


# fixture

def test_fixture_places_the_vco_on_its_fifteen_ports():
    ports = sim.fixture_ports()
    assert len(ports) == 15
    assert ports[:3] == ["vcc_macro", "vddd", "0"]
    assert ports[-2:] == ["outp", "outn"]


# logs

def test_measured_reads_one_value():
    assert sim.measured("icc_pin_3 = 1.25e-03\nother = 2\n", "icc_pin_3") == pytest.approx(1.25e-3)


def test_measured_fails_on_missing_or_repeated_value():
    with pytest.raises(sim.SimulationError):
        sim.measured("icc_pin_2 = 1e-3\n", "icc_pin_3")
    with pytest.raises(sim.SimulationError):
        sim.measured("x = 1\nx = 2\n", "x")


def test_signoff_environment_must_be_complete(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(sim.SimulationError):
        sim.Signoff.from_environment()


# devices

def test_devices_are_named_as_ngspice_names_them():
    found = netlist.devices([CASES / "two_level.spice"], ports=PORTS)
    by_path = {device.path: device for device in found}
    switch = by_path["xvco.xcore.xsw"]
    assert switch.model == "sg13_lv_nmos"
    assert switch.nodes == ("xvco.xcore.tail", "en", "0", "0")
    pair = by_path["xvco.xcore.xq"]
    assert pair.nodes[:3] == ("xvco.tankp", "xvco.xcore.base", "xvco.xcore.tail")
    assert "xvco.xcore.xr" not in by_path


def test_diode_connected_hbt_is_left_out():
    found = netlist.devices([CASES / "two_level.spice"], ports=PORTS)
    diode = {device.path: device for device in found}["xvco.xbias.xdiode"]
    assert diode.nodes[:2] == ("iref", "iref")
    kept = netlist.not_diode_connected(found)
    assert [device.path for device in kept] == ["xvco.xcore.xq"]
    assert netlist.block(kept[0]) == "xcore"


def test_devices_fail_on_wrong_node_count(tmp_path):
    text = (CASES / "two_level.spice").read_text().replace("Xcore tankp en 0 core", "Xcore tankp en core")
    path = tmp_path / "broken.spice"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError):
        netlist.devices([path], ports=PORTS)


def test_devices_fail_without_top(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices([path], ports=PORTS)


# command entry

def test_command_turns_a_failed_measure_into_exit_1(capsys):
    def failing():
        raise waveform.MeasureError("no trustworthy oscillation")

    with pytest.raises(SystemExit) as stopped:
        sim.command("bench", failing)
    assert stopped.value.code == 1
    assert "bench: no trustworthy oscillation" in capsys.readouterr().err


def test_command_lets_other_errors_through():
    def broken():
        raise KeyError("x")

    with pytest.raises(KeyError):
        sim.command("bench", broken)
