import subprocess
import sys
from pathlib import Path

import pytest

from viecol.layout_rules import WIDE_SPACE, LayoutError, main, measure

CASES = Path(__file__).parent / "cases"
RULES = ["LU.b"] + [rule for rule, *_ in WIDE_SPACE]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "cells.gds"
    subprocess.run([sys.executable, str(CASES / "layout_cells.py"), str(path)], check=True)
    return path


def results(gds, cell):
    return {result.rule: result for result in measure(gds, cell)}


def broken(gds, cell):
    """Violations and worst distance of every rule the cell breaks."""
    return {rule: (result.violations, result.worst) for rule, result in results(gds, cell).items() if result.violations}


def test_every_rule_measured_once_in_order(gds):
    assert [result.rule for result in measure(gds, "clean")] == RULES
    assert RULES == ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


# LU.b, tie 1 um square at the origin, N+ beside it along x unless said

@pytest.mark.parametrize(
    "cell, violations, farthest",
    [
        ("lu_near", 0, 6.0),
        ("lu_at_limit", 0, 20.0),
        ("lu_over_limit", 1, 20.005),
        ("lu_25", 1, 26.0),
        # every part counts, not the nearest end of the area
        ("lu_long_strip", 1, 30.0),
        # Euclidean: a square reach would pass 22 um at 45 degrees, a diamond fail 19 um
        ("lu_diagonal_19", 0, 19.0),
        ("lu_diagonal_22", 1, 22.0),
        # the kit's deck leaves no device out: N+ under TRANS counts
        ("lu_npn_strip", 1, 26.0),
        # npn13G2's collector strip, 2.1 um from the inside of its own tie ring
        ("lu_npn13g2", 0, 2.1),
        # p+ in NWell or under PWell:block 3 um away is no tie
        ("lu_tie_in_nwell", 1, 26.0),
        ("lu_tie_in_pwell_block", 1, 26.0),
    ],
)
def test_lu_b(gds, cell, violations, farthest):
    lu_b = results(gds, cell)["LU.b"]
    assert lu_b.violations == violations
    # off the axes the reach polygon is short by up to 2.5 nm, and the search ends within 1 nm
    assert lu_b.worst == pytest.approx(farthest, abs=0.004)
    assert set(broken(gds, cell)) == ({"LU.b"} if violations else set())


def test_lu_b_line_gives_the_farthest_n_plus(gds):
    assert results(gds, "lu_25")["LU.b"].line("lu_25") == (
        "lu_25 LU.b: lu_b_violations = 1, farthest N+ from a tie 26.000 um, at most 20 um"
    )


@pytest.mark.parametrize("cell", ["lu_in_nwell", "lu_in_pwell_block", "lu_nsd_block"])
def test_activ_in_nwell_under_pwell_block_or_nsd_block_is_no_n_plus(gds, cell):
    lu_b = results(gds, cell)["LU.b"]
    assert (lu_b.violations, lu_b.worst, lu_b.note) == (0, None, "no N+Activ in PWell")


def test_edge_of_digisub_splits_n_plus(gds):
    assert broken(gds, "lu_across_digisub") == {"LU.b": (2, pytest.approx(26.0, abs=0.001))}


def test_n_plus_without_any_tie(gds):
    # two overlapping shapes are one N+ area
    assert broken(gds, "lu_no_tie") == {"LU.b": (1, float("inf"))}


# space beside wide lines: wide line, other line, space, run

@pytest.mark.parametrize(
    "cell, rule, closest",
    [
        ("m1_e_narrow_beside", "M1.e", 0.2),
        ("m1_e_both_wide", "M1.e", 0.2),
        ("m1_e_over_width", "M1.e", 0.2),
        ("m1_e_over_run", "M1.e", 0.2),
        ("m1_f", "M1.f", 0.5),
        *[(f"m{n}_e", f"M{n}.e", 0.22) for n in range(2, 6)],
        ("m3_e_over_width", "M3.e", 0.22),
        *[(f"m{n}_f", f"M{n}.f", 0.5) for n in range(2, 6)],
        ("m2_f_over_width", "M2.f", 0.5),
        ("m2_f_over_run", "M2.f", 0.5),
        ("tm2", "TM2.bR", 4.0),
        ("tm2_narrow_beside", "TM2.bR", 4.0),
    ],
)
def test_wide_space_broken(gds, cell, rule, closest):
    # one gap, on its own layer and rule only
    assert broken(gds, cell) == {rule: (1, pytest.approx(closest, abs=1e-9))}


