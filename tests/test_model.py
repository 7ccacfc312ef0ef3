import math
from types import SimpleNamespace

import numpy as np
import pytest

from viecol import characterise, model, netlist, waveform
from viecol.model import Admittance, CoreState, ModelError, NodeNoise

GRID = np.linspace(3e9, 7e9, 4001)

# parallel tank of 1 nH and 1 pF: 5.0329 GHz
L_TANK = 1e-9
C_TANK = 1e-12
F_TANK = 1 / (2 * math.pi * math.sqrt(L_TANK * C_TANK))


def tank(conductance, capacitance=C_TANK, inductance=L_TANK, grid=GRID):
    omega = 2 * math.pi * grid
    return Admittance(grid, conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance))


# resonance and Q

def test_resonance_of_a_parallel_tank():
    found = model.resonance(tank(2e-3))
    assert found.frequency == pytest.approx(F_TANK, rel=1e-5)
    assert found.conductance == pytest.approx(2e-3)
    # dB/df is 4 pi C at resonance
    assert found.slope == pytest.approx(4 * math.pi * C_TANK, rel=1e-3)


def test_loaded_q_of_a_parallel_tank():
    found = model.resonance(tank(2e-3))
    q = model.loaded_q(found.frequency, found.slope, 2e-3)
    assert q == pytest.approx(2 * math.pi * F_TANK * C_TANK / 2e-3, rel=1e-3)
    assert q == pytest.approx(15.81, abs=0.01)


def test_falling_zero_is_passed_over():
    # a series LC below a parallel one gives a falling zero, then a rising one
    omega = 2 * math.pi * GRID
    series = 1 / (1j * omega * 2e-9 + 1 / (1j * omega * 0.5e-12))
    found = model.resonance(Admittance(GRID, tank(1e-3).value + series))
    assert found.slope > 0


def test_no_resonance_fails():
    with pytest.raises(ModelError, match="0 rising"):
        model.resonance(tank(1e-3, capacitance=0.1e-12))


# Leeson

def test_leeson_known_answer():
    # 2FkT/P = 4 k 300.15 / 1 mW and (5 GHz / (2 x 10 x 1 MHz))^2 + 1 = 62501, -119.846 dBc/Hz
    assert model.leeson(1e6, 5e9, 10, 2, 1e-3, 27.0) == pytest.approx(-119.85, abs=0.1)


def test_leeson_doubles_with_the_noise_factor_and_falls_with_power():
    base = model.leeson(1e6, 5e9, 10, 2, 1e-3, 27.0)
    assert model.leeson(1e6, 5e9, 10, 4, 1e-3, 27.0) - base == pytest.approx(3.01, abs=0.01)
    assert model.leeson(1e6, 5e9, 10, 2, 2e-3, 27.0) - base == pytest.approx(-3.01, abs=0.01)
    assert model.leeson(1e6, 5e9, 20, 2, 1e-3, 27.0) - base == pytest.approx(-6.02, abs=0.01)


def test_leeson_flicker_corner_at_the_offset_adds_3_db():
    base = model.leeson(1e6, 5e9, 10, 2, 1e-3, 27.0)
    assert model.leeson(1e6, 5e9, 10, 2, 1e-3, 27.0, flicker_corner=1e6) - base == pytest.approx(3.01, abs=0.01)


def test_tank_from_its_blocks_to_leeson():
    # A 1 nH, 1 pF tank with Q 10, 0.5 V per side and F 2 at 27 C, by hand:
    # G = w C / Q = 3.162 mS, P = (1 V)^2 G / 2 = 1.581 mW, 2FkT/P = 1.048e-17 and
    # (5.033 GHz / (2 x 10 x 1 MHz))^2 + 1 = 63327, so -121.78 dBc/Hz at 1 MHz
    conductance = 2 * math.pi * F_TANK * C_TANK / 10
    found = model.resonance(tank(conductance))
    q = model.loaded_q(found.frequency, found.slope, conductance)
    power = model.signal_power(0.5, conductance)
    assert power == pytest.approx(1.581e-3, rel=1e-3)
    assert model.leeson(1e6, found.frequency, q, 2, power, 27.0) == pytest.approx(-121.78, abs=0.1)


@pytest.mark.parametrize("arguments", [
    (1e6, 5e9, 10, 2, 0.0, 27.0),
    (1e6, 5e9, -10, 2, 1e-3, 27.0),
    (0.0, 5e9, 10, 2, 1e-3, 27.0),
])
def test_leeson_refuses_nonsense(arguments):
    with pytest.raises(ModelError):
        model.leeson(*arguments)


def test_noise_factor_of_a_core_as_noisy_as_the_tank():
    loss = 2e-3
    thermal = 4 * model.BOLTZMANN * (105 + model.KELVIN) * loss
    assert model.noise_factor(thermal, loss, 105.0) == pytest.approx(2.0)
    assert model.noise_factor(0.0, loss, 105.0) == pytest.approx(1.0)


