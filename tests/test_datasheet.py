# ------------------------------------------------------------------------------
# test_datasheet.py    datasheet readers, partings and tables
# ------------------------------------------------------------------------------

import json
import math
from pathlib import Path

import numpy as np
import pytest

from vanlin import datasheet, hd3, trim_bench
from vanlin.datasheet import DatasheetError, Point, Run

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = CASES / "datasheet_model.json"
UA    = 1e-6


def model_record():
    return json.loads(MODEL.read_text())


def write_model(folder, record):
    path = folder / "model.json"
    path.write_text(json.dumps(record))
    return path


# ------------------------------------------------------------------------------
# Model file
# ------------------------------------------------------------------------------

def test_model_file_reads():
    model = datasheet.read_model(MODEL, "tt")
    assert list(model["frequency_sweep"]["x"]) == [1e6, 2e6, 5e6, 1e7, 2e7, 5e7]
    assert model["amplitude_sweep"]["hd3_dbc"][3] == -110.0
    assert model["noise"]["density_nv"][3] == 18.0
    assert model["hd3_error_db"] == pytest.approx(1.9)


def test_model_value_on_a_logarithmic_axis():
    sweep = datasheet.read_model(MODEL, "tt")["frequency_sweep"]
    assert datasheet.model_value(sweep, 1e7, 3) == pytest.approx(-110.0)
    assert datasheet.model_value(sweep, 1e7, 2) == pytest.approx(-100.0)
    # halfway between 5 and 10 MHz on the log axis
    assert datasheet.model_value(sweep, math.sqrt(5e6 * 1e7), 3) == pytest.approx(-113.0, abs=1e-6)
    with pytest.raises(DatasheetError, match="outside"):
        datasheet.model_value(sweep, 60e6, 3)


def drop(key, inner=None):
    def change(record):
        del (record[inner] if inner else record)[key]
    return change


def put(value, key, inner=None):
    def change(record):
        (record[inner] if inner else record)[key] = value
    return change


def shorten(record):
    record["frequency_sweep"]["hd3_dbc"].pop()


def falling(record):
    record["amplitude_sweep"]["vppd"].reverse()


@pytest.mark.parametrize("change", [
    drop("frequency_sweep"),
    drop("noise"),
    drop("hd3_dbc", "frequency_sweep"),
    drop("hd3_error_db"),
    put("ss_cold", "corner"),
    put(1.0, "vppd", "frequency_sweep"),
    put(5e6, "f_hz", "amplitude_sweep"),
    put(math.nan, "hd3_model_dbc"),
    put("-110", "hd3_tran_dbc"),
    put([1.0, math.inf], "density_nv", "noise"),
    put([[-1.0]], "hd2_dbc", "amplitude_sweep"),
    shorten,
    falling,
])
def test_garbled_model_file_fails(tmp_path, change):
    record = model_record()
    change(record)
    with pytest.raises(DatasheetError):
        datasheet.read_model(write_model(tmp_path, record), "tt")


def test_missing_or_unparsed_model_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_model(tmp_path / "model.json", "tt")
    (tmp_path / "model.json").write_text('{"corner": "tt", "frequency_sweep": {')
    with pytest.raises(DatasheetError, match="not JSON"):
        datasheet.read_model(tmp_path / "model.json", "tt")
    (tmp_path / "model.json").write_text("[]")
    with pytest.raises(DatasheetError):
        datasheet.read_model(tmp_path / "model.json", "tt")


# ------------------------------------------------------------------------------
# Partings of model and transistors
# ------------------------------------------------------------------------------

def models():
    return {"tt": datasheet.read_model(MODEL, "tt")}


def test_partings_beyond_3_db_in_both_directions():
    points = [
        Point("tt", "frequency", 1e7, hd2_dbc=-96.0, hd3_dbc=-112.0),
        Point("tt", "amplitude", 0.8, hd2_dbc=-106.5, hd3_dbc=-126.0),
        Point("tt", "frequency", 5e6, hd2_dbc=-103.5, hd3_dbc=-118.9),
    ]
    found = datasheet.partings(models(), points)
    assert [(point.x, harmonic, round(difference, 6)) for point, harmonic, _, difference in found] == [
        (1e7, 2, 4.0), (0.8, 3, -4.0)]
    text = datasheet.describe_parting(*found[0])
    assert "HD2 at tt, 10 MHz, 1.6 Vppd" in text and "+4.0 dB" in text


