import math
from types import SimpleNamespace

import numpy as np
import pytest

from viecol import model
from viecol.model import Admittance, CoreState, ModelError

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


def parameters():
    load = {(bank, 0.6): tank(0.5e-3, capacitance=C_TANK - 0.2e-12 - 0.01e-12 * bank) for bank in range(8)}
    zero = Admittance(GRID, np.zeros(len(GRID)))
    return SimpleNamespace(
        temperature_c=27.0, core={0: core_states(), 1: core_states()},
        core_noise={0: Admittance(GRID, np.full(len(GRID), 1e-23)), 1: Admittance(GRID, np.full(len(GRID), 1e-23))},
        flicker_corner={0: 1e5, 1: 1e5}, core_current={0: 1e-3, 1: 1e-3}, knee={0: 0.7, 1: 0.7},
        load=load, load_rf={bank: tank(0.5e-3, capacitance=0, inductance=1e3) for bank in range(8)},
        coil=Admittance(GRID, 0.5e-3 + zero.value), inductance=L_TANK,
        divider={"c1": 1.4e-12, "c2": 0.7e-12, "c2_section": 1.3e-12},
    )


def test_prediction_of_the_toy_vco():
    found = model.predict(parameters(), 3, 0.6)
    assert found.frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(L_TANK * 0.97e-12)), rel=1e-4)
    assert found.base_voltage == pytest.approx(0.65)
    assert found.noise_factor > 1


@pytest.mark.parametrize("change, reason", [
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
