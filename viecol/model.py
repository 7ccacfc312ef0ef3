"""Frequency, amplitude, phase noise and tank loss of the VCO from its blocks' admittances."""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
OFFSET_HZ = 1e6


class ModelError(Exception):
    """Parameters that the model cannot use."""


@dataclass(frozen=True)
class Admittance:
    """Differential admittance between tankp and tankn (S) on a rising frequency grid (Hz)."""

    frequency: np.ndarray
    value: np.ndarray

    def __post_init__(self):
        frequency = np.asarray(self.frequency, dtype=float)
        value = np.asarray(self.value, dtype=complex)
        if frequency.ndim != 1 or frequency.shape != value.shape or len(frequency) < 3:
            raise ModelError(f"admittance table of {frequency.shape} frequencies and {value.shape} values")
        if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(value)):
            raise ModelError("admittance table holds a value that is not finite")
        if not np.all(np.diff(frequency) > 0):
            raise ModelError("admittance table's frequencies do not rise")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "value", value)

    def __add__(self, other: Admittance) -> Admittance:
        if not np.array_equal(self.frequency, other.frequency):
            raise ModelError("admittance tables on different frequency grids")
        return Admittance(self.frequency, self.value + other.value)

    def at(self, frequency: float) -> complex:
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ModelError(f"{frequency / 1e9:.4f} GHz lies outside the table")
        real = np.interp(frequency, self.frequency, self.value.real)
        imaginary = np.interp(frequency, self.frequency, self.value.imag)
        return complex(real, imaginary)


def blend(first: Admittance, second: Admittance, fraction: float) -> Admittance:
    return Admittance(first.frequency, first.value + fraction * (second.value - first.value))


@dataclass(frozen=True)
class Resonance:
    frequency: float
    conductance: float
    slope: float


def resonance(admittance: Admittance) -> Resonance:
    """Where the susceptance rises through zero: frequency (Hz), conductance (S), dB/df (S/Hz).

    A falling zero is a pole of the tank and is passed over.
    """
    susceptance = admittance.value.imag
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if len(rising) != 1:
        raise ModelError(f"{len(rising)} rising susceptance zeros between {admittance.frequency[0] / 1e9:g} "
                         f"and {admittance.frequency[-1] / 1e9:g} GHz, exactly one expected")
    index = rising[0]
    low, high = admittance.frequency[index], admittance.frequency[index + 1]
    fraction = -susceptance[index] / (susceptance[index + 1] - susceptance[index])
    frequency = low + fraction * (high - low)
    slope = (susceptance[index + 1] - susceptance[index]) / (high - low)
    return Resonance(frequency, admittance.at(frequency).real, slope)


# frequency

@dataclass(frozen=True)
class CoreState:
    """The core at one base voltage: its admittance and its pair's small-signal values per side."""

    base_voltage: float
    admittance: Admittance
    collector_current: float
    gm: float
    c_pi: float
    c_mu: float
    c_cs: float


@dataclass(frozen=True)
class Balance:
    """Steady state, where the core's conductance cancels the tank's loss."""

    frequency: float
    base_voltage: float
    gm: float
    c_pi: float
    c_mu: float
    c_cs: float
    slope: float


def balance(states: list[CoreState], load: Admittance) -> Balance:
    """Equivalent bias at which core and load have zero conductance at their resonance.

    In steady state the pair conducts in short pulses, and its fundamental transconductance is
    well below the small-signal gm at its DC bias. We stand it in by the small-signal core at the
    base voltage where the loss is just cancelled, so that the emitter's conductance, which shunts
    C2, moves the frequency as it does in the running oscillator.
    """
    states = sorted(states, key=lambda state: state.base_voltage)
    if len(states) < 2:
        raise ModelError("the core needs at least two base voltages")
    found = [resonance(state.admittance + load) for state in states]
    for index in range(len(states) - 1):
        first, second = found[index], found[index + 1]
        if first.conductance > 0 >= second.conductance:
            fraction = first.conductance / (first.conductance - second.conductance)
            low, high = states[index], states[index + 1]

            def between(name):
                return getattr(low, name) + fraction * (getattr(high, name) - getattr(low, name))

            return Balance(
                frequency=first.frequency + fraction * (second.frequency - first.frequency),
                base_voltage=between("base_voltage"),
                gm=between("gm"), c_pi=between("c_pi"), c_mu=between("c_mu"), c_cs=between("c_cs"),
                slope=first.slope + fraction * (second.slope - first.slope),
            )
    raise ModelError(f"the core never cancels the tank's loss between {states[0].base_voltage:g} and "
                     f"{states[-1].base_voltage:g} V, so the model says it does not oscillate")


