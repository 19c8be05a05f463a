# ------------------------------------------------------------------------------
# test_offset_bench.py    offset bench log, figures and tail fingers
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from vanlin import merge_fingers, offset_bench
from vanlin.command_bench import BenchError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def measures(**changes):
    values, _ = offset_bench.parse_log((CASES / "offset_tt.log").read_text())
    values.update(changes)
    return values


# ------------------------------------------------------------------------------
# Known answers and signs
# ------------------------------------------------------------------------------

def test_known_log_gives_its_figures():
    values, code = offset_bench.parse_log((CASES / "offset_tt.log").read_text())
    assert code == 8
    result = offset_bench.figures(values)
    assert result["vcm_error_mv"] == pytest.approx(2.12, abs=1e-6)
    assert result["offset_mv"] == pytest.approx(-3.10, abs=1e-6)
    assert result["tail_ma"] == pytest.approx(1.21)


def test_signs_follow_the_outputs():
    low = offset_bench.figures(measures(outcm_early=1.297, outcm_late=1.297,
                                        diff_early=0.004, diff_late=0.004))
    assert low["vcm_error_mv"] == pytest.approx(-2.9, abs=1e-6)
    assert low["offset_mv"] == pytest.approx(4.0, abs=1e-6)


def test_common_mode_too_far_from_vocm_fails():
    with pytest.raises(BenchError, match="common mode"):
        offset_bench.figures(measures(outcm_early=1.36, outcm_late=1.36))
    with pytest.raises(BenchError, match="common mode"):
        offset_bench.figures(measures(outcm_early=1.24, outcm_late=1.24))


def test_tail_current_out_of_range_fails():
    with pytest.raises(BenchError, match="tail"):
        offset_bench.figures(measures(tail=0.8e-3))
    with pytest.raises(BenchError, match="tail"):
        offset_bench.figures(measures(tail=1.6e-3))


def test_output_still_moving_fails():
    with pytest.raises(BenchError, match="diff moved"):
        offset_bench.figures(measures(diff_late=-0.0025))
    with pytest.raises(BenchError, match="outcm moved"):
        offset_bench.figures(measures(outcm_late=1.3017))


# ------------------------------------------------------------------------------
# Garbled and missing logs
# ------------------------------------------------------------------------------

def test_garbled_log_fails():
    with pytest.raises(BenchError, match="garbled"):
        offset_bench.parse_log((CASES / "offset_garbled.log").read_text())


def test_short_log_fails():
    with pytest.raises(BenchError, match="no measure"):
        offset_bench.parse_log((CASES / "offset_short.log").read_text())


def test_log_without_trim_code_fails():
    text = (CASES / "offset_tt.log").read_text().replace("trim_code = 8\n", "")
    with pytest.raises(BenchError, match="trim code"):
        offset_bench.parse_log(text)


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