def test_flicker_corner_of_a_known_spectrum():
    frequency = np.logspace(3, 7, 41)
    density = 1e-24 * (1 + 2e5 / frequency)
    assert model.flicker_corner(frequency, density) == pytest.approx(2e5, rel=0.05)
    assert model.flicker_corner(frequency, np.full(41, 1e-24)) == 0.0


@pytest.mark.parametrize("density", [np.full(41, -1.0), np.full(41, math.nan), np.full(40, 1e-24)])
def test_flicker_corner_refuses_a_garbled_spectrum(density):
    with pytest.raises(ModelError):
        model.flicker_corner(np.logspace(3, 7, 41), density)


# amplitude and the lossless equations

def test_amplitude_below_and_at_the_knee():
    # 1 mA per side into 2 mS differential: 1 mA / 2 mS = 0.5 V per side
    assert model.amplitude(1e-3, 2e-3, 0.7) == pytest.approx(0.5)
    assert model.amplitude(2e-3, 2e-3, 0.7) == pytest.approx(0.7)


def test_lossless_equations_reduce_to_the_divider_in_series():
    # no transistor capacitance: C1 C2 / (C1 + C2) + Ccollector per side
    inductance, c1, c2, collector = 0.9e-9, 1.4e-12, 0.7e-12, 0.4e-12
    expected = 1 / (2 * math.pi * math.sqrt(inductance * (c1 * c2 / (c1 + c2) + collector)))
    assert model.lossless_frequency(inductance, c1, c2, 0, 0, 0, collector) == pytest.approx(expected, rel=1e-12)


def test_lossless_equations_count_c_pi_with_c2():
    # C_pi sits beside C2 at the emitter, so it adds to the divider's lower leg
    with_pi = model.lossless_frequency(0.9e-9, 1.4e-12, 0.7e-12, 0.1e-12, 0, 0, 0.4e-12)
    lower_leg = model.lossless_frequency(0.9e-9, 1.4e-12, 0.8e-12, 0, 0, 0, 0.4e-12)
    assert with_pi == pytest.approx(lower_leg, rel=1e-12)


# steady state

def core_states(gm_per_volt=0.02, capacitance=0.2e-12):
    """A toy core whose negative conductance grows with its base voltage."""
    states = []
    for base in (0.6, 0.7, 0.8, 0.9):
        admittance = Admittance(GRID, -gm_per_volt * (base - 0.6) + 1j * 2 * math.pi * GRID * capacitance)
        states.append(CoreState(base, admittance, 1e-3, 0.0, 0.0, 0.0, 0.0))
    return states


def test_balance_finds_the_bias_that_cancels_the_loss():
    # loss 1 mS, the core gives -1 mS at 0.65 V; the core adds 0.2 pF to the tank
    found = model.balance(core_states(), tank(1e-3))
    assert found.base_voltage == pytest.approx(0.65)
    assert found.frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(L_TANK * 1.2e-12)), rel=1e-5)


def test_balance_takes_states_in_either_order():
    states = core_states()
    assert model.balance(states[::-1], tank(1e-3)) == model.balance(states, tank(1e-3))


def test_balance_without_enough_gain_fails():
    with pytest.raises(ModelError, match="does not oscillate"):
        model.balance(core_states(gm_per_volt=0.001), tank(1e-3))


# parameters

def test_admittance_refuses_garbled_tables():
    with pytest.raises(ModelError, match="not finite"):
        Admittance(GRID, np.full(len(GRID), math.nan))
    with pytest.raises(ModelError, match="do not rise"):
        Admittance(GRID[::-1], tank(1e-3).value)
    with pytest.raises(ModelError, match="frequencies and"):
        Admittance(GRID, tank(1e-3).value[:-1])
    with pytest.raises(ModelError, match="different frequency grids"):
        tank(1e-3) + tank(1e-3, grid=GRID * 1.001)


# 1 fF of varactor per 10 mV on each bias node
STEP_CAPACITANCE = 1e-15


def node_noise(**changes):
    """Noise at the bases and gates of 10 nV/rtHz over their common nodes' 20 and 5 nV/rtHz."""
    found = dict(vb=20e-9, base=(math.hypot(20e-9, 10e-9),) * 2, vmid=5e-9, vhigh=5e-9, ladder=math.sqrt(50) * 1e-9,
                 gate_low=(math.hypot(5e-9, 10e-9),) * 2, gate_high=(math.hypot(5e-9, 10e-9),) * 2)
    return NodeNoise(**(found | changes))


