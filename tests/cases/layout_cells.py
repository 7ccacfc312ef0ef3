"""Draws the test cells of tests/test_layout_rules.py into one GDS file.

    python3 tests/cases/layout_cells.py OUT.gds

Every cell but the broken inputs has a substrate tie with a narrow Metal1 strip on it
at the origin, so that both rules have their layers. Lengths in um, on IHP's 5 nm grid.
"""

import math
import sys

import klayout.db as kdb

ACTIV, ACTIV_MASK, NSD_BLOCK, PSD, TRANS, IND = (1, 0), (1, 20), (7, 21), (14, 0), (26, 0), (27, 0)
NWELL, PWELL_BLOCK, DIGISUB = (31, 0), (46, 21), (60, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}
METAL1_PIN, TOPMETAL1 = (8, 2), (126, 0)


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))


def tie(cell, x=0.0, y=0.0):
    """1 um p+ tie with a 0.16 um Metal1 strip on it."""
    box(cell, ACTIV, x, y, x + 1, y + 1)
    box(cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    box(cell, METAL["Metal1"], x + 0.42, y, x + 0.58, y + 1)


def nplus(cell, x1, y1, x2, y2, *covers):
    box(cell, ACTIV, x1, y1, x2, y2)
    for layer in covers:
        box(cell, layer, x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)


def lines(cell, layer, wide, other, space, run, x=100.0):
    """A line `wide` across beside a line `other` across, `space` apart over `run`."""
    box(cell, layer, x, -2, x + wide, run + 2)
    box(cell, layer, x + wide + space, 0, x + wide + space + other, run)


def ring(cell, layer, outer, inner):
    region = kdb.Region(kdb.DBox(*outer).to_itype(0.001)) - kdb.Region(kdb.DBox(*inner).to_itype(0.001))
    cell.shapes(cell.layout().layer(*layer)).insert(region)


def npn13g2(cell):
    """The Activ layers of the kit's npn13G2 (sg13g2_pr.gds): tie ring in pSD, N+ strip, Activ mask."""
    box(cell, TRANS, -2.45, -2.43, 2.45, 2.88)
    ring(cell, ACTIV, (-3.15, -3.13, 3.15, 3.58), (-2.65, -2.63, 2.65, 3.08))
    ring(cell, PSD, (-3.35, -3.33, 3.35, 3.78), (-2.45, -2.43, 2.45, 2.88))
    box(cell, ACTIV, -0.925, 0.98, 0.925, 1.28)
    box(cell, NSD_BLOCK, -0.975, -2.43, 0.975, 0.94)
    box(cell, ACTIV_MASK, -0.925, -0.83, 0.925, 0.98)
    box(cell, METAL["Metal1"], -0.08, -3.13, 0.08, -2.63)


def diagonal(cell, distance):
    """N+ square whose far corner is `distance` from the tie's corner at 45 degrees."""
    far = 1 + round(distance / math.sqrt(2), 3)
    nplus(cell, far - 0.5, far - 0.5, far, far)


# wide-space cases: layer, wide line, other line, space, run
LINES = {
    "m1_e_narrow_beside": ("Metal1", 0.5, 0.16, 0.2, 2),
    "m1_e_both_wide": ("Metal1", 0.5, 0.5, 0.2, 2),
    "m1_e_at_space": ("Metal1", 0.5, 0.16, 0.22, 2),
    "m1_e_at_width": ("Metal1", 0.3, 0.3, 0.2, 2),
    "m1_e_over_width": ("Metal1", 0.31, 0.16, 0.2, 2),
    "m1_e_at_run": ("Metal1", 0.5, 0.16, 0.2, 1),
    "m1_e_over_run": ("Metal1", 0.5, 0.16, 0.2, 1.005),
    "m1_f": ("Metal1", 12, 1, 0.5, 12),
    "m1_f_at_space": ("Metal1", 12, 1, 0.6, 12),
    "m1_f_at_width": ("Metal1", 10, 10, 0.5, 12),
    "m1_f_at_run": ("Metal1", 12, 1, 0.5, 10),
    **{f"m{n}_e": (f"Metal{n}", 0.5, 0.2, 0.22, 2) for n in range(2, 6)},
    **{f"m{n}_e_at_space": (f"Metal{n}", 0.5, 0.2, 0.24, 2) for n in range(2, 6)},
    "m3_e_at_width": ("Metal3", 0.39, 0.39, 0.22, 2),
    "m3_e_over_width": ("Metal3", 0.4, 0.2, 0.22, 2),
    "m3_e_at_run": ("Metal3", 0.5, 0.2, 0.22, 1),
    **{f"m{n}_f": (f"Metal{n}", 12, 1, 0.5, 12) for n in range(2, 6)},
    **{f"m{n}_f_at_space": (f"Metal{n}", 12, 1, 0.6, 12) for n in range(2, 6)},
    "m2_f_at_width": ("Metal2", 10, 10, 0.5, 12),
    "m2_f_over_width": ("Metal2", 10.01, 1, 0.5, 12),
    "m2_f_at_run": ("Metal2", 12, 1, 0.5, 10),
    "m2_f_over_run": ("Metal2", 12, 1, 0.5, 10.005),
    "tm2": ("TopMetal2", 6, 6, 4, 60),
    "tm2_narrow_beside": ("TopMetal2", 6, 3, 4, 60),
    "tm2_at_space": ("TopMetal2", 6, 6, 5, 60),
    "tm2_at_width": ("TopMetal2", 5, 5, 4, 60),
    "tm2_at_run": ("TopMetal2", 6, 6, 4, 50),
}


def draw(layout):
    def new(name, with_tie=True):
        cell = layout.create_cell(name)
        if with_tie:
            tie(cell)
        return cell

    # LU.b, tie at the origin
    nplus(new("lu_near"), 6, 0, 7, 1)
    nplus(new("lu_25"), 26, 0, 27, 1)
    nplus(new("lu_at_limit"), 20, 0, 21, 1)
    nplus(new("lu_over_limit"), 20.005, 0, 21.005, 1)
    nplus(new("lu_long_strip"), 6, 0, 31, 1)
    diagonal(new("lu_diagonal_19"), 19)
    diagonal(new("lu_diagonal_22"), 22)
    nplus(new("lu_in_nwell"), 26, 0, 27, 1, NWELL)
    nplus(new("lu_in_pwell_block"), 26, 0, 27, 1, PWELL_BLOCK)
    nplus(new("lu_nsd_block"), 26, 0, 27, 1, NSD_BLOCK)
    nplus(new("lu_npn_strip"), 26, 0, 27, 1, TRANS)
    cell = new("lu_across_digisub")
    nplus(cell, 26, 0, 27, 1)
    box(cell, DIGISUB, 26.5, -5, 40, 5)
    npn13g2(new("lu_npn13g2", with_tie=False))
    for name, cover in (("lu_tie_in_nwell", NWELL), ("lu_tie_in_pwell_block", PWELL_BLOCK)):
        cell = new(name)
        nplus(cell, 26, 0, 27, 1)
        box(cell, ACTIV, 29, 0, 30, 1)
        box(cell, PSD, 28.8, -0.2, 30.2, 1.2)
        box(cell, cover, 28.5, -0.5, 30.5, 1.5)
    cell = new("lu_no_tie", with_tie=False)
    nplus(cell, 0, 0, 1, 1)
    nplus(cell, 0.5, 0, 2, 1)
    box(cell, METAL["Metal1"], 0.42, 0, 0.58, 1)

    # wide spaces, tie at the origin, lines at x = 100
    for name, (layer, wide, other, space, run) in LINES.items():
        lines(new(name), METAL[layer], wide, other, space, run)
    cell = new("tm2_in_ind")
    lines(cell, METAL["TopMetal2"], 6, 3, 4, 60)
    box(cell, IND, 99, -3, 106, 63)
    lines(new("m1_pin_purpose"), METAL1_PIN, 0.5, 0.5, 0.2, 2)
    lines(new("topmetal1"), TOPMETAL1, 6, 6, 4, 60)

    # every rule just met
    cell = new("clean")
    nplus(cell, 20, 0, 21, 1)
    limits = [case for name, case in LINES.items() if "_at_" in name]
    for n, (layer, wide, other, space, run) in enumerate(limits):
        lines(cell, METAL[layer], wide, other, space, run, x=100 + 40 * n)

    # the LU.b and Metal3 cases one level down, turned and moved
    cell = new("hierarchy", with_tie=False)
    cell.insert(kdb.DCellInstArray(layout.cell("lu_25").cell_index(), kdb.DTrans(kdb.DTrans.R90, 10, 10)))
    cell.insert(kdb.DCellInstArray(layout.cell("m3_e").cell_index(), kdb.DTrans(kdb.DTrans.R180, 0, 300)))

    # inputs the rules cannot measure
    new("empty", with_tie=False)
    cell = new("no_activ", with_tie=False)
    lines(cell, METAL["Metal1"], 0.5, 0.16, 0.22, 2)
    cell = new("no_metal", with_tie=False)
    box(cell, ACTIV, 0, 0, 1, 1)
    box(cell, PSD, -0.2, -0.2, 1.2, 1.2)
    nplus(cell, 6, 0, 7, 1)


def write(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(str(path))


if __name__ == "__main__":
    write(sys.argv[1])
