import importlib.util
from pathlib import Path

import pytest

from viecol import measure, netlist, sim

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
PORTS = sim.fixture_ports()

_spec = importlib.util.spec_from_file_location("stress_bench", ROOT / "benches" / "stress.py")
stress = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stress)


def classes_of(name):
    found = netlist.devices([CASES / name], ports=PORTS)
    return {key: sorted(device.path for device in devices) for key, devices in netlist.stress_classes(found).items()}


# classes

def test_schematic_naming():
    classes = classes_of("stress_schematic.spice")
    assert classes[netlist.BANK_SWITCH] == ["xvco.xbank.xu0_0.xsw"]
    assert classes[netlist.DIVIDER_SWITCH] == ["xvco.xcore.xswc2"]
    assert classes[netlist.VARACTOR] == ["xvco.xvar.xn.xvaractor", "xvco.xvar.xp.xvaractor"]
    assert classes[netlist.OTHER_MOS] == ["xvco.xbank.xd0p", "xvco.xbank.xi0n", "xvco.xbuf.xswp",
                                          "xvco.xcore.xband3gp", "xvco.xcore.xswp"]
    assert classes[netlist.CORE_PAIR] == ["xvco.xcore.xqn", "xvco.xcore.xqp"]
    assert classes[netlist.FOLLOWER] == ["xvco.xbuf.xfollown", "xvco.xbuf.xfollowp"]
    assert classes[netlist.OTHER_NPN] == []


def test_extraction_naming():
    classes = classes_of("stress_layout_names.spice")
    assert classes[netlist.BANK_SWITCH] == ["xvco.xbank.x0", "xvco.xbank.x1"]
    # one channel end on c1_switchn is enough
    assert classes[netlist.DIVIDER_SWITCH] == ["xvco.xcore.x1", "xvco.xcore.x2"]
    assert classes[netlist.VARACTOR] == ["xvco.xvar.x0", "xvco.xvar.x1"]
    assert classes[netlist.OTHER_MOS] == ["xvco.xbank.x2", "xvco.xcore.x0", "xvco.xcore.x3"]
    assert classes[netlist.CORE_PAIR] == ["xvco.xcore.xqn", "xvco.xcore.xqp"]
    assert classes[netlist.FOLLOWER] == ["xvco.xbuf.x0", "xvco.xbuf.x1"]


def test_unlabelled_core_has_no_divider_switch():
    found = netlist.devices([CASES / "stress_unlabelled_core.spice"], ports=PORTS)
    with pytest.raises(netlist.NetlistError, match="no divider switch") as error:
        netlist.stress_classes(found)
    assert "bank switch" not in str(error.value)


def test_bank_without_a_switch_across_one_unit_fails():
    found = netlist.devices([CASES / "stress_no_bank_switch.spice"], ports=PORTS)
    with pytest.raises(netlist.NetlistError, match="no bank switch") as error:
        netlist.stress_classes(found)
    assert "divider switch" not in str(error.value)


def test_divider_net_on_the_gate_alone_is_not_a_divider_switch():
    device = netlist.Device("xvco.xcore.x9", "sg13_lv_nmos", ("xvco.xcore.a", "xvco.xcore.switchp", "0", "0"))
    assert netlist.stress_class(device) == netlist.OTHER_MOS


def test_divider_net_outside_the_core_is_not_a_divider_switch():
    device = netlist.Device("xvco.xbank.x9", "sg13_lv_nmos", ("xvco.xbank.switchp", "g", "xvco.xbank.switchn", "0"))
    assert netlist.stress_class(device) == netlist.OTHER_MOS


def test_unit_drains_in_either_order_make_a_bank_switch():
    for drains in (("xu2_3_drainp", "xu2_3_drainn"), ("xu2_3_drainn", "xu2_3_drainp"), ("xu2_3.drainp", "xu2_3.drainn")):
        nodes = (f"xvco.xbank.{drains[0]}", "xvco.xbank.gate2", f"xvco.xbank.{drains[1]}", "0")
        assert netlist.stress_class(netlist.Device("xvco.xbank.x5", "sg13_lv_nmos", nodes)) == netlist.BANK_SWITCH


def test_high_voltage_mos_and_diode_connected_hbt_have_no_class():
    assert netlist.stress_class(netlist.Device("xvco.xcore.x1", "sg13_hv_nmos", ("xvco.xcore.switchp",) * 4)) is None
    assert netlist.stress_class(netlist.Device("xvco.xbias.x0", "npn13g2", ("iref", "iref", "e", "0"))) is None


# probes and peaks

def test_vce_probe_reads_collector_minus_emitter():
    device = netlist.Device("xvco.xcore.xqp", "npn13g2", ("c", "b", "e", "0"))
    [probe] = stress.device_probes(device, "vce")
    assert probe.expression() == "vecmax(v(c) - v(e))"
    assert stress.Probe("mos", "a", "0").expression() == "vecmax(abs(v(a) - 0))"


def test_mos_probes_skip_shorted_terminals():
    device = netlist.Device("xvco.xvar.x0", "sg13_lv_nmos", ("vtune", "gate", "vtune", "0"))
    probes = stress.device_probes(device, "mos")
    assert sorted((probe.first, probe.second) for probe in probes) == [("0", "gate"), ("0", "vtune"), ("gate", "vtune")]


