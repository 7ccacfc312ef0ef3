"""Block simulations that give the model its parameters at one corner."""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from viecol import measure, model, netlist, sim, waveform

# Frequency grid of every admittance table
GRID_START_HZ = 3.0e9
GRID_STOP_HZ = 7.0e9
GRID_POINTS = 401

# Base voltages at which the core is characterised, from off to beyond its bias
BASE_VOLTAGES = tuple(round(0.60 + 0.02 * step, 2) for step in range(26))
VTUNE_POINTS = (0.0, 0.3, 0.6, 0.9, 1.2)
MID_TUNING = 0.6
BANK_CODES = range(8)

# Collector noise of one pair transistor, for its flicker corner
FLICKER_SCAN_HZ = (1e3, 1e7)
LOAD_CELL = "vco_tank_load"

# Step on a varactor slice's bias node for its gain on the frequency
BIAS_STEP_V = 0.01


@dataclass
class Parameters:
    """Everything the model takes from one corner's block simulations."""

    temperature_c: float
    core: dict            # band3 -> list of model.CoreState
    core_noise: dict      # band3 -> model.Admittance-like table of noise current (A^2/Hz) in .value.real
    flicker_corner: dict  # band3 -> Hz
    core_current: dict    # band3 -> collector current per side at the running bias code (A)
    node_noise: dict      # band3 -> model.NodeNoise, the whole circuit on its running bias
    knee: dict            # band3 -> amplitude per side at which a base-collector junction or a clamp conducts (V)
    large_signal: dict    # band3 -> capacitance (F) by which the running core departs from its state at balance
    load: dict            # (bank code, vtune) -> model.Admittance
    load_blocks: dict     # (bank code, vtune) -> {block: conductance table (S) in .value.real}, parts of load
    stepped_load: dict    # bias node -> {(bank code, vtune): (lowered, raised) model.Admittance}
    bias_step: float      # V, by which stepped_load moves each bias node
    core_legs: dict       # band3 -> conductance table (S) of the core's bias legs, pair off
    coil: model.Admittance
    inductance: float     # differential, at 1 GHz
    divider: dict         # name -> capacitance (F): c1, c2, c1_section, c2_section
    transient_ns: float   # simulated time of the characterisation's kicked runs


def _supplies():
    return ["Vvcc vcc 0 {vdd}", "Vvddd vddd 0 {vddd}"]


def _control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
            *lines, ".endc", ".end", ""]


def _ac(output, plus="v(tankp)", minus="v(tankn)"):
    """An .ac sweep that writes the differential admittance seen by a 1 A probe between the tank nodes."""
    return [f"ac lin {GRID_POINTS} {GRID_START_HZ:g} {GRID_STOP_HZ:g}",
            f"let admittance = 1 / ({plus} - {minus})",
            "let y_real = real(admittance)", "let y_imag = imag(admittance)",
            f"wrdata {output} y_real y_imag"]


def _admittance(path):
    table = waveform.read_wrdata(path, scale="frequency")
    return model.Admittance(table["frequency"], table["y_real"] + 1j * table["y_imag"])


# core

def _core_lines(signoff, band3, base_voltage_line, cells=None):
    return [
        f"Viecol core characterisation, band3 {band3}",
        f".include {signoff.header}", f".include {cells or signoff.netlist}",
        *_supplies(),
        "Ven en_drive 0 {vddd}", "Ren en_drive en 1k",
        f"Vband3 band3_drive 0 {{vddd*{band3}}}", "Rband3 band3_drive band3 1k",
        *base_voltage_line,
        "Xcore tankp tankn ct vb en band3 vcc vddd 0 vco_core",
        "* Bench chokes feed the collectors from ct and are open at 5 GHz, so the probe sees the core alone",
        f"Lchokep tankp ct {CHOKE_H:g}", f"Lchoken tankn ct {CHOKE_H:g}",
        "Iprobe tankn tankp dc 0 ac 1",
    ]


PAIR = "@q.xcore.xqp.qnpn13g2"
PAIR_VALUES = {"ic": "ic", "ib": "ib", "gm": "gm", "cbe": "cbe", "cbex": "cbex", "cbc": "cbc", "cbcx": "cbcx",
               "cbep": "cbep", "cbcp": "cbcp"}


def _echo_pair(tag):
    lines = []
    for name, parameter in PAIR_VALUES.items():
        lines += [f"let {name}_{tag} = {PAIR}[{parameter}]", f"echo \"{name}_{tag} = $&{name}_{tag}\""]
    return lines


CHOKE_H = 1e-6


def _without_chokes(admittance):
    # the two chokes in series across the tank
    return model.Admittance(admittance.frequency,
                            admittance.value - 1 / (2j * np.pi * admittance.frequency * 2 * CHOKE_H))


