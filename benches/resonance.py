"""Band overlap from the tank resonances that a deck printed in its log."""

import os
import re
import sys
from pathlib import Path

from viecol import measure, waveform


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (folder / "run.log").read_text(errors="replace")
    found = {}
    for code, edge, value in re.findall(r"(?m)^f_(\d\d)_(lo|hi)_hz\s*=\s*([-+0-9.eE]+)", text):
        found.setdefault(int(code), {})[edge] = float(value)
    if sorted(found) != list(range(16)) or any(sorted(edges) != ["hi", "lo"] for edges in found.values()):
        raise waveform.MeasureError(f"resonances missing from {folder / 'run.log'}")
    coverage = measure.band_overlap({code: (edges["lo"], edges["hi"]) for code, edges in found.items()})
    print(f"smallest overlap between codes {coverage.worst_pair}", file=sys.stderr)
    print(f"overlap_mhz = {coverage.overlap / 1e6:.3f}")
    print(f"f_low_ghz = {coverage.f_low / 1e9:.6f}")
    print(f"f_high_ghz = {coverage.f_high / 1e9:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, waveform.MeasureError) as error:
        print(f"resonance: {error}", file=sys.stderr)
        sys.exit(1)
