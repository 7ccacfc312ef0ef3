"""ngspice runs of the vco top level for the command benches."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "vco.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"

# Trim readings are taken on the tester at these conditions
TRIM_TEMP_C = 27.0
TRIM_VCC = 1.5
TRIM_VDDD = 1.2

# Late window of an oscillator transient started from initial conditions (design failure notes,
# "Shorter kicked transients")
KICK_STOP_NS = 9.0
KICK_WINDOW_NS = (4.0, 9.0)
# A .ic across the tank would start the inductor with a large DC current, so we kick it with charge.
# The 8 mA kick leaves the tank near its final swing, so the envelope is steady by 4 ns.
KICK = "Ikick xvco.tankn xvco.tankp PULSE(0 8m 10p 10p 10p 100p 1)"

# One ngspice run is cut off after this many seconds of wall time
RUN_LIMIT_S = 1800


class SimulationError(Exception):
    """An ngspice run that failed or gave no usable output."""


@dataclass
class Signoff:
    """The files that signoff hands a command bench for one corner and sample."""

    header: Path
    netlist: Path
    folder: Path
    corner: str
    temp: float
    vdd: float
    vddd: float
    seed: str = ""

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDDD") if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"],
                   float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]),
                   float(os.environ["SIGNOFF_VDDD"]), os.environ.get("SIGNOFF_SEED", ""))


@dataclass
class Deck:
    """A deck of the vco in its bench fixture, with its own analyses."""

    title: str
    params: dict = field(default_factory=dict)
    lines: list = field(default_factory=list)
    control: list = field(default_factory=list)
    temp: float | None = None
    vdd: float | None = None
    vddd: float | None = None

    def text(self, signoff: Signoff) -> str:
        defaults = {"band": 8, "amp": 4, "vtune": 0.6, "en_start": 1, "ten": "1n"}
        params = defaults | self.params
        body = [self.title, f".include {signoff.header}", f".include {signoff.netlist}", f".include {TOP}"]

        # Conditions other than the corner's
        if self.temp is not None:
            body.append(f".temp {self.temp:g}")
        if self.vdd is not None:
            body.append(f".param vdd={self.vdd:g}")
        if self.vddd is not None:
            body.append(f".param vddd={self.vddd:g}")

        body.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
        body.append(f".include {FIXTURE}")
        body += self.lines
        body += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
        body += self.control
        body += [".endc", ".end", ""]
        return "\n".join(body)


def fixture_ports() -> list:
    """The nets on which the fixture places the vco, in port order."""
    found = re.findall(r"(?im)^xvco\s+(.*?)\s+vco\s*$", FIXTURE.read_text())
    if len(found) != 1:
        raise SimulationError(f"{FIXTURE} places the vco {len(found)} times, expected once")
    return found[0].split()


def trim_conditions(deck: Deck) -> Deck:
    deck.temp, deck.vdd, deck.vddd = TRIM_TEMP_C, TRIM_VCC, TRIM_VDDD
    return deck


def kick_transient(output: str, stop_ns: float = KICK_STOP_NS, tank: bool = False) -> list:
    """Control lines for one transient from the tank kick, written to output."""
    nodes = "v(outp) v(outn) v(xvco.tankp) v(xvco.tankn)" if tank else "v(outp) v(outn)"
    return [f"tran 2p {stop_ns:g}n 0 2p", f"wrdata {output} {nodes}"]


def run(deck: Deck, signoff: Signoff, name: str) -> str:
    """Run a deck in the bench's folder and return its log."""
    return run_text(deck.text(signoff), signoff, name)


def run_text(text: str, signoff: Signoff, name: str) -> str:
    """Run the text of a whole deck in the bench's folder and return its log."""
    folder = signoff.folder
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {RUN_LIMIT_S} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|.*Simulation interrupted|.*Timestep too small)", line, re.I)
              and "osdi" not in line.lower()]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed ({errors[0].strip() if errors else f'exit {done.returncode}'}); see {log}")
    if "Transient op finished" in text:
        raise SimulationError(f"{name}: the operating point converged only by the transient fallback; see {log}")
    return text


def measured(log: str, name: str) -> float:
    """A .meas or echo result from a log, which must be there exactly once."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if len(found) != 1:
        raise SimulationError(f"{name}: found {len(found)} values in the log, expected one")
    return float(found[0])


def emit(name: str, value: float):
    print(f"{name} = {value:.6g}")


def command(name, main):
    """Run a command bench, so that a failed run or measure exits 1 with its reason."""
    from viecol import model, netlist, trim, waveform

    try:
        main()
    except (SimulationError, waveform.MeasureError, trim.TrimError, netlist.NetlistError, model.ModelError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