def parameters():
    capacitance = {bank: C_TANK - 0.2e-12 - 0.01e-12 * bank for bank in range(8)}
    load = {(bank, 0.6): tank(0.5e-3, capacitance=value) for bank, value in capacitance.items()}
    # more gate bias, more varactor capacitance
    stepped = {(bank, 0.6): (tank(0.5e-3, capacitance=value - STEP_CAPACITANCE),
                             tank(0.5e-3, capacitance=value + STEP_CAPACITANCE))
               for bank, value in capacitance.items()}
    zero = Admittance(GRID, np.zeros(len(GRID)))
    return SimpleNamespace(
        temperature_c=27.0, core={0: core_states(), 1: core_states()},
        core_noise={0: Admittance(GRID, np.full(len(GRID), 1e-23)), 1: Admittance(GRID, np.full(len(GRID), 1e-23))},
        flicker_corner={0: 1e5, 1: 1e5}, core_current={0: 1e-3, 1: 1e-3}, knee={0: 0.7, 1: 0.7},
        node_noise={0: node_noise(), 1: node_noise()},
        load=load, stepped_load={"vmid": stepped, "vhigh": dict(stepped)}, bias_step=0.01,
        coil=Admittance(GRID, 0.5e-3 + zero.value), inductance=L_TANK,
        divider={"c1": 1.4e-12, "c2": 0.7e-12, "c1_section": 0.6e-12, "c2_section": 1.3e-12},
        large_signal={0: 0.0, 1: 0.0},
    )


def test_prediction_of_the_toy_vco():
    found = model.predict(parameters(), 3, 0.6)
    assert found.frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(L_TANK * 0.97e-12)), rel=1e-4)
    assert found.base_voltage == pytest.approx(0.65)
    assert found.noise_factor > 1


def test_large_signal_capacitance_moves_the_toy_vco():
    # 10 fF less across 0.97 pF raises the resonance by half of 1.03 %
    found = parameters()
    found.large_signal = {0: -0.01e-12, 1: -0.01e-12}
    plain = 1 / (2 * math.pi * math.sqrt(L_TANK * 0.97e-12))
    assert model.predict(found, 3, 0.6).frequency == pytest.approx(plain * (1 + 0.5 * 0.01 / 0.97), rel=2e-4)
    assert model.frequency(found, 3, 0.6) == pytest.approx(plain * (1 + 0.5 * 0.01 / 0.97), rel=2e-4)


def test_large_signal_capacitance_from_two_frequencies():
    # a running frequency 1 % above the linear one, slope 2 w C
    slope = 2 * 2 * math.pi * 1e-12
    found = model.large_signal_capacitance(5.05e9, 5e9, slope)
    assert found == pytest.approx(-slope * 0.05e9 / (2 * math.pi * 5.05e9))
    assert found < 0
    assert model.large_signal_capacitance(4.95e9, 5e9, slope) > 0
    with pytest.raises(ModelError, match="does not rise"):
        model.large_signal_capacitance(5.05e9, 5e9, -slope)


@pytest.mark.parametrize("change, reason", [
    (lambda found: found.large_signal.pop(0), "no large-signal core at band3"),
    (lambda found: found.load.pop((3, 0.6)), "no tank load"),
    (lambda found: found.core.pop(0), "no core at band3"),
    (lambda found: found.divider.pop("c1"), "no divider capacitor"),
    (lambda found: found.knee.pop(0), "no knee"),
    (lambda found: found.core_noise.update({0: Admittance(GRID, np.full(len(GRID), -1e-23))}), "noise factor"),
])
def test_missing_or_garbled_parameter_fails(change, reason):
    found = parameters()
    change(found)
    with pytest.raises(ModelError, match=reason):
        model.predict(found, 3, 0.6)


def test_band_code_out_of_range_fails():
    with pytest.raises(ModelError, match="band code 16"):
        model.predict(parameters(), 16, 0.6)


# frequency modulation by the base bias

def test_fm_term_known_answer():
    # (76 MHz/V x 35.7 nV/rtHz)^2 / (2 x (1 MHz)^2) = 3.681e-12, -114.34 dBc/Hz
    assert model.frequency_modulation(1e6, 76e6, 35.7e-9) == pytest.approx(-114.34, abs=0.1)


def test_fm_term_grows_with_pushing_and_noise_and_falls_with_offset():
    base = model.frequency_modulation(1e6, 76e6, 35.7e-9)
    assert model.frequency_modulation(1e6, 152e6, 35.7e-9) - base == pytest.approx(6.02, abs=0.01)
    assert model.frequency_modulation(1e6, 76e6, 71.4e-9) - base == pytest.approx(6.02, abs=0.01)
    assert model.frequency_modulation(1e7, 76e6, 35.7e-9) - base == pytest.approx(-20.0, abs=0.01)
    assert model.frequency_modulation(1e6, -76e6, 35.7e-9) == pytest.approx(base)


def test_pushing_from_two_frequencies():
    # 1 MHz higher at vb than 10 mV below it is +100 MHz/V, and the other way round -100 MHz/V
    assert model.pushing(5.001e9, 5.000e9, 0.01) == pytest.approx(100e6)
    assert model.pushing(5.000e9, 5.001e9, 0.01) == pytest.approx(-100e6)


@pytest.mark.parametrize("arguments", [(5.001e9, 5.0e9, 0.0), (5.001e9, math.nan, 0.01), (0.0, 5.0e9, 0.01)])
def test_pushing_refuses_nonsense(arguments):
    with pytest.raises(ModelError):
        model.pushing(*arguments)


