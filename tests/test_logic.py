import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


def figures_printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


# reading the benches' lines

def test_known_outputs_give_their_counts():
    result = logic.figures(case("logic_bench_output.log"), case("logic_reset_output.log"))
    assert result == {"failures": 2, "unknown_outputs": 3}


@pytest.mark.parametrize(
    "name, reason",
    [
        ("logic_bench_garbled.log", "garbled line 'failures = 0x'"),
        ("logic_bench_cut_off.log", "no line 'failures = N'"),
        ("logic_bench_doubled.log", "2 lines start with 'failures'"),
    ],
)
def test_bad_bench_output_fails(name, reason):
    with pytest.raises(logic.LogicError, match=reason):
        logic.figures(case(name), case("logic_reset_output.log"))


def test_missing_reset_line_fails():
    text = case("logic_reset_output.log").replace("reset_mismatches = 0\n", "")
    with pytest.raises(logic.LogicError, match="no line 'reset_mismatches = N'"):
        logic.figures(case("logic_bench_output.log"), text)


def test_wrong_reset_values_fail():
    with pytest.raises(logic.LogicError, match="2 output bits hold a wrong value in reset"):
        logic.figures(case("logic_bench_output.log"), case("logic_reset_mismatch.log"))


# running them

def test_compile_error_fails(tmp_path):
    bench = logic.Bench("logic_broken_tb", CASES / "logic_broken_tb.sv", ("failures",))
    with pytest.raises(logic.LogicError, match="compilation failed"):
        logic.run_bench(bench, tmp_path)


def test_fatal_run_fails(tmp_path):
    bench = logic.Bench("logic_fatal_tb", CASES / "logic_fatal_tb.sv", ("failures",))
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.run_bench(bench, tmp_path)


def test_missing_tool_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iverilog not found" in captured.err


def test_register_passes_both_benches(tmp_path, monkeypatch, capsys):
    # a relative run folder, as make gives it
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", "run")
    assert logic.main() == 0
    assert figures_printed(capsys.readouterr().out) == {"failures": "0", "unknown_outputs": "0"}
    assert (tmp_path / "run" / "vco_trim_tb.log").is_file()
    assert (tmp_path / "run" / "vco_trim_reset_tb.log").is_file()