def core_states(signoff, band3):
    """The core's admittance and pair values at each base voltage, from a source on vb."""
    lines = _core_lines(signoff, band3, ["* Base voltage from the bench in place of the replica",
                                         "Vbase vb 0 {base}", f".param base={BASE_VOLTAGES[0]}"])
    control = []
    for index, base in enumerate(BASE_VOLTAGES):
        control += [f"alterparam base={base}", "reset", "op", *_echo_pair(f"b{index}"),
                    *_ac(f"core_{band3}_{index}.txt")]
    name = f"core_{band3}"
    log = sim.run_text("\n".join(lines + _control(control)), signoff, name)

    states = []
    for index, base in enumerate(BASE_VOLTAGES):
        value = {key: sim.measured(log, f"{key}_b{index}") for key in PAIR_VALUES}
        # VBIC's parasitic transistor: its emitter junction is the outer base-collector, its collector the substrate
        states.append(model.CoreState(
            base_voltage=base,
            admittance=_without_chokes(_admittance(signoff.folder / f"core_{band3}_{index}.txt")),
            collector_current=value["ic"], gm=value["gm"],
            c_pi=value["cbe"] + value["cbex"],
            c_mu=value["cbc"] + value["cbcx"] + value["cbep"],
            c_cs=value["cbcp"],
        ))
    return states


def _running_bias(amp):
    """The bias block on its reference at an amplitude code, driving vb."""
    bits = [(amp >> bit) & 1 for bit in (2, 1, 0)]
    bias = [
        "* Reference current from a PMOS mirror on vcc, as in the whole-circuit fixture",
        "Iref_sink mirror_gate 0 100u",
        "Xmirror_in mirror_gate mirror_gate vcc vcc sg13_lv_pmos w=100u l=1u ng=10 as=19p ad=19p ps=126u pd=126u",
        "Xmirror_out iref mirror_gate vcc vcc sg13_lv_pmos w=100u l=1u ng=10 as=19p ad=19p ps=126u pd=126u",
        *[f"Vamp{bit} amp{bit}_drive 0 {{vddd*{value}}}\nRamp{bit} amp{bit}_drive amp{bit} 1k"
          for bit, value in zip((2, 1, 0), bits)],
        "Xbias iref amp2 amp1 amp0 vb vbuf vmid vhigh vddd 0 vco_bias",
    ]
    return bias


def core_noise(signoff, band3, amp):
    """Differential noise current of the core on its own replica bias at RF, its pair's flicker corner,
    collector current and knee."""
    bias = _running_bias(amp)
    lines = _core_lines(signoff, band3, bias)
    control = [
        "op", *_echo_pair("run"),
        "echo \"ct_run = $&v(ct)\"", "echo \"vb_run = $&v(vb)\"",
        f"noise v(tankp,tankn) Iprobe lin {GRID_POINTS} {GRID_START_HZ:g} {GRID_STOP_HZ:g}",
        "setplot noise1", f"wrdata noise_{band3}_rf.txt inoise_spectrum",
    ]
    name = f"noise_{band3}"
    log = sim.run_text("\n".join(lines + _control(control)), signoff, name)

    rf = waveform.read_wrdata(signoff.folder / f"noise_{band3}_rf.txt", scale="frequency")
    density = model.Admittance(rf["frequency"], rf["inoise_spectrum"] ** 2)
    current = sim.measured(log, "ic_run")
    corner = pair_flicker_corner(signoff, band3, sim.measured(log, "ib_run"), sim.measured(log, "ct_run"))
    collector = sim.measured(log, "ct_run")
    knee = min(collector - sim.measured(log, "vb_run") + BASE_COLLECTOR_ON,
               collector - signoff.vdd + clamp_on(signoff.temp))
    return density, corner, current, knee


# noise of the nodes that move the frequency

# Inside vco_core and vco_var_half, as the schematics name them and the core's layout labels them
BASE_NODES = {"p": "basep", "n": "basen"}
GATE_NODES = {"low": "gate_low", "high": "gate_high"}


def noise_nodes(top_text, cells):
    """ngspice names of the nodes whose noise moves the frequency, in the bench fixture.

    Keys are vb, base_p, base_n, vmid, vhigh, ladder (vhigh against vmid) and gate_low_p and so on.
    """
    core = _placement(top_text, "vco_core")[1][0].lower()
    varactor = _placement(top_text, "vco_var")[1][0].lower()
    if "vco_var" not in cells:
        raise netlist.NetlistError("no .subckt vco_var")
    halves = {}
    for words in cells["vco_var"][1]:
        if _cell(words) == "vco_var_half":
            tank = [word for word in words[1:] if "=" not in word][0].lower()
            halves.setdefault(tank, []).append(words[0].lower())
    if sorted(halves) != ["tankn", "tankp"] or any(len(found) != 1 for found in halves.values()):
        raise netlist.NetlistError(f"vco_var places its halves on {halves}, one on each of tankp and tankn expected")

    nodes = {"vb": "xvco.vb", "vmid": "xvco.vmid", "vhigh": "xvco.vhigh", "ladder": "xvco.vhigh,xvco.vmid"}
    for side, node in BASE_NODES.items():
        nodes[f"base_{side}"] = f"xvco.{core}.{node}"
    for slice_name, node in GATE_NODES.items():
        for side in "pn":
            nodes[f"gate_{slice_name}_{side}"] = f"xvco.{varactor}.{halves[f'tank{side}'][0]}.{node}"
    return nodes