@pytest.mark.parametrize("arguments", [
    (1e6, 76e6, math.nan),
    (1e6, 76e6, -35.7e-9),
    (1e6, 76e6, 0.0),
    (1e6, math.nan, 35.7e-9),
    (0.0, 76e6, 35.7e-9),
])
def test_fm_term_refuses_a_missing_or_garbled_input(arguments):
    with pytest.raises(ModelError):
        model.frequency_modulation(*arguments)


def test_power_sum_of_two_terms():
    # -107.3 and -114.34 dBc/Hz: 1.862e-11 + 0.368e-11 = 2.230e-11, -106.52 dBc/Hz
    assert model.power_sum(-107.3, -114.34) == pytest.approx(-106.52, abs=0.02)
    assert model.power_sum(-114.34, -107.3) == pytest.approx(-106.52, abs=0.02)
    assert model.power_sum(-110.0, -110.0) == pytest.approx(-106.99, abs=0.01)
    assert model.power_sum(-110.0, -math.inf) == pytest.approx(-110.0)


@pytest.mark.parametrize("levels", [(), (-110.0, math.nan), (-110.0, math.inf)])
def test_power_sum_refuses_nonsense(levels):
    with pytest.raises(ModelError):
        model.power_sum(*levels)


def test_phase_noise_terms_add_as_powers():
    prediction = model.predict(parameters(), 3, 0.6)
    noise = node_noise(vb=35.7e-9, base=(35.7e-9, 35.7e-9))
    found = model.phase_noise_terms(prediction, 0.3, 27.0, 76e6, (0.0, 0.0), noise)
    assert found.leeson == pytest.approx(model.phase_noise(prediction, 0.3, 27.0))
    assert found.vb == pytest.approx(-114.34, abs=0.1)
    assert found.bases == -math.inf and found.gates == -math.inf
    assert found.frequency_modulation == pytest.approx(found.vb)
    assert found.total == pytest.approx(model.power_sum(found.leeson, found.vb))
    assert found.total > max(found.leeson, found.vb)


# noise of the nodes that move the frequency

def test_fm_of_a_common_node_and_its_own_parts_by_hand():
    # vb 20 nV/rtHz at 100 MHz/V: (2 Hz)^2 / (2 (1 MHz)^2) = 2e-12, -116.99 dBc/Hz.
    # Each base's own 10 nV/rtHz at half of it: 2 (0.5 Hz)^2 / (2 (1 MHz)^2) = 2.5e-13, -126.02.
    vb, bases, gates = model.modulation_terms(1e6, 100e6, (0.0, 0.0), node_noise())
    assert vb == pytest.approx(-116.99, abs=0.1)
    assert bases == pytest.approx(-126.02, abs=0.1)
    assert gates == -math.inf
    assert model.power_sum(vb, bases) == pytest.approx(-116.48, abs=0.1)


def test_fm_of_the_gates_by_hand():
    # vmid 5 nV/rtHz at -200 MHz/V: (1 Hz)^2 / 2e12 = 5e-13. Each low gate's own 8 nV/rtHz at
    # -100 MHz/V: 2 (0.8 Hz)^2 / 2e12 = 6.4e-13. Sum 1.14e-12, -119.43 dBc/Hz.
    noise = node_noise(gate_low=(math.hypot(5e-9, 8e-9),) * 2)
    vb, bases, gates = model.modulation_terms(1e6, 0.0, (-200e6, 0.0), noise)
    assert gates == pytest.approx(-119.43, abs=0.1)
    assert vb == -math.inf and bases == -math.inf


def test_fm_of_vmid_and_vhigh_adds_with_their_cross_term():
    # Both at -100 MHz/V and 5 nV/rtHz with no own part at the gates: 0.25 + 0.25 Hz^2/Hz
    # uncorrelated, -126.02 dBc/Hz; (0.5 + 0.5)^2 = 1 Hz^2/Hz when they move as one, -123.01.
    plain = dict(gate_low=(5e-9, 5e-9), gate_high=(5e-9, 5e-9))
    apart = model.modulation_terms(1e6, 0.0, (-100e6, -100e6), node_noise(**plain))[2]
    together = model.modulation_terms(1e6, 0.0, (-100e6, -100e6), node_noise(ladder=1e-15, **plain))[2]
    assert apart == pytest.approx(-126.02, abs=0.1)
    assert together == pytest.approx(-123.01, abs=0.1)


def test_own_noise_is_what_the_common_node_leaves():
    assert model.own_noise(5e-9, 3e-9) == pytest.approx(4e-9)
    assert model.own_noise(3e-9, 3e-9) == 0.0
    with pytest.raises(ModelError, match="below"):
        model.own_noise(2.9e-9, 3e-9)


@pytest.mark.parametrize("changes, reason", [
    (dict(vb=math.nan), "vb noise density"),
    (dict(vmid=-5e-9), "vmid noise density"),
    (dict(vhigh=0.0), "vhigh noise density"),
    (dict(vb=None), "vb noise density"),
    (dict(base=(22e-9,)), "one density per side"),
    (dict(gate_high=(math.inf, 11e-9)), "gate_high p noise density"),
])
def test_garbled_node_noise_fails(changes, reason):
    with pytest.raises(ModelError, match=reason):
        node_noise(**changes)