def lossless_frequency(inductance, c1, c2, c_pi, c_mu, c_cs, c_collector):
    """Equations (3) to (5) of "Comparative Analysis of Differential Colpitts and Cross-Coupled
    VCOs in 180 nm Si-Ge HBT Technology" (Hz), per side.

    Their C2 joins the two emitters, so each emitter sees twice its value, while ours goes to
    ground. We enter half of our C2. inductance is per side, half the differential value, and
    c_collector takes the bank, varactor, buffer and wiring in place of their Cvar.
    """
    c2 = c2 / 2
    denominator = c1 + 2 * c2 + c_pi
    c_a = (c1 * (c2 + c_mu) + c2 * (c_cs + c_collector)) / denominator
    c_b = (c1 * c_pi + (c1 + c_pi) * (c_cs + c_mu + c_collector)) / denominator
    return 1 / (2 * math.pi * math.sqrt(inductance * (2 * c_a + c_b)))


# amplitude

def amplitude(current_per_side, loss_conductance, knee):
    """Tank amplitude per side (V): current-limited below the knee, voltage-limited at it.

    Narrow collector pulses carry a fundamental of twice their mean into each side's
    1 / (2 G) of the differential loss G.
    """
    if loss_conductance <= 0:
        raise ModelError(f"tank loss of {loss_conductance:g} S is not a loss")
    limited_by_current = 2 * current_per_side / (2 * loss_conductance)
    return min(limited_by_current, knee)


# phase noise

def loaded_q(frequency, slope, loss_conductance):
    """Loaded Q from the susceptance slope at resonance, Q = (f / 2 G) dB/df."""
    if loss_conductance <= 0 or slope <= 0:
        raise ModelError(f"loaded Q from a slope of {slope:g} S/Hz and a loss of {loss_conductance:g} S")
    return frequency * slope / (2 * loss_conductance)


def signal_power(amplitude_per_side, loss_conductance):
    """Power (W) that the tank dissipates at a differential peak of twice the amplitude per side."""
    return (2 * amplitude_per_side) ** 2 * loss_conductance / 2


def noise_factor(core_noise, loss_conductance, temperature_c):
    """1 + the core's noise current (A^2/Hz, differential) over the tank loss's own 4kTG."""
    tank_noise = 4 * BOLTZMANN * (temperature_c + KELVIN) * loss_conductance
    if core_noise < 0 or tank_noise <= 0:
        raise ModelError(f"noise factor from {core_noise:g} and {tank_noise:g} A^2/Hz")
    return 1 + core_noise / tank_noise


def leeson(offset, frequency, q, factor, power, temperature_c, flicker_corner=0.0):
    """Leeson's phase noise (dBc/Hz), equation (6) of the comparative analysis above."""
    if min(offset, frequency, q, factor, power) <= 0 or flicker_corner < 0:
        raise ModelError("Leeson's equation needs a positive offset, frequency, Q, noise factor and power")
    thermal = 2 * factor * BOLTZMANN * (temperature_c + KELVIN) / power
    tank = 1 + (frequency / (2 * q * offset)) ** 2
    flicker = 1 + flicker_corner / offset
    return 10 * math.log10(thermal * tank * flicker)


def flicker_corner(frequency, density):
    """Highest frequency (Hz) at which a rising-frequency noise density is still twice its white floor.

    The floor is the density at the highest frequency given. Zero if nothing lies above twice the floor.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 3 or frequency.shape != density.shape or not np.all(np.diff(frequency) > 0):
        raise ModelError("a noise spectrum needs at least three rising frequencies")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ModelError("a noise spectrum holds a density that is not positive")
    above = np.flatnonzero(density >= 2 * density[-1])
    if len(above) == 0:
        return 0.0
    index = above[-1]
    if index + 1 >= len(frequency):
        raise ModelError("the noise spectrum never reaches its white floor")
    # log-log interpolation to the crossing
    x0, x1 = np.log(frequency[index]), np.log(frequency[index + 1])
    y0, y1 = np.log(density[index]), np.log(density[index + 1])
    target = np.log(2 * density[-1])
    return float(np.exp(x0 + (target - y0) * (x1 - x0) / (y1 - y0)))


# the whole VCO at one band code

@dataclass(frozen=True)
class Prediction:
    code: int
    frequency: float
    lossless_frequency: float
    base_voltage: float
    q: float
    loss_conductance: float
    noise_factor: float
    flicker_corner: float
    amplitude: float


def _entry(table, key, what):
    try:
        return table[key]
    except (KeyError, TypeError):
        raise ModelError(f"no {what} for {key!r}") from None


def large_signal_capacitance(running_frequency, linear_frequency, slope):
    """Capacitance (F) that moves a resonance of susceptance slope `slope` (S/Hz) from the
    small-signal frequency to the running one, slope (f - f_linear) + w dC = 0 at f = f_running."""
    if slope <= 0:
        raise ModelError(f"susceptance slope of {slope:g} S/Hz does not rise")
    return -slope * (running_frequency - linear_frequency) / (2 * math.pi * running_frequency)


def running_frequency(steady, capacitance):
    """Frequency (Hz) at balance moved by the running core's large-signal capacitance (F)."""
    return steady.frequency - 2 * math.pi * steady.frequency * capacitance / steady.slope


