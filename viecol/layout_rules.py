"""Two of the kit's layout rules measured on drawn GDS cells: latch-up (LU.b) and the space beside wide lines.

    python3 -m viecol.layout_rules build/gds/vco_core.gds vco_core [more gds cell pairs]

Exit status 1 when a rule is broken, 2 when a file, cell or needed layer is missing.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# Layers (GDS layer, datatype) and derived areas as the kit's KLayout DRC deck defines them
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# LU.b, the kit's layout rules, section 7.2: max. space from any portion of N+Activ inside PWell to a pSD-PWell tie, um.
LU_B = 20.0

# Space beside a wide line, um: (rule, layer, min. space, wide above, parallel run above).
# M1.e and M1.f (layout rules, section 5.16), Mn.e and Mn.f for Metal2 to Metal5 (section 5.17),
# TM2.bR (section 5.25), which lines inside IND are exempt from.
WIDE_SPACE = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[
        (f"M{n}.{rule}", f"Metal{n}", space, wide, run)
        for n in range(2, 6)
        for rule, space, wide, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))
    ],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# A reach is a polygon inscribed in its circle: exact along the axes and short by at
# most this much between its corners (half the kit's 5 nm grid), um.
SAGITTA = 0.0025


class LayoutError(Exception):
    """A file, cell or layer that a rule needs and does not find."""


@dataclass(frozen=True)
class Result:
    rule: str
    counter: str
    violations: int
    worst: float | None  # farthest N+ from a tie, or closest space among the violations, um
    note: str

    def line(self, cell: str) -> str:
        return f"{cell} {self.rule}: {self.counter} = {self.violations}, {self.note}"


class Cell:
    """One cell of a GDS file, flattened, with its layers as regions in database units."""

    def __init__(self, gds: str | Path, name: str):
        if not Path(gds).is_file():
            raise LayoutError(f"{gds}: no such file")
        self.layout = kdb.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise LayoutError(f"{gds}: {error}") from None
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise LayoutError(f"{gds}: no cell {name}")
        if self.cell.bbox().empty():
            raise LayoutError(f"{gds}: cell {name} draws nothing")
        self.cell.flatten(True)

    def __getitem__(self, layer: tuple[int, int]) -> kdb.Region:
        index = self.layout.find_layer(*layer)
        return kdb.Region() if index is None else kdb.Region(self.cell.shapes(index)).merged()

    def dbu(self, um: float) -> int:
        return round(um / self.layout.dbu)

    def um(self, dbu: float) -> float:
        return dbu * self.layout.dbu


def within(ties: kdb.Region, distance: int, sagitta: float) -> kdb.Region:
    """Everything within `distance` of a tie, in database units."""
    points = 4 * math.ceil(math.pi * math.sqrt(distance / (2 * sagitta)) / 4)
    return ties.minkowski_sum(kdb.Polygon.ellipse(kdb.Box(-distance, -distance, distance, distance), points))


def farthest(nplus: kdb.Region, ties: kdb.Region, near: int, beyond: int, sagitta: float) -> int:
    """Largest distance from any part of nplus to the nearest tie, above near and at most beyond,
    to one database unit."""
    while beyond - near > 1:
        middle = (near + beyond) // 2
        if (nplus - within(ties, middle, sagitta)).is_empty():
            beyond = middle
        else:
            near = middle
    return beyond


def lu_b(cell: Cell) -> Result:
    activ = cell[ACTIV]
    if activ.is_empty():
        raise LayoutError(f"no Activ {ACTIV} drawn, which LU.b needs")
    # PWell is everywhere outside NWell, PWell:block and the edge of DigiSub;
    # N+Activ is Activ outside pSD and nSD:block, a tie is Activ in pSD.
    # No device is left out: the N+ of an npn13G2 collector counts as well.
    digisub = cell[DIGISUB]
    outside_pwell = cell[NWELL] + cell[PWELL_BLOCK] + (digisub - digisub.sized(-cell.dbu(0.001)))
    nplus = activ - cell[PSD] - cell[NSD_BLOCK] - outside_pwell
    ties = (activ & cell[PSD]) - outside_pwell

    limit = f"at most {LU_B:g} um"
    if nplus.is_empty():
        return Result("LU.b", "lu_b_violations", 0, None, "no N+Activ in PWell")
    if ties.is_empty():
        return Result("LU.b", "lu_b_violations", nplus.count(), math.inf, f"no substrate tie, {limit}")
    sagitta = SAGITTA / cell.layout.dbu
    reach = cell.dbu(LU_B)
    # every part, as LU.b reads (the deck's check passes an area that reaches a tie at one end)
    far = nplus - within(ties, reach, sagitta)
    # the farthest N+ is within reach, or else among the parts beyond it
    if far.is_empty():
        worst = cell.um(farthest(nplus, ties, 0, reach, sagitta))
    else:
        box = (far + ties).bbox()
        worst = cell.um(farthest(far, ties, reach, math.ceil(math.hypot(box.width(), box.height())), sagitta))
    return Result("LU.b", "lu_b_violations", far.count(), worst, f"farthest N+ from a tie {worst:.3f} um, {limit}")


def wide_space(cell: Cell, rule: str, layer: str, space: float, wide: float, run: float) -> Result:
    metal = cell[METALS[layer]]
    limit = f"at least {space:g} um beside lines wider than {wide:g} um over more than {run:g} um"
    if metal.is_empty():
        return Result(rule, "wide_space_violations", 0, None, f"no {layer}")
    # wide: what is left of the metal after sizing down and up by half the width
    half = cell.dbu(wide / 2)
    wide_part = (metal - cell[IND] if layer == "TopMetal2" else metal).sized(-half).sized(half)
    # Without shielding: the wide part's edges lie on the metal's own and would hide
    # every gap between two wide lines.
    pairs = metal.separation_check(wide_part, cell.dbu(space), min_projection=cell.dbu(run) + 1, shielded=False)
    if pairs.is_empty():
        return Result(rule, "wide_space_violations", 0, None, limit)
    worst = cell.um(min(pair.distance() for pair in pairs.each()))
    # both lines wide: each side reports the same gap once
    gaps = pairs.polygons().merged().count()
    return Result(rule, "wide_space_violations", gaps, worst, f"closest {worst:.3f} um, {limit}")


def measure(gds: str | Path, name: str) -> list[Result]:
    cell = Cell(gds, name)
    if all(cell[layer].is_empty() for layer in METALS.values()):
        raise LayoutError(f"no metal drawn ({', '.join(METALS)}), which the wide-space rules need")
    return [lu_b(cell)] + [wide_space(cell, *rule) for rule in WIDE_SPACE]


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not args or len(args) % 2:
        print("usage: python3 -m viecol.layout_rules GDS CELL [GDS CELL ...]", file=sys.stderr)
        return 2
    status = 0
    for gds, name in zip(args[::2], args[1::2]):
        try:
            results = measure(gds, name)
        except LayoutError as error:
            print(f"{name}: {error}", file=sys.stderr)
            status = 2
            continue
        for result in results:
            print(result.line(name))
        if any(result.violations for result in results):
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
