"""Peak Vce of every npn13G2 that is not diode-connected and the largest voltage across any sg13_lv device, by class."""

import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from viecol import measure, netlist, sim

# CI cases as (amplitude code, band, vtune)
# These are the worst case of each device class in the sweep at fast_cold (--sweep, design failure
# notes under "Stress cases with one feedback ratio" and "Varactor slices"): code 7 at vtune 1.2 V
# in band 8 for the divider switch and its gate driver, in band 4 for the bank switch and in band 6
# for the varactor, and code 0 at vtune 1.2 V in band 0 for the core pair and in band 12 for the
# follower. The clamps hold the swing alike in every band, so the largest MOS voltages are the gate
# rails' ripple over vddd, which grows with the tail current, while the pair's Vce falls as the code
# rises. The sweep is run again on every change of the divider, the knee or the bias, and its worst
# cases replace these.
CASES = [(7, 8, 1.2), (7, 4, 1.2), (7, 6, 1.2), (0, 0, 1.2), (0, 12, 1.2)]
STOP_NS = 10.0

# Peaks are read over the whole run, where the benches' 8 mA kick would set them itself.
# Stress therefore keeps a 2 mA kick, from which the tank grows into its swing.
GENTLE_KICK = "Ikick xvco.tankn xvco.tankp PULSE(0 2m 10p 10p 10p 100p 1)"

# Sweep, run at fast_cold outside CI
# Bands 0 and 7 have the bank open and closed with the divider sections off, 8 and 15 with them on.
SWEEP_BANDS = (0, 7, 8, 15)
SWEEP_VTUNES = (0.0, 1.2)
SWEEP_AMPS = tuple(range(8))
ALL_BANDS = tuple(range(16))
# ngspice processes at once, one thread each
WORKERS = 2
# Short decks keep each ngspice run far inside its time limit
CASES_PER_DECK = 8

# Core pair and buffer followers
MIN_TRANSISTORS = 4

LABELS = {netlist.BANK_SWITCH: "bank switch", netlist.DIVIDER_SWITCH: "divider switch",
          netlist.VARACTOR: "varactor", netlist.OTHER_MOS: "other sg13_lv", netlist.CORE_PAIR: "core pair",
          netlist.FOLLOWER: "follower", netlist.OTHER_NPN: "other npn13G2"}


@dataclass(frozen=True)
class Probe:
    """One voltage read in every case: |v(first) - v(second)| for MOS, v(first) - v(second) for Vce."""

    kind: str
    first: str
    second: str

    def expression(self):
        difference = f"{voltage(self.first)} - {voltage(self.second)}"
        return f"vecmax(abs({difference}))" if self.kind == "mos" else f"vecmax({difference})"


@dataclass
class Peak:
    value: float
    case: tuple
    device: str
    probe: Probe


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def case_name(case):
    amp, band, vtune = case
    return f"a{amp}_b{band}_t{round(vtune * 1000)}"


def case_text(case):
    amp, band, vtune = case
    return f"amplitude code {amp}, band {band}, vtune {vtune:g}"


def device_probes(device, kind):
    """The terminal pairs that bound a device's stress."""
    if kind == "vce":
        collector, _, emitter = device.nodes[:3]
        return [Probe("vce", collector, emitter)]
    probes = []
    for first, second in itertools.combinations(range(4), 2):
        a, b = device.nodes[first], device.nodes[second]
        probe = Probe("mos", *sorted((a, b)))
        if a != b and probe not in probes:
            probes.append(probe)
    return probes


def probes_by_device(classes):
    """Each classified device's probes; devices that share nets share probes."""
    found = {}
    for name, devices in classes.items():
        kind = "vce" if name in netlist.NPN_CLASSES else "mos"
        for device in devices:
            found[device.path] = device_probes(device, kind)
    return found


def deck_control(cases, probes):
    """Control lines that run each case and echo every probe."""
    lines = []
    for index, (amp, band, vtune) in enumerate(cases):
        lines += [f"alterparam amp={amp}", f"alterparam band={band}", f"alterparam vtune={vtune}", "reset",
                  f"tran 2p {STOP_NS:g}n 0 2p"]
        for number, probe in enumerate(probes):
            name = f"p{number}_c{index}"
            lines += [f"let {name} = {probe.expression()}", f'echo "{name} = $&{name}"']
        lines.append("destroy all")
    return lines


def read_deck(log, cases, probes):
    """The probe values of each case from one deck's log."""
    return {case: {probe: sim.measured(log, f"p{number}_c{index}") for number, probe in enumerate(probes)}
            for index, case in enumerate(cases)}


def run(cases, probes, signoff, name, workers):
    """Probe values per case, with the cases split over decks run by up to `workers` ngspice processes."""
    size = len(cases) if workers == 1 else CASES_PER_DECK
    chunks = [cases[start:start + size] for start in range(0, len(cases), size)]

    def one(numbered):
        number, chunk = numbered
        deck = sim.Deck("Viecol stress", lines=[GENTLE_KICK], control=deck_control(chunk, probes))
        deck_name = name if len(chunks) == 1 else f"{name}_{number}"
        return read_deck(sim.run(deck, signoff, deck_name), chunk, probes)

    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for found in pool.map(one, enumerate(chunks)):
            results |= found
    return results