def _running(parameters, code, load):
    """Steady-state frequency (Hz) of a band code on a tank load without its coil."""
    steady = balance(_entry(parameters.core, code >> 3, "core at band3"), load + parameters.coil)
    return running_frequency(steady, _entry(parameters.large_signal, code >> 3, "large-signal core at band3"))


def frequency(parameters, code, vtune):
    """Steady-state frequency (Hz) of a band code at a tuning voltage."""
    return _running(parameters, code, _entry(parameters.load, (code & 7, vtune), "tank load (bank code, vtune)"))


def predict(parameters, code, vtune):
    """Frequency, loaded Q, noise factor and amplitude of a band code at a tuning voltage.

    band3 picks the core's switched divider sections and the lower three bits the bank.
    The loss is that of the tank load, whose varactor loss is the RF model's gate offset fitted
    as a series resistor, and of the core with its pair off, which still loads the tank through
    C1 and the tails.
    """
    if code not in range(16):
        raise ModelError(f"band code {code!r}, 0 to 15 needed")
    band3, bank = code >> 3, code & 7
    load = _entry(parameters.load, (bank, vtune), "tank load (bank code, vtune)") + parameters.coil
    core = _entry(parameters.core, band3, "core at band3")
    steady = balance(core, load)
    f0 = running_frequency(steady, _entry(parameters.large_signal, band3, "large-signal core at band3"))

    pair_off = min(core, key=lambda state: state.base_voltage)
    loss = (load + pair_off.admittance).at(f0).real
    q = loaded_q(f0, steady.slope, loss)
    core_noise = _entry(parameters.core_noise, band3, "core noise at band3").at(f0).real
    factor = noise_factor(core_noise, loss, parameters.temperature_c)

    # per side, for the lossless equations
    omega = 2 * math.pi * f0
    winding = parameters.coil.at(f0).imag + 1 / (omega * parameters.inductance)
    c_collector = 2 * (load.at(f0).imag - parameters.coil.at(f0).imag + winding) / omega
    c1 = _entry(parameters.divider, "c1", "divider capacitor") + band3 * _entry(parameters.divider, "c1_section", "divider capacitor")
    c2 = _entry(parameters.divider, "c2", "divider capacitor") + band3 * _entry(parameters.divider, "c2_section", "divider capacitor")
    lossless = lossless_frequency(parameters.inductance / 2, c1, c2,
                                  steady.c_pi, steady.c_mu, steady.c_cs, c_collector)

    return Prediction(
        code=code, frequency=f0, lossless_frequency=lossless, base_voltage=steady.base_voltage,
        q=q, loss_conductance=loss, noise_factor=factor,
        flicker_corner=_entry(parameters.flicker_corner, band3, "flicker corner at band3"),
        amplitude=amplitude(_entry(parameters.core_current, band3, "core current at band3"), loss,
                            _entry(parameters.knee, band3, "knee at band3")),
    )


def phase_noise(prediction, amplitude_per_side, temperature_c, offset=OFFSET_HZ):
    """Leeson estimate (dBc/Hz) at an offset, with the signal power of a measured amplitude."""
    power = signal_power(amplitude_per_side, prediction.loss_conductance)
    return leeson(offset, prediction.frequency, prediction.q, prediction.noise_factor, power,
                  temperature_c, prediction.flicker_corner)


# frequency modulation by the nodes that move the frequency