@pytest.mark.parametrize("changes, reason", [
    (dict(base=(19e-9, 22e-9)), "below"),
    (dict(gate_low=(4e-9, 11e-9)), "below"),
    (dict(ladder=11e-9), "not the noise of two nodes"),
])
def test_node_noise_that_no_circuit_gives_fails(changes, reason):
    with pytest.raises(ModelError, match=reason):
        model.modulation_terms(1e6, 100e6, (-100e6, -100e6), node_noise(**changes))


def test_missing_node_noise_fails():
    found = parameters()
    found.node_noise.pop(0)
    with pytest.raises(ModelError, match="no node noise at band3"):
        model.node_noise(found, 3)
    assert model.node_noise(parameters(), 11) == node_noise()


def test_gain_of_a_bias_node_from_its_stepped_loads():
    # 1 fF more per 10 mV on 0.97 pF lowers the frequency by half of 1 / 970 per 10 mV
    plain = model.frequency(parameters(), 3, 0.6)
    expected = -plain * STEP_CAPACITANCE / (2 * 0.97e-12) / 0.01
    assert model.bias_node_gain(parameters(), 3, 0.6, "vmid") == pytest.approx(expected, rel=2e-3)
    assert model.bias_node_gain(parameters(), 3, 0.6, "vhigh") == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("change, reason", [
    (lambda found: found.stepped_load.pop("vhigh"), "no stepped tank load for bias node"),
    (lambda found: found.stepped_load["vhigh"].pop((3, 0.6)), "no tank load with vhigh stepped"),
    (lambda found: setattr(found, "bias_step", 0.0), "bias node step"),
])
def test_bias_node_gain_without_its_parameters_fails(change, reason):
    found = parameters()
    change(found)
    with pytest.raises(ModelError, match=reason):
        model.bias_node_gain(found, 3, 0.6, "vhigh")


def test_bias_node_gain_of_another_node_fails():
    with pytest.raises(ModelError, match="bias node 'vb'"):
        model.bias_node_gain(parameters(), 3, 0.6, "vb")


# pushing away from mid tuning

def test_equivalent_code_between_and_past_the_codes():
    # 100 MHz a code, falling
    frequencies = {code: 5.4e9 - 100e6 * code for code in range(8)}
    assert model.equivalent_code(5.05e9, frequencies) == pytest.approx(3.5)
    assert model.equivalent_code(5.1e9, frequencies) == pytest.approx(3.0)
    assert model.equivalent_code(5.45e9, frequencies) == pytest.approx(-0.5)
    assert model.equivalent_code(4.6e9, frequencies) == pytest.approx(8.0)
    rising = {code: 4.0e9 + 50e6 * (code - 8) for code in range(8, 16)}
    assert model.equivalent_code(4.125e9, rising) == pytest.approx(10.5)


def test_equivalent_code_of_codes_out_of_order_fails():
    with pytest.raises(ModelError, match="do not move one way"):
        model.equivalent_code(5e9, {0: 5.2e9, 1: 5.3e9, 2: 5.1e9})


def test_pushing_between_codes_follows_the_parabola():
    def parabola(code):
        return 14e6 + 16e6 * code - 0.75e6 * code ** 2

    known = {code: parabola(code) for code in (0, 3, 7)}
    assert model.pushing_at(known, 3.5) == pytest.approx(parabola(3.5))
    assert model.pushing_at(known, 5) == pytest.approx(model.pushing_over_codes(known, [5])[5])
    # the end codes' pushing past them
    assert model.pushing_at(known, -1.0) == pytest.approx(parabola(0))
    assert model.pushing_at(known, 8.6) == pytest.approx(parabola(7))
    with pytest.raises(ModelError, match="outside the measured"):
        model.pushing_at(known, 10.5)


# tuning gain

def test_tuning_gain_of_a_parabola():
    # f = 5 GHz + 400 MHz/V v - 100 MHz/V^2 v^2: central differences are exact inside, and the
    # ends take the chord of their step
    vtunes = (0.0, 0.3, 0.6, 0.9, 1.2)
    curve = [5e9 + 400e6 * v - 100e6 * v ** 2 for v in vtunes]
    gains = model.tuning_gain(vtunes, curve)
    assert gains[1:-1] == pytest.approx([400e6 - 200e6 * v for v in vtunes[1:-1]])
    assert gains[0] == pytest.approx(370e6)
    assert gains[-1] == pytest.approx(190e6)
    assert model.average_tuning_gain(vtunes, curve) == pytest.approx(280e6)
    ratios = model.tuning_gain_ratios(vtunes, curve)
    assert list(ratios) == [0.3, 0.6, 0.9]
    assert ratios[0.3] == pytest.approx(340 / 280)
    assert ratios[0.9] == pytest.approx(220 / 280)


