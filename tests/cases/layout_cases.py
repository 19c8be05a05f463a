# ------------------------------------------------------------------------------
# layout_cases.py    small layouts for the layout rule tests
# ------------------------------------------------------------------------------
"""Each case is a list of (layer, box in um) drawn into one top cell.

The layers are GDS (layer, datatype) pairs of SG13G2. Names ending in _pass
must give no finding, names ending in _fail exactly the rule in FAILS.
"""

import klayout.db as db

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def pair(layer, wide, narrow, space, run):
    """A line of width wide and one of width narrow (0.2 um at least) beside
    it, over run."""
    return [(layer, (0, 0, run, wide)),
            (layer, (0, wide + space, run, wide + space + max(narrow, 0.2)))]


CASES = {
    # N+ 2 um to 18 um from a tie, and a far N+ area inside a well
    "latchup_pass": tie(0, 0) + [
        (ACTIV, (2, 0, 18, 2)),
        (NWELL, (100, 0, 110, 10)), (ACTIV, (102, 2, 108, 4))],
    # N+ strip that starts beside a tie and runs out to 30 um
    "latchup_fail": tie(0, 0) + [(ACTIV, (2, 0, 30, 2))],

    "m1_wide_pass": pair(METAL1, 0.5, 0.2, 0.22, 5),
    "m1_wide_fail": pair(METAL1, 0.5, 0.2, 0.21, 5),
    # exactly 0.3 um is not wider than 0.3 um, and a 0.9 um run is short
    "m1_edge_pass": pair(METAL1, 0.3, 0.2, 0.20, 5) +
                    [(METAL1, (20, 0, 20.9, 0.5)), (METAL1, (20, 0.7, 20.9, 0.9))],

    # two wide lines, as the 0.82 um drain and source straps of a 2 um finger
    "m2_two_wide_pass": pair(METAL2, 0.82, 0.82, 0.24, 6.68),
    "m2_two_wide_fail": pair(METAL2, 0.82, 0.82, 0.22, 6.68),

    "m3_wide_pass": pair(METAL3, 0.5, 0.2, 0.24, 5),
    "m3_wide_fail": pair(METAL3, 0.5, 0.2, 0.23, 5),

    "m2_bus_pass":  pair(METAL2, 12, 0.2, 0.60, 12),
    "m2_bus_fail":  pair(METAL2, 12, 0.2, 0.55, 12),

    "tm2_wide_pass": pair(TOPMETAL2, 6, 2, 5.0, 60),
    "tm2_wide_fail": pair(TOPMETAL2, 6, 2, 4.9, 60),
}

FAILS = {
    "latchup_fail":  "LU.b",
    "m1_wide_fail":  "M1.e",
    "m2_two_wide_fail": "M2.e",
    "m3_wide_fail":  "M3.e",
    "m2_bus_fail":   "M2.f",
    "tm2_wide_fail": "TM2.bR",
}


def draw(name, path, cell_name="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, (left, bottom, right, top) in CASES[name]:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path