def pushing(frequency, lowered_frequency, step):
    """df/dvb (Hz/V) from the steady frequencies at vb and at vb lowered by step (V)."""
    if not step > 0 or not all(math.isfinite(value) and value > 0 for value in (frequency, lowered_frequency)):
        raise ModelError(f"pushing from {frequency:g} and {lowered_frequency:g} Hz over {step:g} V")
    return (frequency - lowered_frequency) / step


def _pushing_parabola(known):
    if len(known) != 3 or not all(math.isfinite(value) for value in known.values()):
        raise ModelError(f"pushing at {sorted(known)}, three finite codes needed")
    return np.polyfit(list(known), list(known.values()), 2)


def pushing_over_codes(known, codes):
    """Pushing (Hz/V) at every code of one divider state, from a parabola through three codes of it.

    known maps three band codes to their pushing. The pushing grows smoothly with the bank's
    capacitance, so a parabola through both ends and one code between them stands in for runs
    at every code.
    """
    coefficients = _pushing_parabola(known)
    ends = min(known), max(known)
    if not all(ends[0] <= code <= ends[1] for code in codes):
        raise ModelError(f"codes {list(codes)} lie outside the measured {ends[0]} to {ends[1]}")
    return {code: float(np.polyval(coefficients, code)) for code in codes}


# An equivalent code farther than this past the measured ones means a garbled tuning curve
PUSHING_REACH = 3


def equivalent_code(frequency, frequencies):
    """Fractional band code of one divider state whose mid-tuning frequency would be `frequency` (Hz).

    frequencies maps the state's codes to their mid-tuning frequencies, which must move one way
    with the code. Linear between codes and along the end steps past them.
    """
    codes = sorted(frequencies)
    values = np.array([frequencies[code] for code in codes], dtype=float)
    steps = np.diff(values)
    if len(codes) < 2 or not np.all(np.isfinite(values)) or not (np.all(steps > 0) or np.all(steps < 0)):
        raise ModelError(f"mid-tuning frequencies of codes {codes} do not move one way with the code")
    if not math.isfinite(frequency):
        raise ModelError(f"equivalent code of a frequency of {frequency!r} Hz")
    if steps[0] < 0:
        codes, values = codes[::-1], values[::-1]
    index = int(np.clip(np.searchsorted(values, frequency) - 1, 0, len(codes) - 2))
    low, high = values[index], values[index + 1]
    return codes[index] + (frequency - low) * (codes[index + 1] - codes[index]) / (high - low)


def pushing_at(known, code):
    """Pushing (Hz/V) at a fractional code of one divider state, on the parabola of pushing_over_codes.

    A tuning voltage moves the tank as the bank does between two codes, so a point away from mid
    tuning takes the pushing of its equivalent code. Past the measured codes we do not trust the
    parabola, and the end code's pushing stands.
    """
    coefficients = _pushing_parabola(known)
    ends = min(known), max(known)
    if not ends[0] - PUSHING_REACH <= code <= ends[1] + PUSHING_REACH:
        raise ModelError(f"equivalent code {code:.2f} lies more than {PUSHING_REACH:g} codes outside "
                         f"the measured {ends[0]} to {ends[1]}")
    return float(np.polyval(coefficients, min(max(code, ends[0]), ends[1])))


# The varactor slices' bias nodes, by the names of their ports on vco_var
BIAS_NODES = ("vmid", "vhigh")


def bias_node_gain(parameters, code, vtune, node):
    """df/dv (Hz/V) of one slice's bias node on both sides, from tank loads with the node stepped.

    stepped_load holds each load with the node lowered and raised by bias_step (V), so this is a
    central difference on the model's steady frequency. It is small-signal, like the model's
    tuning curves, and the swing at the gates smooths the varactor's C-V curve in the running
    oscillator, so near a slice's edge it reads high.
    """
    if node not in BIAS_NODES:
        raise ModelError(f"bias node {node!r}, one of {', '.join(BIAS_NODES)} needed")
    stepped = _entry(_entry(parameters.stepped_load, node, "stepped tank load for bias node"),
                     (code & 7, vtune), f"tank load with {node} stepped (bank code, vtune)")
    if len(stepped) != 2:
        raise ModelError(f"tank load with {node} stepped needs a lowered and a raised table")
    step = parameters.bias_step
    if not isinstance(step, (int, float)) or not step > 0:
        raise ModelError(f"bias node step of {step!r} V")
    lowered, raised = stepped
    return (_running(parameters, code, raised) - _running(parameters, code, lowered)) / (2 * step)


def _modulation(offset, frequency_noise):
    """Phase noise (dBc/Hz) in each sideband of a frequency noise (Hz^2/Hz), (df)^2 / (2 fm^2)."""
    if frequency_noise == 0:
        return -math.inf
    return 10 * math.log10(frequency_noise / (2 * offset ** 2))


