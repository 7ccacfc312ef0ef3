"""Route violations of the trim register in the stock OpenROAD flow, and its worst setup and hold slack at the slow and fast corners."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "vco_trim" / "base"
SDC = ROOT / "flow" / "vco_trim.sdc"

# The flow's SLOW_LIB_FILES and FAST_LIB_FILES
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

FLOW_MINUTES = 30
STA_MINUTES = 5
ROUTE_KEY = "detailedroute__route__drc_errors"

# worst_slack gives a huge number where nothing is timed
UNTIMED_NS = 1e20

STA_SCRIPT = """\
read_liberty {{{liberty}}}
read_db {{{odb}}}
read_spef {{{spef}}}
set sta_recovery_removal_checks_enabled 1
set ::clock_tree_built 1
read_sdc {{{sdc}}}
report_parasitic_annotation
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
"""


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def route_violations(metrics_path, report_path):
    """Violations after detailed routing, from the route step's metrics, checked against its DRC report."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics_path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise FlowError(f"{metrics_path} has no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{metrics_path}: {ROUTE_KEY} is {count!r}, not a count")

    # The router's report holds one entry for each violation, and nothing when it ends clean
    report = read_text(report_path)
    entries = len(re.findall(r"^violation type: ", report, re.MULTILINE))
    if report.strip() and not entries:
        raise FlowError(f"{report_path} holds no violation entry that can be read")
    if entries != count:
        raise FlowError(f"{report_path} lists {entries} violations, {metrics_path} counts {count}")
    return count


def sta_figure(text, name):
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one line '{name} = ...', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"'{name} = {found[0]}' is not a number") from None
    if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
        raise FlowError(f"{name} is {found[0]}, so no path was timed")
    return value


def sta_slacks(log_path):
    """Worst setup and hold slack from one corner's timing log, in ns."""
    text = read_text(log_path)

    # Every driver must carry the flow's extracted parasitics
    unannotated = re.findall(r"^Found (\d+) unannotated drivers\.", text, re.MULTILINE)
    if len(unannotated) != 1:
        raise FlowError(f"{log_path} has no single parasitic annotation summary")
    if int(unannotated[0]):
        raise FlowError(f"{log_path}: {unannotated[0]} drivers have no parasitics")

    try:
        return sta_figure(text, "setup_slack_ns"), sta_figure(text, "hold_slack_ns")
    except FlowError as error:
        raise FlowError(f"{log_path}: {error}") from None


def run_logged(command, log_path, minutes, what):
    with open(log_path, "w") as log:
        try:
            status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=minutes * 60).returncode
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} ran over {minutes} minutes, see {log_path}") from None
        except OSError as error:
            raise FlowError(f"{what} did not start: {error.strerror}") from None
    if status:
        tail = "".join(read_text(log_path).splitlines(keepends=True)[-20:])
        raise FlowError(f"{what} failed with status {status}, see {log_path}\n{tail}")


def corner_slacks(corner, results, out_dir):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    liberty = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY[corner]
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (liberty, odb, spef, SDC):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # One Liberty corner in each session
    script = out_dir / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=odb, spef=spef, sdc=SDC))
    log = out_dir / f"sta_{corner}.log"
    run_logged(["openroad", "-no_init", "-exit", str(script)], log, STA_MINUTES, f"timing at the {corner} corner")
    return sta_slacks(log)


def main():
    out_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow_bench")
    out_dir.mkdir(parents=True, exist_ok=True)

    # Always a fresh flow, so no figure comes from an earlier run
    run_logged([str(ROOT / "flow" / "run.sh"), str(WORK)], out_dir / "flow.log", FLOW_MINUTES, "the flow")

    violations = route_violations(WORK / "logs" / STAGE / "5_2_route.json",
                                  WORK / "reports" / STAGE / "5_route_drc.rpt")
    slacks = [corner_slacks(corner, WORK / "results" / STAGE, out_dir) for corner in LIBERTY]

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow bench: {error}")