def node_noise(signoff, band3, amp):
    """Noise density (V/rtHz) at the model's offset on vb, the bases, vmid, vhigh and the varactor
    gates, from .noise on the whole circuit in the bench fixture at its running bias.

    The density changes little with the bank code or the tuning voltage at 1 MHz, where the tank
    is a short through the coil, so we take it at mid tuning and one bank code per divider state.
    """
    nodes = noise_nodes(sim.TOP.read_text(), netlist.read_subcircuits([signoff.netlist]))
    deck = sim.Deck(f"Viecol node noise, band3 {band3}",
                    params={"band": 8 * band3, "amp": amp, "vtune": MID_TUNING},
                    lines=["* Input of the .noise runs, on the ideal supply so that it loads nothing",
                           "Inoise_input vcc 0 dc 0 ac 1"])
    # Each .noise run makes a spectrum plot and an integrated one
    for index, (name, node) in enumerate(nodes.items()):
        deck.control += [f"noise v({node}) Inoise_input lin 3 {0.9 * model.OFFSET_HZ:g} {1.1 * model.OFFSET_HZ:g}",
                         f"setplot noise{2 * index + 1}", f"wrdata node_noise_{band3}_{name}.txt onoise_spectrum"]
    sim.run(deck, signoff, f"node_noise_{band3}")
    found = {name: density_at_offset(signoff.folder / f"node_noise_{band3}_{name}.txt") for name in nodes}
    return model.NodeNoise(
        vb=found["vb"], base=(found["base_p"], found["base_n"]),
        vmid=found["vmid"], vhigh=found["vhigh"], ladder=found["ladder"],
        gate_low=(found["gate_low_p"], found["gate_low_n"]), gate_high=(found["gate_high_p"], found["gate_high_n"]),
    )


def density_at_offset(path):
    """The noise density (V/rtHz) at the model's offset from a .noise spectrum written around it."""
    table = waveform.read_wrdata(path, scale="frequency")
    at_offset = np.flatnonzero(np.isclose(table["frequency"], model.OFFSET_HZ, rtol=1e-6))
    if len(at_offset) != 1:
        raise model.ModelError(f"{path}: no noise at {model.OFFSET_HZ:g} Hz")
    density = table["onoise_spectrum"][at_offset[0]]
    if not np.isfinite(density) or density <= 0:
        raise model.ModelError(f"{path}: noise density {density:g} V/rtHz")
    return float(density)


def pair_flicker_corner(signoff, band3, base_current, collector_voltage):
    """Corner (Hz) of one pair transistor's collector noise, where its 1/f part equals the white part.

    The transistor sits alone at the core's base current, fed by a noiseless source, so that the
    collector noise is the device's own. We take the white floor at 10 MHz, below the beta corner.
    """
    cells = netlist.read_subcircuits([signoff.netlist])
    pair = [words for words in cells.get("vco_core", ([], []))[1] if words[0].lower() == "xqp"]
    if len(pair) != 1:
        raise netlist.NetlistError(f"{signoff.netlist}: vco_core has {len(pair)} instances Xqp, expected one")
    words = pair[0]
    model_name = [word for word in words[1:] if "=" not in word][-1]
    size = " ".join(word for word in words[1:] if "=" in word)
    lines = [f"Viecol pair flicker corner, band3 {band3}", f".include {signoff.header}", f".include {signoff.netlist}",
             f"Ibase 0 base dc {base_current:.6e} ac 1",
             f"Xpair collector base 0 0 {model_name} {size}",
             f"Vsupply supply 0 {collector_voltage:.4f}", "Vsense supply collector 0",
             "* Collector current as a noiseless voltage, 1 V per A",
             "Hsense current 0 Vsense 1", "Rcurrent current 0 1g"]
    control = [f"noise v(current) Ibase dec 10 {FLICKER_SCAN_HZ[0]:g} {FLICKER_SCAN_HZ[1]:g}",
               "setplot noise1", f"wrdata flicker_{band3}.txt onoise_spectrum"]
    sim.run_text("\n".join(lines + _control(control)), signoff, f"flicker_{band3}")
    table = waveform.read_wrdata(signoff.folder / f"flicker_{band3}.txt", scale="frequency")
    return model.flicker_corner(table["frequency"], table["onoise_spectrum"] ** 2)