def test_partings_none_when_close():
    points = [Point("tt", "frequency", 2e7, hd2_dbc=-94.0 - 2.9, hd3_dbc=-104.0 + 2.9)]
    assert datasheet.partings(models(), points) == []


def test_partings_need_a_model_of_the_corner():
    with pytest.raises(DatasheetError, match="ss_cold"):
        datasheet.partings(models(), [Point("ss_cold", "frequency", 1e7, -100.0, -110.0)])


# ------------------------------------------------------------------------------
# Trim table
# ------------------------------------------------------------------------------

SCANS = trim_bench.conditions(3.3, 27.0)


def trim_result(scale=1.0, cold=1.0, hot=1.0):
    factors = {"cold": cold, "hot": hot}
    return {label: {code: (40.0 + 1.25 * code) * scale * factors.get(label, 1.0) * UA for code in codes}
            for label, _, _, codes in SCANS}


def test_trim_row_known_answer():
    row = datasheet.trim_row("tt", trim_result(cold=0.8, hot=1.15))
    assert row["code"] == 8
    assert row["step_pct"] == pytest.approx(2.5, abs=1e-9)
    assert row["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert row["drift_cold_pct"] == pytest.approx(-20.0, abs=1e-9)
    assert row["drift_hot_pct"] == pytest.approx(15.0, abs=1e-9)
    assert row["low_ua"] == pytest.approx(40.0) and row["high_ua"] == pytest.approx(58.75)


def test_trim_row_follows_the_law():
    assert datasheet.trim_row("ss", trim_result(scale=0.9))["code"] == 12
    assert datasheet.trim_row("ff", trim_result(scale=1.1))["code"] == 4


def test_trim_table_lists_every_corner():
    rows = [datasheet.trim_row(corner, trim_result(scale=scale))
            for corner, scale in (("tt", 1.0), ("ss_cold", 0.9))]
    text = datasheet.trim_table(rows)
    assert text.startswith(".. list-table::")
    assert "   * - tt\n     - 8\n" in text
    assert "   * - ss_cold\n     - 12\n" in text


def test_read_trim_checks_corner_and_file(tmp_path):
    trim_bench.write_scans(tmp_path / trim_bench.SCANS_FILE, SCANS, trim_result(), "tt")
    _, result = datasheet.read_trim(tmp_path, "tt")
    assert result["trim"][8] == pytest.approx(50.0 * UA)
    with pytest.raises(DatasheetError, match="corner"):
        datasheet.read_trim(tmp_path, "ff_hot")
    (tmp_path / trim_bench.SCANS_FILE).write_text("{}")
    with pytest.raises(DatasheetError):
        datasheet.read_trim(tmp_path, "tt")
    (tmp_path / trim_bench.SCANS_FILE).unlink()
    with pytest.raises(DatasheetError):
        datasheet.read_trim(tmp_path, "tt")


# ------------------------------------------------------------------------------
# Run folders, figures and columns
# ------------------------------------------------------------------------------

def run_tree(out, run, status=0, logs=None, name="tt"):
    folder = out / run.name / "spec" / run.bench / name
    folder.mkdir(parents=True)
    (out / f"{run.name}.log").write_text(f"{run.bench} {run.corner}: ...\nexit status {status}\n")
    for part, text in (logs or {}).items():
        (folder / part).write_text(text)
    return folder


def test_run_folder_found(tmp_path):
    run = Run("noise", "tt")
    folder = run_tree(tmp_path, run)
    assert datasheet.run_folder(tmp_path, run) == folder


def test_run_folder_refuses_failed_or_missing_runs(tmp_path):
    with pytest.raises(DatasheetError, match="not made"):
        datasheet.run_folder(tmp_path, Run("noise", "tt"))
    run_tree(tmp_path, Run("noise", "ss_hot"), status=1)
    with pytest.raises(DatasheetError, match="exit status 1"):
        datasheet.run_folder(tmp_path, Run("noise", "ss_hot"))
    run_tree(tmp_path, Run("noise", "ff_hot"))
    (tmp_path / "noise_ff_hot.log").write_text("noise ff_hot: cut short\n")
    with pytest.raises(DatasheetError, match="without an exit status"):
        datasheet.run_folder(tmp_path, Run("noise", "ff_hot"))


def test_run_names_and_labels():
    run = Run("hd3", "ss_cold", "freq=5meg")
    assert run.name == "hd3_ss_cold_freq5meg"
    assert run.label == "signoff sim signoff/vanlin.toml hd3 --corner ss_cold --at freq=5meg"
    assert run.command(Path("out"))[-2:] == ["--at", "freq=5meg"]
    assert "-j" in run.command(Path("out")) and "--samples" in run.command(Path("out"))
    assert len([run for run in datasheet.runs(model=False) if run.bench == "hd3"]) == 14
    assert not [run for run in datasheet.runs(model=False) if run.bench == "model"]


def test_read_figures(tmp_path):
    (tmp_path / "run.log").write_text("pm_deg = 73.542\nugf_mhz = 3.117000e+02\nNote: x = y\n")
    figures = datasheet.read_figures(tmp_path, ["pm_deg", "ugf_mhz"])
    assert figures == {"pm_deg": 73.542, "ugf_mhz": 311.7}
    with pytest.raises(DatasheetError, match="gm_db"):
        datasheet.read_figures(tmp_path, ["pm_deg", "gm_db"])
    (tmp_path / "run.log").write_text("pm_deg = nan\n")
    with pytest.raises(DatasheetError, match="finite"):
        datasheet.read_figures(tmp_path, ["pm_deg"])


def write_columns(path, header, rows):
    path.write_text("\n".join([" ".join(header)] + [" ".join(map(str, row)) for row in rows]) + "\n")


def test_read_columns_known(tmp_path):
    write_columns(tmp_path / "a.dat", ["frequency", "loop_db", "loop_phase_deg"],
                  [(1e3, 60.0, -0.2), (1e4, 59.0, -2.0), (1e5, 40.0, -80.0)])
    columns = datasheet.read_columns(tmp_path / "a.dat", ["frequency", "loop_phase_deg"])
    assert list(columns["loop_phase_deg"]) == [-0.2, -2.0, -80.0]


@pytest.mark.parametrize("rows", [
    [(1e3, 60.0), (1e4, 59.0, -2.0)],
    [(1e3, 60.0, -0.2), (1e4, "x", -2.0)],
    [(1e3, 60.0, -0.2), (1e4, "nan", -2.0)],
    [(1e3, 60.0, -0.2)],
])
def test_read_columns_garbled_fails(tmp_path, rows):
    write_columns(tmp_path / "a.dat", ["frequency", "loop_db", "loop_phase_deg"], rows)
    with pytest.raises(DatasheetError):
        datasheet.read_columns(tmp_path / "a.dat", ["frequency", "loop_db"])


def test_read_columns_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_columns(tmp_path / "a.dat", ["frequency"])
    write_columns(tmp_path / "a.dat", ["frequency", "loop_db"], [(1e3, 60.0), (1e4, 59.0)])
    with pytest.raises(DatasheetError, match="no column loop_phase_deg"):
        datasheet.read_columns(tmp_path / "a.dat", ["frequency", "loop_phase_deg"])


def test_noise_sweep_must_cover_the_band(tmp_path):
    (tmp_path / "run.log").write_text("onoise_uv = 68.05\ndensity_nv = 17.6\n")
    write_columns(tmp_path / "noise_density.dat", ["frequency", "density_spectrum_nv"],
                  [(1e3, 400.0), (1e6, 18.0), (1.90546e7, 17.0), (1.99526e7, 17.0)])
    frequency, density, figures = datasheet.read_noise(tmp_path)
    assert list(density) == [400.0, 18.0, 17.0, 17.0] and figures["onoise_uv"] == 68.05
    write_columns(tmp_path / "noise_density.dat", ["frequency", "density_spectrum_nv"],
                  [(1e3, 400.0), (1e6, 18.0), (9.54993e6, 17.0), (1e7, 17.0)])
    with pytest.raises(DatasheetError, match="band"):
        datasheet.read_noise(tmp_path)


def test_psrr_curve_and_figures(tmp_path):
    (tmp_path / "run.log").write_text("cm_rejection_1m_db = 38.1\ncm_rejection_10m_db = 27.0\n")
    write_columns(tmp_path / "psrr.dat", ["frequency", "cm_rejection_db", "dm_rejection_db"],
                  [(1e4, 60.0, 120.0), (1e6, 38.1, 95.0), (1e7, 27.0, 79.0)])
    frequency, rejection, figures = datasheet.read_psrr(tmp_path)
    assert list(rejection) == [60.0, 38.1, 27.0] and figures["cm_rejection_10m_db"] == 27.0
    (tmp_path / "run.log").write_text("cm_rejection_1m_db = 38.1\n")
    with pytest.raises(DatasheetError, match="cm_rejection_10m_db"):
        datasheet.read_psrr(tmp_path)


def test_only_draws_the_named_plots(tmp_path):
    failures = datasheet.draw(tmp_path / "out", tmp_path / "plots", model_bench=False, only=["psrr"])
    assert len(failures) == 1 and failures[0].startswith("psrr.png")


# ------------------------------------------------------------------------------
# Distortion points
# ------------------------------------------------------------------------------

def hd3_folder(folder, frequency, vppd):
    """post.log and hd3.dat as the hd3 bench leaves them."""
    time = 300e-9 + np.arange(1025) * (800e-9 / 1024)
    side = vppd / 4 * np.sin(2 * math.pi * frequency * time)
    columns = {"v(srcp)": 1.3 + side, "v(srcn)": 1.3 - side, "tone": np.full_like(time, frequency)}
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.10e}" for value in (moment, *(column[index] for column in columns.values())))
              for index, moment in enumerate(time)]
    (folder / hd3.RECORD).write_text("\n".join(lines) + "\n")
    (folder / "post.log").write_text("hd3_dbc = -111.8940\nhd2_dbc = -101.1607\n")


