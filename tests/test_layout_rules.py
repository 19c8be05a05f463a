# ------------------------------------------------------------------------------
# test_layout_rules.py    LU.b and wide-metal spacing measurement
# ------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from vanlin import layout_rules
from vanlin.layout_rules import LayoutError

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("layout_cases", ROOT / "tests" / "cases" / "layout_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def failing(path):
    findings, _ = layout_rules.check(path)
    return {finding.rule for finding in findings if finding.count}


# ------------------------------------------------------------------------------
# Known cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(name for name in cases.CASES if name.endswith("_pass")))
def test_passing_case(name, tmp_path):
    path = cases.draw(name, tmp_path / f"{name}.gds")
    assert failing(path) == set()


@pytest.mark.parametrize("name", sorted(cases.FAILS))
def test_failing_case(name, tmp_path):
    path = cases.draw(name, tmp_path / f"{name}.gds")
    assert failing(path) == {cases.FAILS[name]}


def test_latchup_marks_the_far_end(tmp_path):
    path = cases.draw("latchup_fail", tmp_path / "far.gds")
    layout, cell = layout_rules.load(path)
    finding, nplus, ties = layout_rules.latchup(layout, cell)
    assert (nplus, ties) == (1, 1)
    assert finding.count == 1
    # the tie ends at x = 1 um, so the strip is clear up to 21 um at most
    x_um, _ = finding.where[0]
    assert 20.0 <= x_um <= 21.0


def test_two_wide_lines_count_one_gap(tmp_path):
    path = cases.draw("m2_two_wide_fail", tmp_path / "straps.gds")
    findings, _ = layout_rules.check(path)
    counts = {finding.rule: finding.count for finding in findings}
    assert counts["M2.e"] == 1
    assert sum(counts.values()) == 1


def test_latchup_without_ties_fails(tmp_path):
    path = tmp_path / "bare.gds"
    layout = db.Layout()
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(*cases.ACTIV)).insert(db.DBox(0, 0, 2, 2))
    layout.write(str(path))
    assert failing(path) == {"LU.b"}


# ------------------------------------------------------------------------------
# Inputs that can't be measured
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(LayoutError):
        layout_rules.check(tmp_path / "absent.gds")


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage" * 8)
    with pytest.raises(LayoutError):
        layout_rules.check(path)


def test_two_top_cells(tmp_path):
    path = tmp_path / "two.gds"
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    layout.write(str(path))
    with pytest.raises(LayoutError):
        layout_rules.check(path)


def test_named_cell_missing(tmp_path):
    path = cases.draw("m1_wide_pass", tmp_path / "named.gds")
    with pytest.raises(LayoutError):
        layout_rules.check(path, "core")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*args):
    return subprocess.run([sys.executable, "-m", "vanlin.layout_rules", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_passes_and_fails(tmp_path):
    good = run(cases.draw("m3_wide_pass", tmp_path / "good.gds"))
    bad = run(cases.draw("m3_wide_fail", tmp_path / "bad.gds"))
    assert good.returncode == 0 and good.stdout.strip().endswith("layout_rules: PASS")
    assert bad.returncode == 1 and "M3.e violations = 1" in bad.stdout


def test_command_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