def test_read_deck_reads_each_probe_of_each_case():
    probes = [stress.Probe("mos", "a", "b"), stress.Probe("vce", "c", "e")]
    cases = [(1, 8, 1.2), (4, 8, 1.2)]
    log = "p0_c0 = 1.25\np1_c0 = 1.5\np0_c1 = 1.125\np1_c1 = 1.375\n"
    assert stress.read_deck(log, cases, probes) == {cases[0]: {probes[0]: 1.25, probes[1]: 1.5},
                                                    cases[1]: {probes[0]: 1.125, probes[1]: 1.375}}


@pytest.mark.parametrize("log", ["p0_c0 = 1.25\np0_c1 = 1.5\n", "p0_c0 = 1.25\np0_c1 = 1.5\np1_c0 = nan\np1_c1 = 1\n"])
def test_read_deck_fails_on_a_missing_or_garbled_value(log):
    probes = [stress.Probe("mos", "a", "b"), stress.Probe("vce", "c", "e")]
    with pytest.raises(sim.SimulationError):
        stress.read_deck(log, [(1, 8, 1.2), (4, 8, 1.2)], probes)


def test_deck_control_runs_each_case_and_echoes_every_probe_once():
    probes = [stress.Probe("mos", "a", "b"), stress.Probe("vce", "c", "e")]
    lines = stress.deck_control([(1, 8, 1.2), (7, 0, 0.0)], probes)
    assert lines[:5] == ["alterparam amp=1", "alterparam band=8", "alterparam vtune=1.2", "reset", "tran 2p 10n 0 2p"]
    assert "alterparam amp=7" in lines and "alterparam band=0" in lines
    for name in ("p0_c0", "p1_c0", "p0_c1", "p1_c1"):
        assert sum(line.startswith(f'echo "{name} = ') for line in lines) == 1


def _two_switches(first_value, second_value):
    one = netlist.Device("xvco.xbank.x0", "sg13_lv_nmos", ("d0", "g", "s0", "0"))
    two = netlist.Device("xvco.xbank.x1", "sg13_lv_nmos", ("d1", "g", "s1", "0"))
    classes = {netlist.BANK_SWITCH: [one, two]}
    probe_lists = {one.path: [stress.Probe("mos", "d0", "s0")], two.path: [stress.Probe("mos", "d1", "s1")]}
    case = (1, 8, 1.2)
    results = {case: {probe_lists[one.path][0]: first_value, probe_lists[two.path][0]: second_value}}
    return stress.class_peaks(results, classes, probe_lists)[case, netlist.BANK_SWITCH]


def test_class_peak_takes_the_larger_device_in_either_order():
    assert (_two_switches(1.58, 0.79).value, _two_switches(1.58, 0.79).device) == (1.58, "xvco.xbank.x0")
    assert (_two_switches(0.79, 1.58).value, _two_switches(0.79, 1.58).device) == (1.58, "xvco.xbank.x1")


def test_class_peak_fails_on_a_value_that_is_not_finite():
    with pytest.raises(measure.MeasureError):
        _two_switches(float("nan"), 1.0)


def _peaks(values):
    return {(case, name): stress.Peak(value, case, "xvco.x", stress.Probe("mos", "a", "b"))
            for (case, name), value in values.items()}


def test_worst_and_second_stage_follow_the_largest_case_in_either_order():
    low, high = (0, 0, 0.0), (1, 8, 1.2)
    for first, second in ((1.2, 1.58), (1.58, 1.2)):
        peaks = _peaks({(low, netlist.BANK_SWITCH): first, (high, netlist.BANK_SWITCH): second,
                        (low, netlist.CORE_PAIR): 1.5, (high, netlist.CORE_PAIR): 1.4})
        top = low if first > second else high
        assert stress.worst(peaks, [netlist.BANK_SWITCH]).case == top
        more = stress.second_stage(peaks, [low, high])
        assert (top[0], 5, top[2]) in more and (0, 5, 0.0) in more
        assert low not in more and high not in more
        assert len(more) == len(set(more)) == (30 if top != low else 15)


# bench entry

@pytest.mark.parametrize("case, message", [("stress_unlabelled_core.spice", "no divider switch"),
                                           ("stress_no_bank_switch.spice", "no bank switch")])
def test_bench_exits_1_before_simulating_without_a_switch_class(case, message, tmp_path, monkeypatch, capsys):
    environment = {"SIGNOFF_HEADER": tmp_path / "header.spice", "SIGNOFF_NETLIST": CASES / case,
                   "SIGNOFF_DIR": tmp_path, "SIGNOFF_CORNER": "fast_cold", "SIGNOFF_TEMP": "-40",
                   "SIGNOFF_VDD": "1.65", "SIGNOFF_VDDD": "1.26"}
    for name, value in environment.items():
        monkeypatch.setenv(name, str(value))
    with pytest.raises(SystemExit) as stopped:
        sim.command("stress", lambda: stress.main(["--sweep"]))
    assert stopped.value.code == 1
    assert message in capsys.readouterr().err
    assert not list(tmp_path.glob("*.sp"))
