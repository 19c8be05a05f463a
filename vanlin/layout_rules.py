# ------------------------------------------------------------------------------
# layout_rules.py    latch-up and wide-metal spacing measurement
# ------------------------------------------------------------------------------
"""Two rules of the SG13G2 layout rules, measured on a GDS of the project.

LU.b is read in its strict form: every part of an N+ area outside a well
must lie within 20 um of a substrate tie. The kit's own deck only flags an
N+ area that no sized tie touches at all, so a long device that starts near
a tie and runs away from it passes there and fails here.

The wide-metal rules (M1.e, Mn.e, M1.f, Mn.f, TM2.bR) take the space between
any line and a part of a line that is wider than the rule's width, where the
two run side by side for more than the rule's run length. The kit's deck runs
the same separation with shielding on, so a wide line's own edge hides it
from a second wide line beside it: two 0.82 um Metal2 lines 0.22 um apart
pass there and fail here.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
PSD       = (14, 0)
NSD_BLOCK = (7, 21)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

LATCHUP_UM = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name:     str
    layer:    tuple
    wide_um:  float
    run_um:   float
    space_um: float


# ------------------------------------------------------------------------------
# Wide-metal spacing rules
# ------------------------------------------------------------------------------

SPACING_RULES = [
    SpacingRule("M1.e",   METAL1,    0.30,  1.0, 0.22),
    SpacingRule("M1.f",   METAL1,   10.0,  10.0, 0.60),
    SpacingRule("M2.e",   METAL2,    0.39,  1.0, 0.24),
    SpacingRule("M2.f",   METAL2,   10.0,  10.0, 0.60),
    SpacingRule("M3.e",   METAL3,    0.39,  1.0, 0.24),
    SpacingRule("M3.f",   METAL3,   10.0,  10.0, 0.60),
    SpacingRule("M4.e",   METAL4,    0.39,  1.0, 0.24),
    SpacingRule("M4.f",   METAL4,   10.0,  10.0, 0.60),
    SpacingRule("M5.e",   METAL5,    0.39,  1.0, 0.24),
    SpacingRule("M5.f",   METAL5,   10.0,  10.0, 0.60),
    SpacingRule("TM2.bR", TOPMETAL2,  5.0, 50.0, 5.00),
]


class LayoutError(RuntimeError):
    """A layout that can't be read or measured."""


@dataclass
class Finding:
    rule:   str
    count:  int
    where:  list


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path, cell_name=None):
    """Return (layout, top cell) of a GDS, or raise LayoutError."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not readable as a layout: {error}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise LayoutError(f"{path}: expected one top cell, found {names}")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def places(shapes, dbu, limit=5):
    """Lower-left corners in um of the first few shapes found."""
    where = []
    for shape in shapes.each():
        box = shape.bbox()
        where.append((round(box.left * dbu, 3), round(box.bottom * dbu, 3)))
        if len(where) == limit:
            break
    return where


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def latchup(layout, cell, reach_um=LATCHUP_UM):
    """N+ outside a well that lies farther than reach_um from every tie."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nsd_block = region(layout, cell, NSD_BLOCK)

    nplus = activ - psd - nsd_block - nwell
    ties = (activ & psd) - nwell

    # The reach is grown in 0.5 um steps with octagonal corners, which lies
    # inside the true circle, so the check never reads more lenient.
    reach = ties.dup()
    grown = 0.0
    step = int(round(0.5 / dbu))
    while grown < reach_um - 1e-9:
        reach = reach.sized(step, step, 2)
        grown += 0.5
    far = nplus - reach
    return Finding("LU.b", far.count(), places(far, dbu)), nplus.count(), ties.count()


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_spacing(layout, cell, rule):
    """Edge pairs closer than rule.space_um beside a part wider than rule.wide_um."""
    dbu = layout.dbu
    metal = region(layout, cell, rule.layer)
    half = int(round(rule.wide_um / 2 / dbu))

    # Shrinking by half the width and growing back keeps exactly the parts
    # wider than the rule's width.
    wide = metal.sized(-half).sized(half) & metal
    run = int(round(rule.run_um / dbu)) + 1

    # Unshielded: every wide part lies on its own line's edge, and with
    # shielding that edge would hide the line from a wide part beside it.
    pairs = metal.separation_check(
        wide, int(round(rule.space_um / dbu)), False, db.Metrics.Euclidian,
        None, run, None, False)

    # Two wide lines give each gap twice, once from either side; a gap is
    # counted once, by the box of its pair of edges.
    gaps = sorted({(box.left, box.bottom, box.right, box.top)
                   for box in (pair.bbox() for pair in pairs.each())})
    where = [(round(left * dbu, 3), round(bottom * dbu, 3))
             for left, bottom, _, _ in gaps[:5]]
    return Finding(rule.name, len(gaps), where)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def check(path, cell_name=None):
    """Every finding of both rule groups, and the counts that LU.b saw."""
    layout, cell = load(path, cell_name)
    latch, nplus, ties = latchup(layout, cell)
    findings = [latch] + [wide_spacing(layout, cell, rule) for rule in SPACING_RULES]
    return findings, {"cell": cell.name, "nplus_areas": nplus, "ties": ties}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vanlin.layout_rules")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        findings, seen = check(args.gds, args.cell)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    print(f"cell = {seen['cell']}")
    print(f"nplus_areas = {seen['nplus_areas']}")
    print(f"substrate_ties = {seen['ties']}")
    for finding in findings:
        print(f"{finding.rule} violations = {finding.count}")
        for x_um, y_um in finding.where:
            print(f"  {finding.rule} at {x_um} {y_um}")

    failed = [finding.rule for finding in findings if finding.count]
    if failed:
        print("layout_rules: FAIL " + " ".join(failed))
        return 1
    print("layout_rules: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
