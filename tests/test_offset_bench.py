# ------------------------------------------------------------------------------
# test_offset_bench.py    offset bench log, figures and tail fingers
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from vanlin import merge_fingers, offset_bench
from vanlin.command_bench import BenchError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


IBTEST = -49.8e-6


def measures(**changes):
    values = offset_bench.parse_log((CASES / "offset_tt.log").read_text())
    values.update(changes)
    return values


def figures(**changes):
    return offset_bench.figures(measures(**changes), IBTEST)


# ------------------------------------------------------------------------------
# Known answers and signs
# ------------------------------------------------------------------------------

def test_known_log_gives_its_figures():
    result = offset_bench.figures(offset_bench.parse_log((CASES / "offset_tt.log").read_text()),
                                  IBTEST)
    assert result["vcm_error_mv"] == pytest.approx(2.12, abs=1e-6)
    assert result["offset_mv"] == pytest.approx(-3.10, abs=1e-6)
    assert result["tail_ma"] == pytest.approx(1.21)


def test_signs_follow_the_outputs():
    low = figures(outcm_early=1.297, outcm_late=1.297, diff_early=0.004, diff_late=0.004)
    assert low["vcm_error_mv"] == pytest.approx(-2.9, abs=1e-6)
    assert low["offset_mv"] == pytest.approx(4.0, abs=1e-6)


def test_common_mode_too_far_from_vocm_fails():
    with pytest.raises(BenchError, match="common mode"):
        figures(outcm_early=1.36, outcm_late=1.36)
    with pytest.raises(BenchError, match="common mode"):
        figures(outcm_early=1.24, outcm_late=1.24)


def test_tail_current_out_of_range_fails():
    with pytest.raises(BenchError, match="tail"):
        figures(tail=0.8e-3)
    with pytest.raises(BenchError, match="tail"):
        figures(tail=1.6e-3)


def test_output_still_moving_fails():
    with pytest.raises(BenchError, match="diff moved"):
        figures(diff_late=-0.0025)
    with pytest.raises(BenchError, match="outcm moved"):
        figures(outcm_late=1.3017)


# ------------------------------------------------------------------------------
# Garbled and missing logs
# ------------------------------------------------------------------------------

def test_garbled_log_fails():
    with pytest.raises(BenchError, match="garbled"):
        offset_bench.parse_log((CASES / "offset_garbled.log").read_text())


def test_short_log_fails():
    with pytest.raises(BenchError, match="no measure"):
        offset_bench.parse_log((CASES / "offset_short.log").read_text())


def test_other_bias_sample_fails():
    with pytest.raises(BenchError, match="bias sample"):
        offset_bench.figures(measures(), IBTEST * 1.01)
    with pytest.raises(BenchError, match="bias sample"):
        offset_bench.figures(measures(), IBTEST * 0.99)


def test_trim_log_gives_code_and_current():
    code, ibtest = offset_bench.parse_trim((CASES / "offset_trim.log").read_text())
    assert code == 9
    assert ibtest == pytest.approx(IBTEST)


def test_trim_log_without_code_or_current_fails():
    text = (CASES / "offset_trim.log").read_text()
    with pytest.raises(BenchError, match="trim code"):
        offset_bench.parse_trim(text.replace("trim_code = 9\n", ""))
    with pytest.raises(BenchError, match="IBTEST"):
        offset_bench.parse_trim(text.replace("offset ibtest -4.98e-05\n", ""))
    with pytest.raises(BenchError, match="garbled"):
        offset_bench.parse_trim(text.replace("trim_code = 9", "trim_code = nine"))
    with pytest.raises(BenchError, match="stopped"):
        offset_bench.parse_trim(text.replace("offset done\n", ""))


def test_log_without_last_line_fails():
    text = (CASES / "offset_tt.log").read_text().replace("offset done\n", "")
    with pytest.raises(BenchError, match="stopped"):
        offset_bench.parse_log(text)


def test_empty_log_fails():
    with pytest.raises(BenchError):
        offset_bench.parse_log("")


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError, match="does not exist"):
        offset_bench.run()


# ------------------------------------------------------------------------------
# Tail fingers
# ------------------------------------------------------------------------------

TOP = "".join((ROOT / "netlist" / f"{cell}.sp").read_text() for cell in ("bias", "feedback", "vanlin"))


def test_tail_fingers_of_the_split_netlist():
    names = merge_fingers.schematic_names((CASES / "split_schematic.sp").read_text())
    text, _, _ = merge_fingers.split((CASES / "split_core.spice").read_text(), names)
    fingers = offset_bench.tail_fingers(text + TOP)
    assert fingers == [f"xdut.xcore.xota.xm3.{index}" for index in (1, 2, 3)]


def test_tail_fingers_of_magic_netlist_by_nets():
    fingers = offset_bench.tail_fingers((CASES / "split_core.spice").read_text() + TOP)
    assert fingers == ["xdut.xcore.x0", "xdut.xcore.x1", "xdut.xcore.x4"]


def test_tail_of_the_schematic():
    text = "".join((ROOT / "netlist" / f"{cell}.sp").read_text()
                   for cell in ("core", "ota", "cmfb")) + TOP
    assert offset_bench.tail_fingers(text) == ["xdut.xcore.xota.xm3"]


def test_no_vanlin_fails():
    with pytest.raises(BenchError, match="vanlin"):
        offset_bench.tail_fingers((ROOT / "netlist" / "bias.sp").read_text())


# ------------------------------------------------------------------------------
# Seed
# ------------------------------------------------------------------------------

def seed_text(count):
    lines = ["* Intermediate Transient Solution", ".ic v(vdd) = 3.3", ".ic v(trimsrc3) = 3.3",
             ".ic v(trim0) = 0", ".ic v(ibtest) = 0"]
    lines += [f".ic v(xdut.n{index}) = {index / 100:g}" for index in range(count)]
    return "\n".join(lines) + "\n"


def test_nodesets_leave_the_driven_nodes_out():
    lines = offset_bench.nodesets(seed_text(60)).splitlines()
    assert len(lines) == 60
    assert lines[1] == ".nodeset v(xdut.n1) = 0.01"
    assert not any("vdd" in line or "trim" in line or "ibtest" in line for line in lines)


def test_seed_with_few_nodes_fails():
    with pytest.raises(BenchError, match="node voltages"):
        offset_bench.nodesets(seed_text(10))


def test_core_is_taken_apart_from_the_other_blocks():
    text = ".subckt bias A\nXM1 a b c d sg13_hv_nmos w=1u l=1u ng=2\n.ends bias\n" \
           + (CASES / "split_core.spice").read_text()
    core, rest = offset_bench.core_and_rest(text)
    assert core.startswith(".subckt core") and core.rstrip().endswith(".ends")
    assert "X7 VSS" in core and "XM1" not in core
    assert "XM1 a b c d" in rest and ".subckt core" not in rest


def test_netlist_without_core_fails():
    with pytest.raises(BenchError, match="core"):
        offset_bench.core_and_rest((ROOT / "netlist" / "bias.sp").read_text())