@pytest.mark.parametrize("vtunes, curve, reason", [
    ((0.0, 0.6, 0.3), (5e9, 5.1e9, 5.2e9), "rising"),
    ((0.0, 0.6, 1.2), (5e9, math.nan, 5.2e9), "not finite"),
    ((0.0, 0.6, 1.2), (5e9, 5.1e9), "one frequency each"),
    ((0.0, 0.6, 1.2), (5e9, 5.1e9, 5e9), "does not tune"),
])
def test_tuning_gain_of_a_garbled_curve_fails(vtunes, curve, reason):
    with pytest.raises(ModelError, match=reason):
        model.tuning_gain_ratios(vtunes, curve)


# kicked runs that go on while the envelope moves

def kicked_trace(stop_ns, settle_ns):
    """A 5 GHz sine of 0.5 V that grows to it with a time constant of settle_ns / 5."""
    time = np.arange(0, stop_ns * 1e-9, 10e-12)
    envelope = 0.5 * (1 - 0.9 * np.exp(-time / (settle_ns / 5 * 1e-9)))
    return waveform.Waveform("kicked", {"time": time, "v": envelope * np.sin(2 * np.pi * 5e9 * time)})


def test_only_an_unsettled_case_runs_on():
    settle = {"steady": 1.0, "slow": 12.0}
    asked = []

    def run(stops):
        asked.append(dict(stops))
        return {case: kicked_trace(stop, settle[case]) for case, stop in stops.items()}

    found, simulated = characterise.kicked_runs(run, {"steady": 9.0, "slow": 9.0}, lambda trace: trace["v"])
    assert asked == [{"steady": 9.0, "slow": 9.0}, {"slow": 18.0}]
    assert simulated == pytest.approx(36.0)
    assert found["steady"].window_ns == (4.0, 9.0)
    assert found["slow"].window_ns == (13.0, 18.0)
    assert found["slow"].oscillation.frequency == pytest.approx(5e9, rel=1e-3)


def test_a_run_that_never_settles_fails():
    def run(stops):
        return {case: kicked_trace(stop, 400.0) for case, stop in stops.items()}

    with pytest.raises(waveform.MeasureError, match="band code 3: .*envelope not steady"):
        characterise.kicked_runs(run, {3: 9.0}, lambda trace: trace["v"], "band code")


def test_a_dead_run_does_not_run_on():
    asked = []

    def run(stops):
        asked.append(dict(stops))
        time = np.arange(0, stops[0] * 1e-9, 10e-12)
        return {0: waveform.Waveform("dead", {"time": time, "v": 0.01 * np.sin(2 * np.pi * 5e9 * time)})}

    with pytest.raises(waveform.MeasureError, match="swing"):
        characterise.kicked_runs(run, {0: 9.0}, lambda trace: trace["v"])
    assert asked == [{0: 9.0}]


# the tank's loss by block

def budget_parameters():
    """The toy VCO whose load is the sum of its blocks, with legs in the bank and the core."""
    found = parameters()
    zero = np.zeros(len(GRID))
    conductance = {"bank": 0.2e-3, "legs": 0.05e-3, "varactor": 0.25e-3, "buffer": 0.05e-3}
    found.load_blocks = {(bank, 0.6): {name: Admittance(GRID, zero + value) for name, value in conductance.items()}
                         for bank in range(8)}
    found.core_legs = {0: Admittance(GRID, zero + 0.01e-3), 1: Admittance(GRID, zero + 0.02e-3)}
    return found


def test_loss_budget_adds_up_to_the_model_loss():
    # load 0.5 mS (bank 0.2 with its 0.05 of legs, varactor 0.25, buffer 0.05), coil 0.5 mS,
    # core with its pair off 0 at 0.6 V, of which the core's legs are 0.01 mS
    found = budget_parameters()
    prediction = model.predict(found, 3, 0.6)
    budget = model.loss_budget(found, 3, 0.6, prediction.frequency)
    assert set(budget) == set(model.LOSS_BLOCKS)
    assert sum(budget.values()) == pytest.approx(prediction.loss_conductance, rel=1e-9)
    assert budget["coil"] == pytest.approx(0.5e-3)
    assert budget["bank"] == pytest.approx(0.15e-3)
    assert budget["legs"] == pytest.approx(0.06e-3)
    assert budget["core"] == pytest.approx(-0.01e-3)
    assert budget["varactor"] == pytest.approx(0.25e-3)
    assert model.loss_budget(found, 11, 0.6, prediction.frequency)["legs"] == pytest.approx(0.07e-3)


@pytest.mark.parametrize("change, reason", [
    (lambda found: found.load_blocks.pop((3, 0.6)), "no tank load by block"),
    (lambda found: found.load_blocks[(3, 0.6)].pop("legs"), "no legs"),
    (lambda found: found.core_legs.pop(0), "no core bias legs"),
])
def test_loss_budget_with_a_missing_part_fails(change, reason):
    found = budget_parameters()
    change(found)
    with pytest.raises(ModelError, match=reason):
        model.loss_budget(found, 3, 0.6, 5e9)


def test_loss_budget_outside_its_table_fails():
    with pytest.raises(ModelError, match="outside the table"):
        model.loss_budget(budget_parameters(), 3, 0.6, 8e9)


# netlist edits of the characterisation

