# ------------------------------------------------------------------------------
# test_crossings.py    table of the crossing runs
# ------------------------------------------------------------------------------

from vanlin import crossings
from vanlin.crossings import Run


def fake_run(out, run, status=0, figures="trim_code = 8\ntail_ma = 1.2\nstate_ok = 1\npm_deg = 70.5\n",
             rows="row pm_dm, met on the schematic: 70.5 deg (at least 55) at tt\n"):
    folder = out / run.name / "spec" / run.bench / run.corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + figures)
    (out / f"{run.name}.log").write_text(f"{run.bench} {run.label}: figures\n{rows}exit status {status}\n")


def fake_all(out):
    for run in crossings.RUNS:
        fake_run(out, run)


# ------------------------------------------------------------------------------
# Complete folders
# ------------------------------------------------------------------------------

def test_every_run_gets_a_folder_of_its_own():
    names = [run.name for run in crossings.RUNS]
    assert len(names) == len(set(names)) == 38


def test_complete_folder_prints_every_run(tmp_path, capsys):
    fake_all(tmp_path)
    assert crossings.report(tmp_path)[0] == 0
    text = capsys.readouterr().out
    assert text.count("ff_hot_3v0_vocm1v2") == 3
    assert "ff_cold cload=2.2p" in text
    assert "70.5" in text
    assert text == (tmp_path / "table.rst").read_text() + "\n"


def test_figures_skip_analysis_lines(tmp_path):
    run = Run("loop_dm", "tt")
    fake_run(tmp_path, run)
    result = crossings.read(tmp_path, run)
    assert result.figures == {"trim_code": 8, "tail_ma": 1.2, "state_ok": 1, "pm_deg": 70.5}
    assert result.verdict == "all rows met" and not result.failed


# ------------------------------------------------------------------------------
# Missing, unreadable and failed runs
# ------------------------------------------------------------------------------

def test_missing_run_fails(tmp_path, capsys):
    fake_all(tmp_path)
    (tmp_path / f"{crossings.RUNS[5].name}.log").unlink()
    assert crossings.report(tmp_path)[0] == 1
    assert "missing" in capsys.readouterr().out


def test_log_without_exit_status_fails(tmp_path):
    fake_all(tmp_path)
    log = tmp_path / f"{crossings.RUNS[0].name}.log"
    log.write_text(log.read_text().replace("exit status 0\n", ""))
    assert crossings.report(tmp_path)[0] == 1


def test_missing_folder_fails(tmp_path):
    assert crossings.report(tmp_path / "none")[0] == 1


def test_failed_run_is_kept_with_its_message(tmp_path):
    run = Run("loop_dm", "tt")
    fake_run(tmp_path, run, status=1, figures="trim_code = 8\n",
             rows="row pm_dm, not measured: at tt, ngspice: Error: no start\n")
    result = crossings.read(tmp_path, run)
    assert result.failed
    assert result.verdict == "pm_dm not measured"


def test_state_out_of_range_fails(tmp_path):
    run = Run("op", "tt")
    fake_run(tmp_path, run, figures="trim_code = 0\nstate_ok = 0\n", rows="")
    result = crossings.read(tmp_path, run)
    assert result.failed and result.verdict == "operating state out of range"


def test_missed_row_fails(tmp_path):
    run = Run("loop_dm", "tt")
    fake_run(tmp_path, run, status=1, rows="row gm_dm, missed on the schematic: 5.1 dB (at least 6) at tt\n")
    assert crossings.read(tmp_path, run).verdict == "gm_dm missed on the schematic"