# large-signal core

# Bank code of the equivalent tank in the large-signal runs, mid-band in each divider state
LARGE_SIGNAL_BANK = 3


def core_large_signal(signoff, band3, amp, core, load, coil_admittance):
    """Capacitance (F, differential) by which the running core's susceptance departs from that of its
    state at balance, from a kicked transient of the core on its own bias with an equivalent tank.

    The clamps and the pair's class-C pulses hold the swing, and the current above what balances the
    loss moves the frequency, which the small-signal states cannot show. The coil is its own block.
    A capacitor and a resistor across the tank stand in for bank, varactor and buffer at one code,
    so that the run is of the core alone.
    """
    if (LARGE_SIGNAL_BANK, MID_TUNING) not in load:
        raise model.ModelError(f"no tank load at bank code {LARGE_SIGNAL_BANK} and mid tuning")
    tank = load[(LARGE_SIGNAL_BANK, MID_TUNING)]
    linear = model.balance(core, tank + coil_admittance)
    at_balance = tank.at(linear.frequency)
    capacitance = at_balance.imag / (2 * np.pi * linear.frequency)
    if capacitance <= 0 or at_balance.real <= 0:
        raise model.ModelError(f"tank load of {at_balance} S at {linear.frequency / 1e9:.4f} GHz is not a lossy capacitor")
    equivalent = model.Admittance(tank.frequency, at_balance.real + 2j * np.pi * tank.frequency * capacitance)
    linear = model.balance(core, equivalent + coil_admittance)

    lines = [f"Viecol large-signal core, band3 {band3}", f".include {signoff.header}", f".include {signoff.netlist}",
             *_supplies(), "Ven en_drive 0 {vddd}", "Ren en_drive en 1k",
             f"Vband3 band3_drive 0 {{vddd*{band3}}}", "Rband3 band3_drive band3 1k",
             *_running_bias(amp),
             "Xcore tankp tankn ct vb en band3 vcc vddd 0 vco_core",
             "Xind tankp tankn ct vco_ind",
             "* Bank, varactor and buffer at the reference code",
             f"Cequivalent tankp tankn {capacitance:.6g}", f"Requivalent tankp tankn {1 / at_balance.real:.6g}",
             sim.KICK.replace("xvco.", "")]
    name = f"large_signal_{band3}_amp{amp}"

    def run(stops):
        control = [f"tran 2p {stops[band3]:g}n 0 2p", f"wrdata {name}.txt v(tankp) v(tankn)"]
        sim.run_text("\n".join(lines + _control(control)), signoff, f"{name}_{stops[band3]:g}ns")
        return {band3: waveform.read_wrdata(signoff.folder / f"{name}.txt")}

    found, simulated = kicked_runs(run, {band3: sim.KICK_STOP_NS},
                                   lambda trace: trace["v(tankp)"] - trace["v(tankn)"], "large-signal core, band3")
    running = found[band3].oscillation
    return model.large_signal_capacitance(running.frequency, linear.frequency, linear.slope), simulated


# kicked runs that go on while the envelope moves

KICK_WINDOW_LENGTH_NS = sim.KICK_WINDOW_NS[1] - sim.KICK_WINDOW_NS[0]
# An unsettled run is run again from the kick at twice its time, up to this
RUN_ON_LIMIT_NS = 4 * sim.KICK_STOP_NS


def kick_window(stop_ns):
    """The late window (ns) of a kicked run that stops at stop_ns, as long as sim.KICK_WINDOW_NS."""
    return stop_ns - KICK_WINDOW_LENGTH_NS, stop_ns


@dataclass(frozen=True)
class Kicked:
    trace: waveform.Waveform
    oscillation: measure.Oscillation
    window_ns: tuple


def kicked_runs(run, stops, signal, what="case"):
    """Kicked runs of several cases, each run again at twice its time while its envelope still moves.

    run(stops) runs each case of stops to its time (ns) and returns each case's trace, and
    signal(trace) is the voltage that measure.oscillation reads in the late window. Returns each
    case's settled run and the simulated time of every run (ns).

    ngspice in batch mode cannot go on with a finished transient, and a paused one prints an
    interruption that sim.run_text takes for a failure, so an unsettled case runs again from
    its kick. Settled cases run once, to the time that they were given.
    """
    pending = dict(stops)
    found = {}
    simulated = 0.0
    while pending:
        traces = run(pending)
        simulated += sum(pending.values())
        longer = {}
        for case, stop in pending.items():
            start, end = kick_window(stop)
            try:
                running = measure.oscillation(traces[case].time, signal(traces[case]), start * 1e-9, end * 1e-9)
            except waveform.UnsteadyError as error:
                if 2 * stop > RUN_ON_LIMIT_NS:
                    raise waveform.MeasureError(f"{what} {case}: {error}") from None
                print(f"{what} {case}: {error}; running again to {2 * stop:g} ns", file=sys.stderr)
                longer[case] = 2 * stop
                continue
            except waveform.MeasureError as error:
                # A dead or coarsely sampled run fails as it is, since more time would not help.
                raise waveform.MeasureError(f"{what} {case}: {error}") from None
            found[case] = Kicked(traces[case], running, (start, end))
        pending = longer
    return found, simulated