def class_peaks(results, classes, device_probe_lists):
    """Per case and class, the largest value and where it is."""
    peaks = {}
    for case, values in results.items():
        for name, devices in classes.items():
            if not devices:
                continue
            candidates = {f"{device.path} {probe.first} {probe.second}": (device, probe)
                          for device in devices for probe in device_probe_lists[device.path]}
            key, value = measure.largest({key: values[probe] for key, (_, probe) in candidates.items()})
            device, probe = candidates[key]
            peaks[case, name] = Peak(value, case, device.path, probe)
    return peaks


def worst(peaks, names):
    """The largest peak over every case and the given classes."""
    chosen = {f"{case_name(case)} {name}": peak for (case, name), peak in peaks.items() if name in names}
    key, _ = measure.largest({key: peak.value for key, peak in chosen.items()})
    return chosen[key]


def second_stage(peaks, run_cases):
    """Every band at the amplitude code and tuning end of the largest Vce and of the largest MOS voltage."""
    settings = []
    for names in (netlist.MOS_CLASSES, netlist.NPN_CLASSES):
        amp, _, vtune = worst(peaks, names).case
        if (amp, vtune) not in settings:
            settings.append((amp, vtune))
    return [(amp, band, vtune) for amp, vtune in settings for band in ALL_BANDS if (amp, band, vtune) not in run_cases]


def report(peaks, cases, classes):
    """Per case and class table, the worst case of each class, and the figures."""
    present = [name for name in classes if classes[name]]
    print("peak per case and class, V")
    print(f"{'case':<40}" + "".join(f"{LABELS[name]:>16}" for name in present))
    for case in cases:
        print(f"{case_text(case):<40}" + "".join(f"{peaks[case, name].value:>16.4f}" for name in present))

    print("worst case per class")
    for name in present:
        peak = worst(peaks, [name])
        print(f"{LABELS[name]}: {peak.value:.4f} V, {case_text(peak.case)}, {peak.device}, "
              f"{peak.probe.first} to {peak.probe.second}")

    for label, names in (("mos", netlist.MOS_CLASSES), ("vce", netlist.NPN_CLASSES)):
        peak = worst(peaks, names)
        print(f"{label} peak at {peak.device}, {case_text(peak.case)}", file=sys.stderr)
    sim.emit("vce_peak_v", worst(peaks, netlist.NPN_CLASSES).value)
    sim.emit("mos_peak_v", worst(peaks, netlist.MOS_CLASSES).value)
    for name in present:
        prefix = "vce" if name in netlist.NPN_CLASSES else "mos"
        sim.emit(f"{prefix}_{name}_v", worst(peaks, [name]).value)
    for case in cases:
        for label, names in (("vce", netlist.NPN_CLASSES), ("mos", netlist.MOS_CLASSES)):
            sim.emit(f"{label}_{case_name(case)}_v", max(peaks[case, name].value for name in names if classes[name]))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="stress bench")
    parser.add_argument("--sweep", action="store_true", help="the sweep over band, amplitude code and tuning end")
    options = parser.parse_args(arguments)

    signoff = sim.Signoff.from_environment()
    found = netlist.devices([signoff.netlist, sim.TOP], ports=sim.fixture_ports())
    classes = netlist.stress_classes(found)
    # A diode-connected HBT (replica, buffer bias) holds its Vce at one Vbe
    hbts = [device for name in netlist.NPN_CLASSES for device in classes[name]]
    if len(hbts) < MIN_TRANSISTORS:
        paths = ", ".join(device.path for device in hbts) or "none"
        raise netlist.NetlistError(f"found {len(hbts)} npn13G2 that are not diode-connected ({paths}), "
                                   f"at least {MIN_TRANSISTORS} expected (core pair and buffer followers)")
    for name in classes:
        print(f"{LABELS[name]}: {len(classes[name])} devices", file=sys.stderr)

    device_probe_lists = probes_by_device(classes)
    probes = sorted({probe for found in device_probe_lists.values() for probe in found},
                    key=lambda probe: (probe.kind, probe.first, probe.second))
    if options.sweep:
        cases = [(amp, band, vtune) for band in SWEEP_BANDS for vtune in SWEEP_VTUNES for amp in SWEEP_AMPS]
        results = run(cases, probes, signoff, "stress_first", WORKERS)
        peaks = class_peaks(results, classes, device_probe_lists)
        more = second_stage(peaks, cases)
        if more:
            results |= run(more, probes, signoff, "stress_second", WORKERS)
            cases += more
    else:
        # One process, since signoff counts each bench as one core
        cases = CASES
        results = run(cases, probes, signoff, "stress", 1)
    report(class_peaks(results, classes, device_probe_lists), cases, classes)


if __name__ == "__main__":
    sim.command("stress", main)
