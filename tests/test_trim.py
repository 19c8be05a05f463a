# ------------------------------------------------------------------------------
# test_trim.py    production trim rule, bench parser and scan file
# ------------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from vanlin import trim, trim_bench
from vanlin.trim import TrimError
from vanlin.trim_bench import BenchError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UA    = 1e-6


def law(start_ua=40.0, step_ua=1.25):
    return [(start_ua + code * step_ua) * UA for code in range(trim.CODES)]


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def test_nominal_law_picks_code_8():
    assert trim.pick_code(law()) == 8


def test_half_and_double_current_move_to_the_ends():
    assert trim.pick_code([value / 2 for value in law()]) == 15
    assert trim.pick_code([value * 2 for value in law()]) == 0


def test_falling_law_mirrors_the_code():
    assert trim.pick_code(list(reversed(law()))) == 7


def test_best_code_at_low_end():
    currents = law(start_ua=50.2)
    assert trim.pick_code(currents) == 0


def test_best_code_at_high_end():
    currents = law(start_ua=30.0)
    assert trim.pick_code(currents) == 15


def test_tie_goes_to_lower_code_in_both_orders():
    # microamperes against a target of 50, so that the tie is exact
    low_first = [40.0 + 1.25 * code for code in range(trim.CODES)]
    low_first[5], low_first[6], low_first[8] = 49.0, 51.0, 60.0
    high_first = list(low_first)
    high_first[5], high_first[6] = 51.0, 49.0
    assert trim.pick_code(low_first, target=50.0) == 5
    assert trim.pick_code(high_first, target=50.0) == 5


def test_unequal_neighbours_in_both_orders():
    below = law()
    below[7], below[8] = 49.6 * UA, 50.5 * UA
    above = law()
    above[7], above[8] = 50.5 * UA, 49.6 * UA
    assert trim.pick_code(below) == 7
    assert trim.pick_code(above) == 8
    below[7] = 49.4 * UA
    assert trim.pick_code(below) == 8


def test_non_monotonic_law_takes_nearest_code():
    currents = [60.0 * UA] * trim.CODES
    currents[3] = 45.0 * UA
    currents[11] = 50.4 * UA
    currents[12] = 44.0 * UA
    assert trim.pick_code(currents) == 11


def test_target_argument_is_used():
    assert trim.pick_code(law(), target=45.0 * UA) == 4


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_error_pct_known_values():
    assert trim.error_pct(51.0 * UA) == pytest.approx(2.0, abs=1e-9)
    assert trim.error_pct(48.5 * UA) == pytest.approx(3.0, abs=1e-9)


def test_drift_pct_sign_and_scale():
    assert trim.drift_pct(40.0 * UA, 50.0 * UA) == pytest.approx(-20.0, abs=1e-9)
    assert trim.drift_pct(59.0 * UA, 50.0 * UA) == pytest.approx(18.0, abs=1e-9)


def test_larger_drift_in_both_orders():
    assert trim.larger_drift(-21.0, 18.0) == -21.0
    assert trim.larger_drift(-10.0, 18.0) == 18.0
    assert trim.larger_drift(18.0, -21.0) == -21.0


def test_step_near_takes_larger_neighbour_in_both_orders():
    currents = law()
    currents[7] = 48.0 * UA
    currents[9] = 51.0 * UA
    assert trim.step_near_pct(currents, 8) == pytest.approx(4.0, abs=1e-9)
    currents = law()
    currents[7] = 48.75 * UA
    currents[9] = 52.0 * UA
    assert trim.step_near_pct(currents, 8) == pytest.approx(4.0, abs=1e-9)


def test_step_near_at_the_ends():
    currents = law()
    currents[1] = 42.0 * UA
    assert trim.step_near_pct(currents, 0) == pytest.approx(4.0, abs=1e-9)
    currents = law()
    currents[14] = 58.0 * UA
    assert trim.step_near_pct(currents, 15) == pytest.approx(1.5, abs=1e-9)