# The collector's lowest point forward-biases the base-collector junction near this voltage
# (Viecol architecture, "Operation").
BASE_COLLECTOR_ON = 0.45

# The swing clamps conduct once the tank falls this far below vcc. The values are the swing plus
# vcc - ct, read from kicked transients of the schematic in band 0 at tt, fast_cold and slow_hot.
CLAMP_ON_27C = 0.88
CLAMP_TEMPCO = -1.0e-3


def clamp_on(temperature_c):
    """Voltage (V) below vcc at which the swing clamps conduct."""
    return CLAMP_ON_27C + CLAMP_TEMPCO * (temperature_c - 27)


# everything else at the tank

# The blocks at the tank other than core and coil, by the names that the loss budget gives them
TANK_BLOCKS = {"vco_bank": "bank", "vco_var": "varactor", "vco_buf": "buffer"}
TANK_NODES = ("tankp", "tankn")
WIRING = "cparasitic"


def load_subcircuit(top_text, metered=False):
    """The vco top level without its core and coil: bank, varactor, buffer, bias and wiring.

    Metered, each block's tank nodes pass through 0 V sources V<block>_tankp and V<block>_tankn,
    so that a run can read the power that the block takes.
    """
    kept = []
    inside = False
    placed = []
    for line in top_text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "vco":
            inside = True
            kept.append(" ".join([words[0], LOAD_CELL, *words[2:]]))
            continue
        if inside and head.startswith("x"):
            cell = [word for word in words[1:] if "=" not in word][-1].lower()
            nodes = [word.lower() for word in words[1:] if "=" not in word][:-1]
            if cell in ("vco_core", "vco_ind") or "ct" in nodes:
                continue
            if metered and set(nodes) & set(TANK_NODES) and cell != WIRING:
                if cell not in TANK_BLOCKS:
                    raise netlist.NetlistError(f"{sim.TOP}: {words[0]} ({cell}) at the tank is in no loss block")
                block = TANK_BLOCKS[cell]
                placed.append(block)
                for node in TANK_NODES:
                    kept.append(f"V{block}_{node} {node} {block}_{node} 0")
                words = [words[0], *(f"{block}_{word.lower()}" if word.lower() in TANK_NODES else word for word in words[1:])]
                line = " ".join(words)
        if head == ".ends":
            inside = False
        kept.append(line)
    text = "\n".join(kept)
    if f".subckt {LOAD_CELL}" not in text:
        raise netlist.NetlistError(f"{sim.TOP}: no .subckt vco")
    if metered and sorted(placed) != sorted(TANK_BLOCKS.values()):
        raise netlist.NetlistError(f"{sim.TOP}: tank blocks {sorted(placed)}, expected each of {sorted(TANK_BLOCKS.values())} once")
    return text + "\n"


def _placement(top_text, cell):
    """Line number and words of the one instance of a cell in .subckt vco."""
    found = []
    inside = False
    for index, line in enumerate(top_text.splitlines()):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "vco"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and _cell(words) == cell:
            found.append((index, words))
    if len(found) != 1:
        raise netlist.NetlistError(f"{sim.TOP}: {cell} is placed {len(found)} times in .subckt vco, expected once")
    return found[0]


def pushed_top(top_text):
    """The vco top level with a source Vpush of {push} volts from the bias block's vb output to vb."""
    lines = top_text.splitlines()
    index, words = _placement(top_text, "vco_bias")
    if [word.lower() for word in words[1:]].count("vb") != 1:
        raise netlist.NetlistError(f"{sim.TOP}: {words[0]} does not drive vb exactly once")
    words = [words[0], *("vb_bias" if word.lower() == "vb" else word for word in words[1:])]
    lines[index:index + 1] = ["Vpush vb vb_bias {push}", " ".join(words)]
    return "\n".join(lines) + "\n"


