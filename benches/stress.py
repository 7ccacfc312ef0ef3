"""Peak Vce of the core pair and the largest voltage across any sg13_lv device."""

import itertools
import sys

from viecol import measure, netlist, sim

CASES = [(amp, band, vtune) for amp in (0, 7) for band in (0, 15) for vtune in (0.0, 1.2)]
STOP_NS = 20.0


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def main():
    signoff = sim.Signoff.from_environment()
    found = netlist.devices([signoff.netlist, sim.TOP], ports=sim.fixture_ports())
    mos = [device for device in found if netlist.MOS.match(device.model) and device.model.startswith("sg13_lv")]
    core = [device for device in found if netlist.HBT.match(device.model) and ".xcore." in device.path]
    if not mos or len(core) != 2:
        raise netlist.NetlistError(f"found {len(mos)} sg13_lv devices and {len(core)} core HBTs")

    # One vecmax per terminal pair and case
    deck = sim.Deck("Viecol stress", lines=[sim.KICK])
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
        for index, device in enumerate(core):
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
    for case, (amp, band, vtune) in enumerate(CASES):
        sim.emit(f"vce_a{amp}_b{band}_t{round(vtune * 1000)}_v", max(value for name, value in values.items() if name.startswith(f"vce_{case}_")))
        sim.emit(f"mos_a{amp}_b{band}_t{round(vtune * 1000)}_v", max(value for name, value in values.items() if name.startswith(f"mos_{case}_")))


if __name__ == "__main__":
    sim.command("stress", main)