def test_hd3_point_known(tmp_path):
    hd3_folder(tmp_path, 5e6, 0.8)
    assert datasheet.hd3_point(tmp_path, 5e6, 0.8) == (-101.1607, -111.8940)


@pytest.mark.parametrize("frequency, vppd", [(10e6, 0.8), (5e6, 1.6), (5e6, 0.4)])
def test_hd3_point_of_another_run_fails(tmp_path, frequency, vppd):
    hd3_folder(tmp_path, 5e6, 0.8)
    with pytest.raises(DatasheetError):
        datasheet.hd3_point(tmp_path, frequency, vppd)


def test_hd3_point_without_figures_fails(tmp_path):
    hd3_folder(tmp_path, 10e6, 1.6)
    (tmp_path / "post.log").write_text("operating state out of range, no figures\n")
    with pytest.raises(DatasheetError, match="no figure"):
        datasheet.hd3_point(tmp_path, 10e6, 1.6)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")


def test_distortion_plot_is_640_by_400(tmp_path):
    record = model_record()
    record["corner"] = "ss_cold"
    both = {"tt": datasheet.read_model(MODEL, "tt"),
            "ss_cold": datasheet.read_model(write_model(tmp_path, record), "ss_cold")}
    points = [Point(corner, "frequency", frequency, -100.0, -110.0)
              for corner in both for frequency in (5e6, 1e7, 1.5e7, 2e7)]
    plt = datasheet.pyplot()
    datasheet.plot_distortion(plt, tmp_path / "d.png", "frequency", both, points)
    assert png_size(tmp_path / "d.png") == (640, 400)