CELLS = """* cells
.subckt vco_core tankp tankn ct vb en band3 vcc vddd gnd
Xc2bp emitp switchp cap_cmim w=29.5u l=29.5u
Xrc2tp band3_bar switchp gnd rhigh w=0.5u l=73.5u b=0
Xrc2bp switchp emitp gnd rhigh w=0.5u l=44.1u b=0
Xbleedp emitp gnd gnd rppd w=0.5u l=96u b=0
.ends vco_core
.subckt vco_bank_unit tankp tankn gate gate_bar lift gnd
Xrtopp gate_bar drainp gnd rhigh w=0.5u l=73.5u b=0
Xrbottomp drainp lift gnd rhigh w=0.5u l=44.1u b=0
.ends vco_bank_unit
.subckt vco_bank tankp tankn band2 band1 band0 vddd gnd
Xrlifttop vddd lift gnd rhigh w=0.5u l=9.19u b=0
Xu0_0 tankp tankn gate0 nb0 lift gnd vco_bank_unit
Xu1_0 tankp tankn gate1 nb1 lift gnd vco_bank_unit
.ends vco_bank
.subckt vco_var_half tank vtune vmid vhigh gnd
Xrbias_low gate_low vmid gnd rppd w=0.5u l=7.6u b=0
Rgate_low gate_low varactor_low 4.4
Xvaractor_low vtune varactor_low vtune gnd sg13_lv_nmos w=15u l=0.13u ng=3 m=11
Xrbias_high gate_high vhigh gnd rppd w=0.5u l=7.6u b=0
.ends vco_var_half
.subckt vco_var tankp tankn vtune vmid vhigh gnd
Xp tankp vtune vmid vhigh gnd vco_var_half
Xn tankn vtune vmid vhigh gnd vco_var_half
.ends vco_var
"""


def test_bias_legs_are_metered_below_core_and_bank(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    text, metered = characterise.metered_legs(path)
    # the lift divider ends on a supply and the varactor's bias is no tank block's leg
    assert metered == {"vco_core": ["xrc2tp", "xrc2bp"], "vco_bank_unit": ["xrtopp", "xrbottomp"]}
    assert "Vxrc2tp_leg_a band3_bar xrc2tp_leg_a 0" in text
    assert "Xrc2tp xrc2tp_leg_a xrc2tp_leg_b gnd rhigh w=0.5u l=73.5u b=0" in text
    assert "Xrlifttop vddd lift gnd rhigh" in text and "Xrbias_low gate_low vmid gnd rppd" in text

    (tmp_path / "metered.spice").write_text(text)
    legs = characterise.legs_below(tmp_path / "metered.spice", metered, "vco_bank", "xvco.xbank")
    assert [leg.ends[0] for leg in legs] == ["xvco.xbank.xu0_0.xrtopp_leg_a", "xvco.xbank.xu0_0.xrbottomp_leg_a",
                                             "xvco.xbank.xu1_0.xrtopp_leg_a", "xvco.xbank.xu1_0.xrbottomp_leg_a"]
    assert legs[0].sources == ("v.xvco.xbank.xu0_0.vxrtopp_leg_a", "v.xvco.xbank.xu0_0.vxrtopp_leg_b")


def test_cells_without_bias_legs_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace(" rhigh ", " rppd "))
    with pytest.raises(netlist.NetlistError, match="no bias leg"):
        characterise.metered_legs(path)
    path.write_text(CELLS.replace(".subckt vco_core", ".subckt vco_other").replace(".ends vco_core", ".ends vco_other"))
    with pytest.raises(netlist.NetlistError, match="no .subckt vco_core"):
        characterise.metered_legs(path)


TOP = """* vco
.subckt vco vcc vddd gnd iref en band3 band2 band1 band0 amp2 amp1 amp0 vtune outp outn
Xcore tankp tankn ct vb en band3 vcc vddd gnd vco_core
Xind tankp tankn ct vco_ind
Xbank tankp tankn band2 band1 band0 vddd gnd vco_bank
Xvar tankp tankn vtune vmid vhigh gnd vco_var
Xbias iref amp2 amp1 amp0 vb vbuf vmid vhigh vddd gnd vco_bias
Xbuf tankp tankn vbuf en outp outn vcc gnd vco_buf
Xwire_tankp tankp gnd cparasitic c=12f
.ends vco
"""


def test_pushed_top_moves_the_bias_output_behind_a_source():
    text = characterise.pushed_top(TOP)
    assert "Vpush vb vb_bias {push}" in text
    assert "Xbias iref amp2 amp1 amp0 vb_bias vbuf vmid vhigh vddd gnd vco_bias" in text
    assert "Xcore tankp tankn ct vb en" in text


@pytest.mark.parametrize("top", [TOP.replace("Xbias", "* Xbias"), TOP.replace(" vb vbuf", " vbias vbuf")])
def test_pushed_top_without_one_bias_output_fails(top):
    with pytest.raises(netlist.NetlistError):
        characterise.pushed_top(top)