def stepped_top(top_text):
    """The vco top level with the varactor's vmid and vhigh ports behind sources of {step_vmid}
    and {step_vhigh} volts from the bias block's nodes."""
    lines = top_text.splitlines()
    index, words = _placement(top_text, "vco_var")
    ports = [word.lower() for word in words[1:] if "=" not in word][:-1]
    for node in model.BIAS_NODES:
        if ports.count(node) != 1:
            raise netlist.NetlistError(f"{sim.TOP}: {words[0]} does not take {node} exactly once")
    words = [words[0], *(f"{word.lower()}_var" if word.lower() in model.BIAS_NODES else word for word in words[1:])]
    lines[index:index + 1] = [*(f"Vstep_{node} {node}_var {node} {{step_{node}}}" for node in model.BIAS_NODES),
                              " ".join(words)]
    return "\n".join(lines) + "\n"


# bias legs

LEG_MODEL = "rhigh"
SUPPLIES = {"0", "gnd", "vcc", "vddd"}
LEG_CELLS = ("vco_core", "vco_bank")


@dataclass(frozen=True)
class Leg:
    """One metered leg: the nodes of its two ends and the 0 V sources that feed them, as ngspice names them."""

    ends: tuple
    sources: tuple


def metered_legs(path):
    """The cells of a netlist with a 0 V source at each end of every bias leg of the core and bank.

    A bias leg is an rhigh in vco_core, vco_bank or a cell that they place, with neither end on a
    supply, so that the lift divider and any later switched section are handled alike. Returns the
    text and, per subcircuit, its metered instances.
    """
    cells = netlist.read_subcircuits([path])
    missing = [cell for cell in LEG_CELLS if cell not in cells]
    if missing:
        raise netlist.NetlistError(f"{path}: no .subckt {', '.join(missing)}")
    below = set()
    pending = list(LEG_CELLS)
    while pending:
        name = pending.pop()
        if name in below:
            continue
        below.add(name)
        pending += [cell for cell in (_cell(words) for words in cells[name][1]) if cell in cells]

    metered = {}
    lines = []
    inside = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1].lower() if len(words) > 1 and words[1].lower() in below else None
        elif head == ".ends":
            inside = None
        elif inside and head.startswith("x") and _cell(words) == LEG_MODEL:
            ends = [word for word in words[1:] if "=" not in word][:2]
            if not {end.lower() for end in ends} & SUPPLIES:
                name = head
                for suffix, end in zip("ab", ends):
                    lines.append(f"V{name}_leg_{suffix} {end} {name}_leg_{suffix} 0")
                line = " ".join([words[0], f"{name}_leg_a", f"{name}_leg_b", *words[3:]])
                metered.setdefault(inside, []).append(name)
        lines.append(line)
    expected = {name: [words[0].lower() for words in cells[name][1] if _cell(words) == LEG_MODEL
                       and not {end.lower() for end in [word for word in words[1:] if "=" not in word][:2]} & SUPPLIES]
                for name in below}
    expected = {name: found for name, found in expected.items() if found}
    if not expected:
        raise netlist.NetlistError(f"{path}: no bias leg ({LEG_MODEL}) in {', '.join(LEG_CELLS)}")
    if expected != metered:
        raise netlist.NetlistError(f"{path}: metered legs {metered} where the netlist holds {expected}")
    return "\n".join(lines) + "\n", metered


def _cell(words):
    return [word for word in words[1:] if "=" not in word][-1].lower()


def legs_below(path, metered, cell, instance):
    """Every metered leg below an instance path of a cell in a netlist that metered_legs wrote."""
    cells = netlist.read_subcircuits([path])
    found = []

    def walk(name, prefix):
        for leg in metered.get(name, []):
            found.append(Leg(ends=tuple(f"{prefix}.{leg}_leg_{suffix}" for suffix in "ab"),
                             sources=tuple(f"v.{prefix}.v{leg}_leg_{suffix}" for suffix in "ab")))
        for words in cells[name][1]:
            inner = _cell(words)
            if inner in cells:
                walk(inner, f"{prefix}.{words[0].lower()}")

    walk(cell, instance.lower())
    return found


def _power(node, source):
    """Real power into a branch times two, from its node voltage and the current through its source."""
    return f"real(v({node}))*real(i({source})) + imag(v({node}))*imag(i({source}))"


def _conductance_lines(name, terms, plus, minus):
    """Control lines for let {name} = 2 P / |v(plus) - v(minus)|^2, the branch's share of the tank's loss."""
    lines = [f"let {name} = 0 * real(v({plus}))"]
    for node, source in terms:
        lines.append(f"let {name} = {name} + {_power(node, source)}")
    return lines + [f"let {name} = {name} / (real(v({plus}) - v({minus}))^2 + imag(v({plus}) - v({minus}))^2)"]


def _leg_terms(legs):
    return [(end, source) for leg in legs for end, source in zip(leg.ends, leg.sources)]


def load_fixture(fixture_text):
    placed = re.subn(r"(?im)^(xvco\s+.*\s)vco(\s*)$", rf"\g<1>{LOAD_CELL}\g<2>", fixture_text)
    if placed[1] != 1:
        raise netlist.NetlistError(f"{sim.FIXTURE}: the vco is placed {placed[1]} times, expected once")
    return placed[0]