def test_plots_that_need_the_model_fail_while_it_is_missing(tmp_path):
    failures = datasheet.draw(tmp_path / "out", tmp_path / "plots", model_bench=False)
    needing = [failure for failure in failures if failure.startswith("distortion_")]
    assert len(needing) == 2
    assert all("bench model" in failure for failure in needing)
    assert not (tmp_path / "plots" / "distortion_frequency.png").exists()
    assert any(failure.startswith("noise.png") for failure in failures)


# ------------------------------------------------------------------------------
# Layout rows
# ------------------------------------------------------------------------------

def write_rows(folder, text):
    path = folder / "block_rows.txt"
    path.write_text(text)
    return path


def test_rows_read_in_order(tmp_path):
    path = write_rows(tmp_path, "# generated\ncaps\t0.0\t48.2\ninput pair\t335.8\t353.1\n")
    assert datasheet.read_rows(path) == [("caps", 0.0, 48.2), ("input pair", 335.8, 353.1)]


@pytest.mark.parametrize("text", [
    "",
    "# header only\n",
    "caps\t0.0\n",
    "caps\t0.0\tten\n",
    "caps\t48.2\t0.0\n",
    "\t0.0\t48.2\n",
    "caps\t0.0\t48.2\textra\n",
])
def test_rows_garbled_fail(tmp_path, text):
    with pytest.raises(DatasheetError):
        datasheet.read_rows(write_rows(tmp_path, text))


def test_rows_missing_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_rows(tmp_path / "none_rows.txt")