def test_metered_load_passes_each_tank_block_through_sources():
    text = characterise.load_subcircuit(TOP, metered=True)
    assert "Vbank_tankp tankp bank_tankp 0" in text and "Vbuffer_tankn tankn buffer_tankn 0" in text
    assert "Xvar varactor_tankp varactor_tankn vtune vmid vhigh gnd vco_var" in text
    assert "Xwire_tankp tankp gnd cparasitic" in text
    assert "vco_core" not in text and "vco_ind" not in text


@pytest.mark.parametrize("top, reason", [
    (TOP.replace("Xwire_tankp tankp gnd cparasitic", "Xwire_tankp tankp gnd rppd"), "in no loss block"),
    (TOP.replace("Xbuf tankp tankn", "Xbuf outp outn"), "tank blocks"),
])
def test_metered_load_with_an_unknown_or_missing_block_fails(top, reason):
    with pytest.raises(netlist.NetlistError, match=reason):
        characterise.load_subcircuit(top, metered=True)


def test_node_noise_is_read_at_the_offset(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 9e5 3.0e-8\n 1e6 2.4e-8\n 1.1e6 2.0e-8\n")
    assert characterise.density_at_offset(path) == pytest.approx(2.4e-8)
    path.write_text(" frequency onoise_spectrum\n 9e5 3.0e-8\n 1.05e6 2.4e-8\n 1.1e6 2.0e-8\n")
    with pytest.raises(ModelError, match="no noise at"):
        characterise.density_at_offset(path)
    path.write_text(" frequency onoise_spectrum\n 9e5 3.0e-8\n 1e6 -2.4e-8\n 1.1e6 2.0e-8\n")
    with pytest.raises(ModelError, match="noise density"):
        characterise.density_at_offset(path)
    path.write_text(" frequency onoise_spectrum\n 9e5 3.0e-8\n 1e6 nan\n 1.1e6 2.0e-8\n")
    with pytest.raises(waveform.MeasureError, match="non-finite"):
        characterise.density_at_offset(path)
    path.write_text(" frequency\n 9e5\n 1e6\n 1.1e6\n")
    with pytest.raises(waveform.MeasureError, match="no column"):
        characterise.density_at_offset(path)


def test_noise_nodes_name_the_bases_and_each_gate(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    nodes = characterise.noise_nodes(TOP, netlist.read_subcircuits([path]))
    assert nodes == {"vb": "xvco.vb", "vmid": "xvco.vmid", "vhigh": "xvco.vhigh", "ladder": "xvco.vhigh,xvco.vmid",
                     "base_p": "xvco.xcore.basep", "base_n": "xvco.xcore.basen",
                     "gate_low_p": "xvco.xvar.xp.gate_low", "gate_low_n": "xvco.xvar.xn.gate_low",
                     "gate_high_p": "xvco.xvar.xp.gate_high", "gate_high_n": "xvco.xvar.xn.gate_high"}


def test_noise_nodes_without_a_half_on_each_side_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace("Xn tankn vtune", "Xn tankp vtune"))
    with pytest.raises(netlist.NetlistError, match="one on each of tankp and tankn"):
        characterise.noise_nodes(TOP, netlist.read_subcircuits([path]))


def test_stepped_top_moves_the_varactor_bias_behind_sources():
    text = characterise.stepped_top(TOP)
    assert "Vstep_vmid vmid_var vmid {step_vmid}" in text
    assert "Vstep_vhigh vhigh_var vhigh {step_vhigh}" in text
    assert "Xvar tankp tankn vtune vmid_var vhigh_var gnd vco_var" in text
    assert "Xbias iref amp2 amp1 amp0 vb vbuf vmid vhigh vddd gnd vco_bias" in text
    metered = characterise.load_subcircuit(text, metered=True)
    assert "Xvar varactor_tankp varactor_tankn vtune vmid_var vhigh_var gnd vco_var" in metered
    assert "Vstep_vmid vmid_var vmid {step_vmid}" in metered


def test_stepped_top_without_both_bias_nodes_fails():
    with pytest.raises(netlist.NetlistError, match="does not take vhigh"):
        characterise.stepped_top(TOP.replace("vtune vmid vhigh gnd vco_var", "vtune vmid gnd vco_var"))


def test_pushing_over_codes_gives_back_a_parabola():
    def parabola(code):
        return 14e6 + 16e6 * code - 0.75e6 * code ** 2

    found = model.pushing_over_codes({code: parabola(code) for code in (0, 3, 7)}, range(8))
    assert found == {code: pytest.approx(parabola(code)) for code in range(8)}
    # the same in the upper divider state, given in another order
    found = model.pushing_over_codes({15: parabola(7), 8: parabola(0), 11: parabola(3)}, range(8, 16))
    assert found[12] == pytest.approx(parabola(4))


@pytest.mark.parametrize("known, codes", [
    ({0: 1e6, 7: 2e6}, range(8)),
    ({0: 1e6, 3: math.nan, 7: 2e6}, range(8)),
    ({0: 1e6, 3: 1.5e6, 7: 2e6}, range(9)),
])
def test_pushing_over_codes_refuses_what_it_cannot_fit(known, codes):
    with pytest.raises(model.ModelError):
        model.pushing_over_codes(known, codes)
