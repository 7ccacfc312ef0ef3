"""Icarus benches of the trim register, run once: the self-checking bench and the reset test."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "vco_trim.sv"
TOOLS = ("iverilog", "vvp")

# One compile or run is cut off after this many seconds of wall time
RUN_LIMIT_S = 300

# Bench lines shown on stderr, at most. The run folder's log keeps them all.
SHOWN_LINES = 20


class LogicError(Exception):
    """A logic bench that could not run or gave no usable count."""


@dataclass(frozen=True)
class Bench:
    top: str
    source: Path
    counts: tuple[str, ...]


BENCH = Bench("vco_trim_tb", ROOT / "tb" / "vco_trim_tb.sv", ("failures",))
RESET = Bench("vco_trim_reset_tb", ROOT / "tb" / "vco_trim_reset_tb.sv", ("unknown_outputs", "reset_mismatches"))


def read_counts(text: str, names, source: str) -> dict[str, int]:
    """Each named count from exactly one 'name = N' line of a bench's output."""
    counts = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name)]
        values = [re.fullmatch(rf"{re.escape(name)} = (\d+)", line) for line in lines]
        if not lines:
            raise LogicError(f"{source}: no line '{name} = N'")
        if len(lines) > 1:
            raise LogicError(f"{source}: {len(lines)} lines start with '{name}', one expected")
        if values[0] is None:
            raise LogicError(f"{source}: garbled line {lines[0]!r}, '{name} = N' expected")
        counts[name] = int(values[0].group(1))
    return counts


def figures(bench_output: str, reset_output: str) -> dict[str, int]:
    """The two figures of the logic rows; wrong reset values fail the bench."""
    failures = read_counts(bench_output, BENCH.counts, BENCH.top)["failures"]
    reset = read_counts(reset_output, RESET.counts, RESET.top)
    if reset["reset_mismatches"]:
        raise LogicError(f"{RESET.top}: {reset['reset_mismatches']} output bits hold a wrong value in reset")
    return {"failures": failures, "unknown_outputs": reset["unknown_outputs"]}


def _tool_path(tool: str) -> str:
    path = shutil.which(tool)
    if path is None:
        raise LogicError(f"{tool} not found on PATH (Icarus Verilog)")
    return path


def _call(command, folder: Path, what: str) -> subprocess.CompletedProcess:
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what}: cut off after {RUN_LIMIT_S} s") from None
    except OSError as error:
        raise LogicError(f"{what}: {error}") from None


def run_bench(bench: Bench, folder: Path, rtl: Path = RTL) -> str:
    """Compile one bench with the register, run it, and return what it printed."""
    iverilog, vvp = (_tool_path(tool) for tool in TOOLS)
    folder = folder.resolve()
    for source in (rtl, bench.source):
        if not source.is_file():
            raise LogicError(f"{bench.top}: no such file {source}")

    # The register has no timescale of its own and no delays, so the bench's applies
    image = folder / f"{bench.top}.vvp"
    command = [iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", bench.top, "-o", str(image),
               str(rtl), str(bench.source)]
    done = _call(command, folder, f"{bench.top}: iverilog")
    (folder / f"{bench.top}.compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{bench.top}: compilation failed (exit {done.returncode})\n{done.stderr.strip()}")

    done = _call([vvp, "-n", str(image)], folder, f"{bench.top}: vvp")
    (folder / f"{bench.top}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{bench.top}: vvp failed (exit {done.returncode})\n{(done.stdout + done.stderr).strip()[-2000:]}")
    return done.stdout


def _report(output: str, names, top: str, log: Path | None):
    # bench lines go to stderr, since stdout carries only figures
    lines = [line for line in output.splitlines() if line.strip() and not line.startswith(tuple(names))]
    for line in lines[:SHOWN_LINES]:
        print(f"{top}: {line}", file=sys.stderr)
    if len(lines) > SHOWN_LINES:
        where = f"in {log}" if log else "not kept (set SIGNOFF_DIR to keep the logs)"
        print(f"{top}: {len(lines) - SHOWN_LINES} more lines {where}", file=sys.stderr)


def run(folder: Path, keep: bool) -> dict[str, int]:
    for tool in TOOLS:
        _tool_path(tool)
    outputs = {}
    for bench in (BENCH, RESET):
        outputs[bench.top] = run_bench(bench, folder)
        _report(outputs[bench.top], bench.counts, bench.top, folder / f"{bench.top}.log" if keep else None)
    return figures(outputs[BENCH.top], outputs[RESET.top])


def main() -> int:
    try:
        if os.environ.get("SIGNOFF_DIR"):
            folder = Path(os.environ["SIGNOFF_DIR"])
            folder.mkdir(parents=True, exist_ok=True)
            results = run(folder, keep=True)
        else:
            with tempfile.TemporaryDirectory(prefix="viecol_logic_") as scratch:
                results = run(Path(scratch), keep=False)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