@pytest.mark.parametrize(
    "cell",
    [
        "m1_e_at_space",
        "m1_e_at_width",
        "m1_e_at_run",
        "m1_f_at_space",
        "m1_f_at_width",
        "m1_f_at_run",
        *[f"m{n}_e_at_space" for n in range(2, 6)],
        "m3_e_at_width",
        "m3_e_at_run",
        *[f"m{n}_f_at_space" for n in range(2, 6)],
        "m2_f_at_width",
        "m2_f_at_run",
        "tm2_at_space",
        "tm2_at_width",
        "tm2_at_run",
        # a wide TopMetal2 line inside IND, 4 um from a 3 um line
        "tm2_in_ind",
        # the same lines that break M1.e and TM2.bR, on Metal1 pin and on TopMetal1
        "m1_pin_purpose",
        "topmetal1",
    ],
)
def test_wide_space_met_at_the_limit(gds, cell):
    assert broken(gds, cell) == {}


def test_wide_space_line_gives_the_closest_space(gds):
    assert results(gds, "tm2")["TM2.bR"].line("tm2") == (
        "tm2 TM2.bR: wide_space_violations = 1, closest 4.000 um, "
        "at least 5 um beside lines wider than 5 um over more than 50 um"
    )


def test_absent_metal_layer_is_said(gds):
    assert results(gds, "lu_near")["M3.e"].note == "no Metal3"


def test_cell_is_flattened(gds):
    assert broken(gds, "hierarchy") == {"LU.b": (1, 26.0), "M3.e": (1, pytest.approx(0.22, abs=1e-9))}


# inputs that cannot be measured

@pytest.mark.parametrize(
    "cell, message",
    [
        ("vco_core", "no cell vco_core"),
        ("empty", "cell empty draws nothing"),
        ("no_activ", r"no Activ \(1, 0\) drawn"),
        ("no_metal", "no metal drawn"),
    ],
)
def test_cell_that_cannot_be_measured(gds, cell, message):
    with pytest.raises(LayoutError, match=message):
        measure(gds, cell)


def test_missing_file(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        measure(tmp_path / "vco_core.gds", "vco_core")


def test_file_that_is_not_gds(tmp_path):
    path = tmp_path / "vco_core.gds"
    path.write_text("not a layout\n")
    with pytest.raises(LayoutError, match="unknown format"):
        measure(path, "vco_core")


# command line

def test_clean_cell_passes(gds, capsys):
    assert main([str(gds), "clean"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == [f"clean {rule}" for rule in RULES]
    assert lines[0] == "clean LU.b: lu_b_violations = 0, farthest N+ from a tie 20.000 um, at most 20 um"
    assert all("_violations = 0," in line for line in lines)


def test_broken_rule_fails_and_every_pair_is_measured(gds, capsys):
    assert main([str(gds), "clean", str(gds), "m3_e", str(gds), "clean"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3 * len(RULES)
    assert [line for line in lines if "_violations = 0," not in line] == [
        "m3_e M3.e: wide_space_violations = 1, closest 0.220 um, "
        "at least 0.24 um beside lines wider than 0.39 um over more than 1 um"
    ]


@pytest.mark.parametrize("cell", ["vco_core", "empty", "no_activ", "no_metal"])
def test_unmeasurable_cell_fails_after_the_others(gds, capsys, cell):
    assert main([str(gds), cell, str(gds), "clean"]) == 2
    out, err = capsys.readouterr()
    assert len(out.splitlines()) == len(RULES)
    assert err.startswith(f"{cell}: ")


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "vco_core.gds"), "vco_core"]) == 2
    assert "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("args", [[], ["build/gds/vco_core.gds"], ["a.gds", "a", "b.gds"]])
def test_arguments_in_pairs(args, capsys):
    assert main(args) == 2
    assert capsys.readouterr().err.startswith("usage:")


def test_module_runs_from_the_command_line(gds):
    run = subprocess.run(
        [sys.executable, "-m", "viecol.layout_rules", str(gds), "lu_25"],
        capture_output=True,
        text=True,
        cwd=Path(__file__).parent.parent,
    )
    assert run.returncode == 1
    assert run.stdout.splitlines()[0].startswith("lu_25 LU.b: lu_b_violations = 1,")