@dataclass(frozen=True)
class LoadCase:
    """One .ac run of the tank load, with the varactor's bias nodes moved by step_vmid and step_vhigh (V)."""

    code: int
    vtune: float
    output: str
    step_vmid: float = 0.0
    step_vhigh: float = 0.0
    blocks: bool = False


def _load_deck(signoff, cells, name, cases, legs):
    """The tank load per case, and where a case asks, each block's and the legs' conductance too."""
    lines = [f"Viecol tank load {name}", f".include {signoff.header}", f".include {cells}"]
    load_file = f"{LOAD_CELL}_metered.spice"
    (signoff.folder / load_file).write_text(load_subcircuit(stepped_top(sim.TOP.read_text()), metered=True))
    (signoff.folder / "load_fixture.spice").write_text(load_fixture(sim.FIXTURE.read_text()))
    lines += [f".include {load_file}", ".param band=0 amp=4 vtune=0.6 en_start=1 ten=1n step_vmid=0 step_vhigh=0",
              ".include load_fixture.spice", "Iprobe xvco.tankn xvco.tankp dc 0 ac 1"]
    control = []
    for case in cases:
        control += [f"alterparam band={case.code}", f"alterparam vtune={case.vtune}",
                    f"alterparam step_vmid={case.step_vmid}", f"alterparam step_vhigh={case.step_vhigh}", "reset",
                    *_ac(case.output, "v(xvco.tankp)", "v(xvco.tankn)")]
        if case.blocks:
            control += _block_lines(legs, f"blocks_{case.output}")
    sim.run_text("\n".join(lines + _control(control)), signoff, name)


def _block_lines(legs, output):
    """Control lines that write each tank block's and the legs' conductance (S) after an .ac run."""
    plus, minus = "xvco.tankp", "xvco.tankn"
    control = []
    for block in TANK_BLOCKS.values():
        terms = [(f"xvco.{node}", f"v.xvco.v{block}_{node}") for node in TANK_NODES]
        control += _conductance_lines(f"g_{block}", terms, plus, minus)
    control += _conductance_lines("g_legs", _leg_terms(legs), plus, minus)
    names = " ".join(f"g_{block}" for block in (*TANK_BLOCKS.values(), "legs"))
    return control + [f"wrdata {output} {names}"]


def _conductance(path, name):
    table = waveform.read_wrdata(path, scale="frequency")
    return model.Admittance(table["frequency"], table[name])


def tank_load(signoff):
    """Admittance of everything at the tank but core and coil, per bank code and tuning voltage,
    with the conductance of bank, varactor, buffer and the bank's bias legs apart.

    The same netlist as every bench's, so the varactor's loss is the RF model's gate offset
    fitted as a series resistor. Each case runs again with vmid and then vhigh lowered and
    raised by BIAS_STEP_V, for their gain on the frequency.
    """
    metered_cells = signoff.folder / "cells_metered.spice"
    metered_text, metered = metered_legs(signoff.netlist)
    metered_cells.write_text(metered_text)
    bank = _placement(sim.TOP.read_text(), "vco_bank")[1][0]
    legs = legs_below(metered_cells, metered, "vco_bank", f"xvco.{bank}")

    points = [(code, vtune, index) for code in BANK_CODES for index, vtune in enumerate(VTUNE_POINTS)]
    cases = [LoadCase(code, vtune, f"load_{code}_{index}.txt", blocks=True) for code, vtune, index in points]
    signs = {"lowered": -1, "raised": 1}
    for node in model.BIAS_NODES:
        for sign_name, sign in signs.items():
            cases += [LoadCase(code, vtune, f"load_{code}_{index}_{node}_{sign_name}.txt",
                               **{f"step_{node}": sign * BIAS_STEP_V})
                      for code, vtune, index in points]
    _load_deck(signoff, metered_cells, "load", cases, legs)

    load = {(code, vtune): _admittance(signoff.folder / f"load_{code}_{index}.txt") for code, vtune, index in points}
    blocks = {(code, vtune): {name: _conductance(signoff.folder / f"blocks_load_{code}_{index}.txt", f"g_{name}")
                              for name in (*TANK_BLOCKS.values(), "legs")}
              for code, vtune, index in points}
    stepped = {node: {(code, vtune): tuple(_admittance(signoff.folder / f"load_{code}_{index}_{node}_{sign_name}.txt")
                                           for sign_name in signs)
                      for code, vtune, index in points}
               for node in model.BIAS_NODES}
    return load, blocks, stepped


