from pathlib import Path

import pytest

from viecol import netlist, procedure, sim, trim, waveform

CASES = Path(__file__).parent / "cases"
PORTS = sim.fixture_ports()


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