def test_step_max_over_law():
    currents = law()
    currents[12] = 56.0 * UA
    assert trim.step_max_pct(currents) == pytest.approx(4.5, abs=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("currents", [
    None,
    [],
    law()[:15],
    law() + [50.0 * UA],
])
def test_wrong_count_raises(currents):
    with pytest.raises(TrimError):
        trim.pick_code(currents)


@pytest.mark.parametrize("value", [math.nan, math.inf, -1.0 * UA, 0.0, "50e-6", None, True])
def test_garbled_current_raises(value):
    currents = law()
    currents[4] = value
    with pytest.raises(TrimError):
        trim.pick_code(currents)


@pytest.mark.parametrize("code", [-1, 16, 8.0, None])
def test_step_near_bad_code_raises(code):
    with pytest.raises(TrimError):
        trim.step_near_pct(law(), code)


def test_bad_single_values_raise():
    with pytest.raises(TrimError):
        trim.error_pct(math.nan)
    with pytest.raises(TrimError):
        trim.drift_pct(40.0 * UA, 0.0)
    with pytest.raises(TrimError):
        trim.larger_drift(math.nan, 1.0)


# ------------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------------

SCANS = trim_bench.conditions(3.3, 27.0)


def recorded_log():
    return (CASES / "trim_tt.log").read_text()


def test_recorded_tt_log_gives_code_8():
    result = trim_bench.parse_scans(recorded_log(), SCANS)
    figures = trim_bench.figures(result)
    assert figures["code"] == 8
    assert figures["error_pct"] == pytest.approx(0.198, abs=0.001)
    assert figures["drift_cold_pct"] == pytest.approx(-20.18, abs=0.01)
    assert figures["drift_hot_pct"] == pytest.approx(17.43, abs=0.01)
    assert figures["drift_pct"] == figures["drift_cold_pct"]
    assert figures["step_pct"] == pytest.approx(2.495, abs=0.001)


def synthetic_log(scale=1.0, kick=0.003):
    lines = []
    for label, _, _, codes in SCANS:
        for code in codes:
            lines.append(f"scan {label} {code} {(40.0 + 1.25 * code) * scale * UA:.6e} {kick}")
    return "\n".join(lines) + "\n"


def test_synthetic_log_known_answer():
    figures = trim_bench.figures(trim_bench.parse_scans(synthetic_log(), SCANS))
    assert figures["code"] == 8
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["drift_pct"] == pytest.approx(0.0, abs=1e-6)
    figures = trim_bench.figures(trim_bench.parse_scans(synthetic_log(scale=0.5), SCANS))
    assert figures["code"] == 15


def test_missing_scan_raises():
    text = recorded_log().replace("scan hot 8 ", "scan_removed ")
    with pytest.raises(BenchError, match="missing"):
        trim_bench.parse_scans(text, SCANS)


def test_empty_log_raises():
    with pytest.raises(BenchError):
        trim_bench.parse_scans("", SCANS)


@pytest.mark.parametrize("line", [
    "scan trim 3 4.36637E-05",
    "scan trim 3 4.36637E-0x 0.003",
    "scan trim three 4.36637E-05 0.003",
    "scan trim 3 nan 0.003",
    "scan trim 3 4.36637E-05 0.003 extra",
])
def test_garbled_scan_raises(line):
    text = recorded_log().replace("scan trim 3 4.36637E-05 0.00316216", line)
    with pytest.raises(BenchError):
        trim_bench.parse_scans(text, SCANS)


def test_duplicate_and_unexpected_scans_raise():
    with pytest.raises(BenchError, match="twice"):
        trim_bench.parse_scans(recorded_log() + "scan trim 3 4.36637E-05 0.003\n", SCANS)
    with pytest.raises(BenchError, match="unexpected"):
        trim_bench.parse_scans(recorded_log() + "scan again 9 4.36637E-05 0.003\n", SCANS)


def test_core_not_started_raises():
    with pytest.raises(BenchError, match="not started"):
        trim_bench.parse_scans(synthetic_log(kick=2.1), SCANS)
    with pytest.raises(BenchError, match="not started"):
        trim_bench.parse_scans(synthetic_log(scale=1e-4), SCANS)


def test_redrawn_mismatch_raises():
    text = recorded_log().replace("scan again 8 4.99009E-05", "scan again 8 5.01000E-05")
    with pytest.raises(BenchError, match="redrawn"):
        trim_bench.figures(trim_bench.parse_scans(text, SCANS))


# ------------------------------------------------------------------------------
# Bench exit status
# ------------------------------------------------------------------------------

def test_bench_fails_without_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main() == 1


def test_bench_fails_when_simulator_fails(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(trim_bench, "NGSPICE", "false")
    assert trim_bench.main() == 1


def test_bench_rejects_garbled_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3V")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert trim_bench.main() == 1


# ------------------------------------------------------------------------------
# Scan file
# ------------------------------------------------------------------------------

def test_scan_file_round_trip(tmp_path):
    result = trim_bench.parse_scans(recorded_log(), SCANS)
    trim_bench.write_scans(tmp_path / "scans.json", SCANS, result, "tt")
    corner, conditions, read = trim_bench.read_scans(tmp_path / "scans.json")
    assert corner == "tt"
    assert [condition[:3] for condition in conditions] == [scan[:3] for scan in SCANS]
    assert read == result
    assert trim_bench.figures(read)["code"] == 8


def scan_file(tmp_path, change):
    result = trim_bench.parse_scans(synthetic_log(), SCANS)
    trim_bench.write_scans(tmp_path / "scans.json", SCANS, result, "tt")
    record = json.loads((tmp_path / "scans.json").read_text())
    change(record)
    (tmp_path / "scans.json").write_text(json.dumps(record))
    return tmp_path / "scans.json"


def drop_hot(record):
    record["scans"] = [scan for scan in record["scans"] if scan["label"] != "hot"]


def short_trim(record):
    record["scans"][0]["ibtest_a"].pop()


def nan_current(record):
    record["scans"][1]["ibtest_a"][3] = math.nan


def zero_current(record):
    record["scans"][1]["ibtest_a"][3] = 0.0


def twice(record):
    record["scans"].append(record["scans"][0])


def no_corner(record):
    del record["corner"]


@pytest.mark.parametrize("change", [drop_hot, short_trim, nan_current, zero_current, twice, no_corner])
def test_garbled_scan_file_raises(tmp_path, change):
    with pytest.raises(BenchError):
        trim_bench.read_scans(scan_file(tmp_path, change))


def test_missing_or_unparsed_scan_file_raises(tmp_path):
    with pytest.raises(BenchError):
        trim_bench.read_scans(tmp_path / "absent.json")
    (tmp_path / "cut.json").write_text('{"corner": "tt", "scans": [')
    with pytest.raises(BenchError):
        trim_bench.read_scans(tmp_path / "cut.json")


def test_bench_writes_scan_file(monkeypatch, tmp_path):
    simulator = tmp_path / "simulator"
    simulator.write_text(f"#!/bin/sh\ncat '{CASES / 'trim_tt.log'}'\n")
    simulator.chmod(0o755)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(trim_bench, "NGSPICE", str(simulator))
    assert trim_bench.main() == 0
    corner, _, result = trim_bench.read_scans(tmp_path / trim_bench.SCANS_FILE)
    assert corner == "tt"
    assert result["trim"][3] == pytest.approx(4.36637e-05, rel=1e-9)
    assert sorted(result) == ["again", "cold", "corner", "hot", "ref", "trim"]