def core_legs(signoff, band3):
    """Conductance (S) that the core's bias legs put on the tank with the pair off, from the power that they take."""
    cells = signoff.folder / "cells_metered.spice"
    metered_text, metered = metered_legs(signoff.netlist)
    cells.write_text(metered_text)
    legs = legs_below(cells, metered, "vco_core", "xcore")
    lines = _core_lines(signoff, band3, ["* Base voltage of the pair off", f"Vbase vb 0 {BASE_VOLTAGES[0]}"], cells=cells)
    control = ["op", *_ac(f"core_off_{band3}.txt"), *_conductance_lines("g_legs", _leg_terms(legs), "tankp", "tankn"),
               f"wrdata core_legs_{band3}.txt g_legs"]
    sim.run_text("\n".join(lines + _control(control)), signoff, f"core_legs_{band3}")
    return _conductance(signoff.folder / f"core_legs_{band3}.txt", "g_legs")


def coil(signoff):
    lines = [f"Viecol coil", f".include {signoff.header}", f".include {signoff.netlist}",
             "Xind tankp tankn ct vco_ind", "Vtap ct 0 0", "Iprobe tankn tankp dc 0 ac 1"]
    control = [*_ac("coil.txt"), "ac lin 1 1g 1g", "let reactance = imag(v(tankp) - v(tankn))",
               "let inductance = reactance / (2 * pi * 1e9)", "echo \"inductance = $&inductance\""]
    log = sim.run_text("\n".join(lines + _control(control)), signoff, "coil")
    return _admittance(signoff.folder / "coil.txt"), sim.measured(log, "inductance")


# divider capacitors, for the lossless equations

DIVIDER_NODES = {"c1": {"tankp", "emitp"}, "c2": {"emitp", "gnd"},
                 "c1_section": {"tankp", "c1_switchp"}, "c2_section": {"emitp", "switchp"}}


def divider(signoff):
    """C1, C2 and their switched sections on the core's tankp side, as drawn, at the corner."""
    cells = netlist.read_subcircuits([signoff.netlist])
    if "vco_core" not in cells:
        raise netlist.NetlistError(f"{signoff.netlist}: no .subckt vco_core")
    sizes = {}
    for words in cells["vco_core"][1]:
        positional = [word for word in words[1:] if "=" not in word]
        if positional[-1].lower() != "cap_cmim":
            continue
        nodes = {node.lower() for node in positional[:-1]}
        for name, wanted in DIVIDER_NODES.items():
            if nodes == wanted:
                if name in sizes:
                    raise netlist.NetlistError(f"vco_core has two capacitors between {sorted(wanted)}")
                sizes[name] = " ".join(word for word in words[1:] if "=" in word)
    missing = sorted(set(DIVIDER_NODES) - set(sizes))
    if missing:
        raise netlist.NetlistError(f"vco_core has no cap_cmim for {', '.join(missing)}")

    lines = ["Viecol divider capacitors", f".include {signoff.header}", f".include {signoff.netlist}"]
    control = []
    for name, size in sizes.items():
        lines += [f"X{name} {name} 0 cap_cmim {size}", f"V{name} {name}_drive 0 dc 0 ac 1", f"R{name} {name}_drive {name} 1m"]
    control += ["ac lin 1 5g 5g"]
    for name in sizes:
        control += [f"let c_{name} = -imag(i(V{name})) / (2 * pi * 5e9)", f"echo \"c_{name} = $&c_{name}\""]
    log = sim.run_text("\n".join(lines + _control(control)), signoff, "divider")
    return {name: sim.measured(log, f"c_{name}") for name in sizes}


def characterise(signoff, amp):
    core = {band3: core_states(signoff, band3) for band3 in (0, 1)}
    noise = {band3: core_noise(signoff, band3, amp) for band3 in (0, 1)}
    load, load_blocks, stepped_load = tank_load(signoff)
    coil_admittance, inductance = coil(signoff)
    large_signal = {band3: core_large_signal(signoff, band3, amp, core[band3], load, coil_admittance)
                    for band3 in (0, 1)}
    return Parameters(
        temperature_c=signoff.temp,
        core=core,
        core_noise={band3: found[0] for band3, found in noise.items()},
        flicker_corner={band3: found[1] for band3, found in noise.items()},
        core_current={band3: found[2] for band3, found in noise.items()},
        knee={band3: found[3] for band3, found in noise.items()},
        node_noise={band3: node_noise(signoff, band3, amp) for band3 in (0, 1)},
        load=load, load_blocks=load_blocks, stepped_load=stepped_load, bias_step=BIAS_STEP_V,
        core_legs={band3: core_legs(signoff, band3) for band3 in (0, 1)},
        coil=coil_admittance, inductance=inductance,
        divider=divider(signoff),
        large_signal={band3: found[0] for band3, found in large_signal.items()},
        transient_ns=sum(found[1] for found in large_signal.values()),
    )