def frequency_modulation(offset, pushing, density):
    """Phase noise (dBc/Hz) of a noise density (V/rtHz) at the offset on a node that pushes the frequency (Hz/V).

    The noise moves the frequency by K v_n per rtHz, and narrow-band FM puts
    L = (K v_n)^2 / (2 fm^2) into each sideband.
    """
    if not offset > 0 or not density > 0 or not math.isfinite(density) or not math.isfinite(pushing):
        raise ModelError(f"FM term from a pushing of {pushing:g} Hz/V, {density:g} V/rtHz and an offset of {offset:g} Hz")
    return _modulation(offset, (pushing * density) ** 2)


def power_sum(*levels):
    """Noise levels in dB added as powers."""
    if not levels or any(math.isnan(level) or level == math.inf for level in levels):
        raise ModelError(f"power sum of {levels}")
    total = sum(10 ** (level / 10) for level in levels)
    return 10 * math.log10(total) if total > 0 else -math.inf


@dataclass(frozen=True)
class NodeNoise:
    """Noise densities (V/rtHz) at the model's offset on the nodes that move the frequency.

    Pairs are the p and n sides. ladder is the density of v(vhigh) - v(vmid), from which the
    part that the two bias nodes share through their ladder follows.
    """

    vb: float
    base: tuple
    vmid: float
    vhigh: float
    ladder: float
    gate_low: tuple
    gate_high: tuple

    def __post_init__(self):
        densities = {"vb": self.vb, "vmid": self.vmid, "vhigh": self.vhigh, "ladder": self.ladder}
        for name in ("base", "gate_low", "gate_high"):
            pair = getattr(self, name)
            if not isinstance(pair, tuple) or len(pair) != 2:
                raise ModelError(f"{name} noise needs one density per side, not {pair!r}")
            densities |= {f"{name} {side}": value for side, value in zip("pn", pair)}
        for name, value in densities.items():
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} noise density of {value!r} V/rtHz")

    def cross(self):
        """Real part of the cross density of vmid and vhigh (V^2/Hz)."""
        found = (self.vmid ** 2 + self.vhigh ** 2 - self.ladder ** 2) / 2
        if abs(found) > self.vmid * self.vhigh * (1 + 1e-6):
            raise ModelError(f"vmid {self.vmid:g}, vhigh {self.vhigh:g} and their difference {self.ladder:g} V/rtHz "
                             "are not the noise of two nodes")
        return found


def own_noise(total, common):
    """A side's own part (V/rtHz) of a node's noise, sqrt(total^2 - common^2).

    We split each node into its common node's noise (vb for a base, vmid or vhigh for a gate)
    and a remainder that is uncorrelated with it by construction, so the two add in power.
    The remainder's sources are that side's own feed or gate leg and device.
    """
    if total >= common:
        return math.sqrt(total ** 2 - common ** 2)
    # rounding of the simulator's seven digits
    if common - total <= 1e-6 * common:
        return 0.0
    raise ModelError(f"node noise of {total:g} V/rtHz below the {common:g} V/rtHz of its common node")


@dataclass(frozen=True)
class PhaseNoise:
    """Leeson's term, the FM terms of vb, the bases and the varactor gates, and their power sum (dBc/Hz)."""

    leeson: float
    vb: float
    bases: float
    gates: float
    total: float

    @property
    def frequency_modulation(self):
        return power_sum(self.vb, self.bases, self.gates)


def modulation_terms(offset, pushing, gate_gains, noise):
    """FM terms (dBc/Hz) of vb, the bases and the varactor gates at an offset.

    pushing is df/dvb (Hz/V) and gate_gains the df/dv of vmid and vhigh (Hz/V), each with both
    sides moved together. One side's node alone moves the frequency by half of that, and the
    two sides' own parts are uncorrelated, so they add in power.
    """
    if not offset > 0 or not all(math.isfinite(gain) for gain in (pushing, *gate_gains)) or len(gate_gains) != 2:
        raise ModelError(f"FM terms from a pushing of {pushing!r} Hz/V, gate gains {gate_gains!r} and an offset of {offset!r} Hz")
    gain_low, gain_high = gate_gains

    vb = _modulation(offset, (pushing * noise.vb) ** 2)
    bases = _modulation(offset, sum((pushing / 2 * own_noise(total, noise.vb)) ** 2 for total in noise.base))

    # vmid and vhigh share their ladder, so their common parts add with the cross term
    common = (gain_low * noise.vmid) ** 2 + (gain_high * noise.vhigh) ** 2 + 2 * gain_low * gain_high * noise.cross()
    own = sum((gain / 2 * own_noise(total, bias)) ** 2
              for gain, bias, pair in ((gain_low, noise.vmid, noise.gate_low), (gain_high, noise.vhigh, noise.gate_high))
              for total in pair)
    gates = _modulation(offset, max(common, 0.0) + own)
    return vb, bases, gates


