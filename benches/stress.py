"""Peak Vce of every npn13G2 that is not diode-connected and the largest voltage across any sg13_lv device."""

import itertools
import sys

from viecol import measure, netlist, sim

CASES = [(amp, band, vtune) for amp in (0, 7) for band in (0, 15) for vtune in (0.0, 1.2)]
STOP_NS = 10.0

# Peaks are read over the whole run, where the benches' 8 mA kick would set them itself.
# Stress therefore keeps a 2 mA kick, from which the tank grows into its swing.
GENTLE_KICK = "Ikick xvco.tankn xvco.tankp PULSE(0 2m 10p 10p 10p 100p 1)"

# Core pair and buffer followers
MIN_TRANSISTORS = 4
GROUPS = {"xcore": "core", "xbuf": "buffer"}


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def group(device):
    block = netlist.block(device)
    return GROUPS.get(block, block.removeprefix("x"))


def main():
    signoff = sim.Signoff.from_environment()
    found = netlist.devices([signoff.netlist, sim.TOP], ports=sim.fixture_ports())
    mos = [device for device in found if netlist.MOS.match(device.model) and device.model.startswith("sg13_lv")]
    # A diode-connected HBT (replica, buffer bias) holds its Vce at one Vbe
    hbts = netlist.not_diode_connected(found)
    if not mos:
        raise netlist.NetlistError("found no sg13_lv device below the vco")
    if len(hbts) < MIN_TRANSISTORS:
        paths = ", ".join(device.path for device in hbts) or "none"
        raise netlist.NetlistError(f"found {len(hbts)} npn13G2 that are not diode-connected ({paths}), "
                                   f"at least {MIN_TRANSISTORS} expected (core pair and buffer followers)")

    # One vecmax per terminal pair and case
    deck = sim.Deck("Viecol stress", lines=[GENTLE_KICK])
    names = {}
    for case, (amp, band, vtune) in enumerate(CASES):
        deck.control += [f"alterparam amp={amp}", f"alterparam band={band}", f"alterparam vtune={vtune}", "reset",
                         f"tran 2p {STOP_NS:g}n 0 2p"]
        for index, device in enumerate(mos):
            for first, second in itertools.combinations(range(4), 2):
                a, b = device.nodes[first], device.nodes[second]
                if a == b:
                    continue
                name = f"mos_{case}_{index}_{first}{second}"
                names[name] = (case, device.path)
                deck.control += [f"let {name} = vecmax(abs({voltage(a)} - {voltage(b)}))", f'echo "{name} = $&{name}"']
        for index, device in enumerate(hbts):
            collector, _, emitter = device.nodes[:3]
            name = f"vce_{case}_{index}"
            names[name] = (case, device.path)
            deck.control += [f"let {name} = vecmax({voltage(collector)} - {voltage(emitter)})", f'echo "{name} = $&{name}"']
    log = sim.run(deck, signoff, "stress")

    values = {name: sim.measured(log, name) for name in names}
    mos_name, mos_peak = measure.largest({name: value for name, value in values.items() if name.startswith("mos_")})
    vce_name, vce_peak = measure.largest({name: value for name, value in values.items() if name.startswith("vce_")})
    for label, name in (("mos", mos_name), ("vce", vce_name)):
        case, path = names[name]
        amp, band, vtune = CASES[case]
        print(f"{label} peak at {path}, amplitude code {amp}, band {band}, vtune {vtune}", file=sys.stderr)
    sim.emit("vce_peak_v", vce_peak)
    sim.emit("mos_peak_v", mos_peak)
    for label in sorted({group(device) for device in hbts}):
        paths = {device.path for device in hbts if group(device) == label}
        sim.emit(f"vce_{label}_v", max(value for name, value in values.items() if name.startswith("vce_") and names[name][1] in paths))
    for case, (amp, band, vtune) in enumerate(CASES):
        sim.emit(f"vce_a{amp}_b{band}_t{round(vtune * 1000)}_v", max(value for name, value in values.items() if name.startswith(f"vce_{case}_")))
        sim.emit(f"mos_a{amp}_b{band}_t{round(vtune * 1000)}_v", max(value for name, value in values.items() if name.startswith(f"mos_{case}_")))


if __name__ == "__main__":
    sim.command("stress", main)