def node_noise(parameters, code):
    """The model.NodeNoise of a band code's divider state."""
    found = _entry(parameters.node_noise, code >> 3, "node noise at band3")
    if not isinstance(found, NodeNoise):
        raise ModelError(f"node noise at band3 {code >> 3} is {found!r}, not a NodeNoise")
    return found


def phase_noise_terms(prediction, amplitude_per_side, temperature_c, pushing, gate_gains, noise, offset=OFFSET_HZ):
    """Leeson's and the FM terms at an offset, with noise the model.NodeNoise at that offset."""
    leeson_term = phase_noise(prediction, amplitude_per_side, temperature_c, offset)
    vb, bases, gates = modulation_terms(offset, pushing, gate_gains, noise)
    return PhaseNoise(leeson_term, vb, bases, gates, power_sum(leeson_term, vb, bases, gates))


# tuning gain

def tuning_gain(vtunes, frequencies):
    """df/dvtune (Hz/V) at each tuning point, central differences inside and one-sided at the ends."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(vtunes) < 2 or vtunes.shape != frequencies.shape or not np.all(np.diff(vtunes) > 0):
        raise ModelError("a tuning curve needs at least two rising tuning voltages, one frequency each")
    if not np.all(np.isfinite(frequencies)):
        raise ModelError("a tuning curve holds a frequency that is not finite")
    gains = np.empty(len(vtunes))
    gains[0] = (frequencies[1] - frequencies[0]) / (vtunes[1] - vtunes[0])
    gains[-1] = (frequencies[-1] - frequencies[-2]) / (vtunes[-1] - vtunes[-2])
    gains[1:-1] = (frequencies[2:] - frequencies[:-2]) / (vtunes[2:] - vtunes[:-2])
    return gains


def average_tuning_gain(vtunes, frequencies):
    """Mean df/dvtune (Hz/V) from the first tuning point to the last."""
    tuning_gain(vtunes, frequencies)
    return (frequencies[-1] - frequencies[0]) / (vtunes[-1] - vtunes[0])


def tuning_gain_ratios(vtunes, frequencies, span=(0.2, 1.0)):
    """Gain at each tuning point inside span (V) over the average gain, by tuning voltage."""
    average = average_tuning_gain(vtunes, frequencies)
    if average == 0:
        raise ModelError("the tuning curve does not tune, so its gain has no ratio")
    inside = {vtune: gain / average for vtune, gain in zip(vtunes, tuning_gain(vtunes, frequencies))
              if span[0] <= vtune <= span[1]}
    if not inside:
        raise ModelError(f"no tuning point between {span[0]:g} and {span[1]:g} V")
    return inside


# the tank's loss by block

LOSS_BLOCKS = ("coil", "core", "bank", "varactor", "buffer", "legs")


def loss_budget(parameters, code, vtune, frequency):
    """The tank's loss (S, differential) by block at a band code, tuning voltage and frequency.

    The core is the one with its pair off, as in predict(). The rhigh bias legs of the bank and
    of the core's switched sections are taken out of their blocks and counted as legs.
    """
    if code not in range(16):
        raise ModelError(f"band code {code!r}, 0 to 15 needed")
    band3, bank = code >> 3, code & 7
    pair_off = min(_entry(parameters.core, band3, "core at band3"), key=lambda state: state.base_voltage)
    blocks = _entry(parameters.load_blocks, (bank, vtune), "tank load by block at (bank code, vtune)")

    def block(name):
        return _entry(blocks, name, f"{name} in the tank load at bank code {bank}, vtune {vtune:g} V").at(frequency).real

    core_legs = _entry(parameters.core_legs, band3, "core bias legs at band3").at(frequency).real
    return {
        "coil": parameters.coil.at(frequency).real,
        "core": pair_off.admittance.at(frequency).real - core_legs,
        "bank": block("bank") - block("legs"),
        "varactor": block("varactor"),
        "buffer": block("buffer"),
        "legs": block("legs") + core_legs,
    }
