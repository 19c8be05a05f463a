# ------------------------------------------------------------------------------
# test_spectrum.py    FFT, harmonic levels and the hd3 post script
# ------------------------------------------------------------------------------

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vanlin import hd3, spectrum
from vanlin.spectrum import MeasurementError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
TONE_HZ = 10e6
NAMES   = ["v(outp)", "v(outn)", "v(srcp)", "v(srcn)"]


def grid(samples=1024, periods=8, start=0.0):
    return start + np.arange(samples) * (periods / TONE_HZ / samples)


def signal(time, amplitude=0.8, phase_deg=0.0, hd2_dbc=None, hd3_dbc=None):
    angle = 2 * math.pi * TONE_HZ * time + math.radians(phase_deg)
    wave = amplitude * np.cos(angle)
    for harmonic, level in ((2, hd2_dbc), (3, hd3_dbc)):
        if level is not None:
            wave += amplitude * 10 ** (level / 20) * np.cos(harmonic * angle + 0.7)
    return wave


def write_record(path, time, columns):
    """A file laid out as wrdata writes it, with the closing sample of the window."""
    step = time[1] - time[0]
    time = np.append(time, time[-1] + step)
    names = list(columns)
    lines = [" ".join(["time", *names])]
    for index, moment in enumerate(time):
        values = [columns[name][index % (len(time) - 1)] for name in names]
        lines.append(" ".join(f"{value:.10e}" for value in (moment, *values)))
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Harmonic levels
# ------------------------------------------------------------------------------

def test_levels_third_above_second():
    time = grid()
    result = spectrum.tone(time, signal(time, hd2_dbc=-80, hd3_dbc=-70), TONE_HZ)
    assert result.dbc(3) == pytest.approx(-70, abs=0.01)
    assert result.dbc(2) == pytest.approx(-80, abs=0.01)
    assert result.amplitude == pytest.approx(0.8, rel=1e-9)
    assert result.periods == 8


def test_levels_second_above_third():
    time = grid()
    result = spectrum.tone(time, signal(time, hd2_dbc=-66, hd3_dbc=-90), TONE_HZ)
    assert result.dbc(2) == pytest.approx(-66, abs=0.01)
    assert result.dbc(3) == pytest.approx(-90, abs=0.01)


def test_levels_odd_start_and_odd_periods():
    time = grid(samples=2048, periods=13, start=317e-9)
    result = spectrum.tone(time, signal(time, amplitude=0.4, hd3_dbc=-74.5), TONE_HZ)
    assert result.dbc(3) == pytest.approx(-74.5, abs=0.01)
    assert result.amplitude == pytest.approx(0.4, rel=1e-9)


# ------------------------------------------------------------------------------
# Phase and gain
# ------------------------------------------------------------------------------

def test_phase_of_a_sine_against_zero_time():
    time = grid(start=300e-9 + 1.25e-9)
    sine = 0.4 * np.sin(2 * math.pi * TONE_HZ * time)
    assert spectrum.tone(time, sine, TONE_HZ).phase_deg == pytest.approx(-90, abs=1e-6)


@pytest.mark.parametrize("ratio, lag_deg", [(2.0, 30.0), (0.5, -45.0), (-1.0, 10.0)])
def test_transfer_known(ratio, lag_deg):
    time = grid()
    source = spectrum.tone(time, signal(time, amplitude=0.8, phase_deg=20), TONE_HZ)
    output = spectrum.tone(time, ratio * signal(time, amplitude=0.8, phase_deg=20 - lag_deg), TONE_HZ)
    gain, phase = spectrum.transfer(output, source)
    expected = cmath.rect(ratio, math.radians(-lag_deg))
    assert gain == pytest.approx(20 * math.log10(abs(ratio)), abs=1e-9)
    assert phase == pytest.approx(math.degrees(cmath.phase(expected)), abs=1e-6)


def test_inverting_gain_reads_near_180():
    time = grid()
    source = spectrum.tone(time, signal(time), TONE_HZ)
    output = spectrum.tone(time, -signal(time, phase_deg=-4.0), TONE_HZ)
    assert spectrum.transfer(output, source)[1] == pytest.approx(176.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Floor and tone dominance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(-95.0, -110.0), (-110.0, -95.0)])
def test_floor_takes_largest_spur(first, second):
    time = grid()
    wave = signal(time)
    wave += 0.8 * 10 ** (first / 20) * np.cos(2 * math.pi * TONE_HZ * time * 37 / 8)
    wave += 0.8 * 10 ** (second / 20) * np.cos(2 * math.pi * TONE_HZ * time * 101 / 8)
    assert spectrum.floor_dbc(time, wave, TONE_HZ) == pytest.approx(max(first, second), abs=0.01)


def test_spur_above_fundamental_fails():
    time = grid()
    wave = 0.01 * signal(time) + 0.8 * np.cos(2 * math.pi * TONE_HZ * time * 3 / 8)
    with pytest.raises(MeasurementError, match="no tone"):
        spectrum.tone(time, wave, TONE_HZ)


def test_silent_record_fails():
    time = grid()
    with pytest.raises(MeasurementError):
        spectrum.tone(time, np.zeros_like(time), TONE_HZ)


# ------------------------------------------------------------------------------
# Records that must be refused
# ------------------------------------------------------------------------------

def test_non_coherent_record_fails():
    time = grid(samples=1024) * 1.01
    with pytest.raises(MeasurementError, match="whole number"):
        spectrum.tone(time, signal(time), TONE_HZ)


def test_non_uniform_grid_fails():
    time = grid()
    time[100] += 0.1 * (time[1] - time[0])
    with pytest.raises(MeasurementError, match="uniform"):
        spectrum.tone(time, signal(time), TONE_HZ)


def test_length_not_power_of_two_fails():
    time = grid(samples=1000, periods=8)
    with pytest.raises(MeasurementError, match="power of two"):
        spectrum.tone(time, signal(time), TONE_HZ)


def test_too_few_samples_fails():
    time = grid(samples=32, periods=2)
    with pytest.raises(MeasurementError, match="samples"):
        spectrum.tone(time, signal(time), TONE_HZ)


def test_nan_in_signal_fails():
    time = grid()
    wave = signal(time)
    wave[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        spectrum.tone(time, wave, TONE_HZ)


def test_harmonic_past_nyquist_fails():
    time = grid(samples=64, periods=8)
    with pytest.raises(MeasurementError, match="Nyquist"):
        spectrum.tone(time, signal(time), TONE_HZ)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_record_round_trip(tmp_path):
    time = grid(start=300e-9)
    columns = {name: signal(time, phase_deg=index * 40.0) + 1.3 for index, name in enumerate(NAMES)}
    write_record(tmp_path / "r.dat", time, columns)
    read_time, read = spectrum.read_record(tmp_path / "r.dat", NAMES, TONE_HZ)
    assert len(read_time) == 1024
    assert read_time == pytest.approx(time, rel=1e-9)
    assert read["v(srcn)"] == pytest.approx(columns["v(srcn)"], rel=1e-9)


@pytest.mark.parametrize("case, message", [
    ("spectrum_garbled.dat",        "not a number"),
    ("spectrum_short_line.dat",     "fields"),
    ("spectrum_nan.dat",            "NaN"),
    ("spectrum_missing_column.dat", "no column"),
    ("spectrum_empty.dat",          "empty"),
    ("spectrum_absent.dat",         "no such file"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(MeasurementError, match=message):
        spectrum.read_record(CASES / case, NAMES, TONE_HZ)


def test_blank_line_inside_file_fails(tmp_path):
    time = grid(start=300e-9)
    write_record(tmp_path / "r.dat", time, {name: signal(time) for name in NAMES})
    lines = (tmp_path / "r.dat").read_text().splitlines()
    (tmp_path / "r.dat").write_text("\n".join(lines[:500] + [""] + lines[500:]) + "\n")
    with pytest.raises(MeasurementError, match="0 fields"):
        spectrum.read_record(tmp_path / "r.dat", NAMES, TONE_HZ)


def test_file_window_not_whole_periods_fails(tmp_path):
    time = grid(start=300e-9) * 1.001
    write_record(tmp_path / "r.dat", time, {name: signal(time) for name in NAMES})
    with pytest.raises(MeasurementError, match="whole number"):
        spectrum.read_record(tmp_path / "r.dat", NAMES, TONE_HZ)


def test_short_file_fails(tmp_path):
    time = grid(samples=32, periods=2)
    write_record(tmp_path / "r.dat", time, {name: signal(time) for name in NAMES})
    with pytest.raises(MeasurementError, match="samples"):
        spectrum.read_record(tmp_path / "r.dat", NAMES, TONE_HZ)


# ------------------------------------------------------------------------------
# hd3 post script
# ------------------------------------------------------------------------------

def bench_record(folder, common_error=0.0, tail=-1.2e-3, hd3_dbc=-72.0, hd2_dbc=-85.0, supply_a=8.9e-3,
                 frequency=TONE_HZ, tone=None):
    # the hd3 record: 800 ns after 300 ns, 1024 samples, at any tone
    time = 300e-9 + np.arange(1024) * (800e-9 / 1024)
    scaled = time * frequency / TONE_HZ
    source = 0.5 * signal(scaled, phase_deg=-90)
    output = 0.5 * signal(scaled, amplitude=0.8 * 10 ** (-0.05 / 20), phase_deg=86, hd2_dbc=hd2_dbc, hd3_dbc=hd3_dbc)
    columns = {
        "v(outp)": 1.3 + common_error + output, "v(outn)": 1.3 + common_error - output,
        "v(srcp)": 1.3 + source,               "v(srcn)": 1.3 - source,
        "v(vocm)": np.full_like(time, 1.3),    "v(vdd)":  np.full_like(time, 3.3),
        "i(vdd)":  np.full_like(time, -supply_a),
        "tail":    tail * (1 + 0.05 * np.cos(4 * math.pi * frequency * time)),
        "tone":    np.full_like(time, frequency) if tone is None else tone,
    }
    write_record(Path(folder) / hd3.RECORD, time, columns)


def run_post(folder, asked=None):
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    environment.pop("SIGNOFF_FREQ", None)
    if asked is not None:
        environment["SIGNOFF_FREQ"] = asked
    done = subprocess.run([sys.executable, "-m", "vanlin.hd3"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures


def test_post_prints_figures(tmp_path):
    bench_record(tmp_path)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-72.0, abs=0.01)
    assert figures["hd2_dbc"] == pytest.approx(-85.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(-0.05, abs=1e-3)
    assert figures["phase_deg"] == pytest.approx(176.0, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(3.3 * 8.9, rel=1e-6)
    assert figures["tail_ma"] == pytest.approx(1.2, rel=1e-6)


@pytest.mark.parametrize("common_error, tail", [(0.06, -1.2e-3), (-0.06, -1.2e-3), (0.0, -0.8e-3), (0.0, -1.6e-3)])
def test_post_withholds_figures_out_of_state(tmp_path, common_error, tail):
    bench_record(tmp_path, common_error=common_error, tail=tail)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["vcm_error_mv"] == pytest.approx(common_error * 1e3, abs=1e-3)
    assert not {"hd3_dbc", "hd2_dbc", "gain_db", "phase_deg", "power_mw"} & set(figures)


def test_post_state_limits_hold_inside():
    time = grid()
    columns = {"v(outp)": np.full_like(time, 1.34), "v(outn)": np.full_like(time, 1.34),
               "v(vocm)": np.full_like(time, 1.3), "tail": np.full_like(time, -0.9e-3)}
    assert hd3.state(columns)[2] == []


def test_post_without_record_fails(tmp_path):
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("frequency, asked", [(5e6, "5meg"), (15e6, None), (20e6, "20e6")])
def test_post_takes_the_tone_of_the_record(tmp_path, frequency, asked):
    bench_record(tmp_path, frequency=frequency, hd3_dbc=-90.0, hd2_dbc=-70.0)
    code, figures = run_post(tmp_path, asked)
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-90.0, abs=0.01)
    assert figures["hd2_dbc"] == pytest.approx(-70.0, abs=0.01)
    assert figures["gain_db"] == pytest.approx(-0.05, abs=1e-3)


def test_post_record_at_other_tone_than_written_fails(tmp_path):
    bench_record(tmp_path, frequency=10e6, tone=np.full(1024, 5e6))
    code, figures = run_post(tmp_path)
    assert code != 0
    assert "hd3_dbc" not in figures


@pytest.mark.parametrize("tone, asked", [
    (None, "5meg"),
    (np.linspace(10e6, 10.1e6, 1024), None),
    (np.full(1024, -10e6), None),
])
def test_post_tone_that_disagrees_fails(tmp_path, tone, asked):
    bench_record(tmp_path, tone=tone)
    code, figures = run_post(tmp_path, asked)
    assert code != 0
    assert "hd3_dbc" not in figures


def test_post_record_without_tone_fails(tmp_path):
    bench_record(tmp_path)
    path = tmp_path / hd3.RECORD
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    code, figures = run_post(tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("text, value", [("10meg", 10e6), ("5MEG", 5e6), ("1.5e7", 15e6), ("20Meg", 20e6), ("2k", 2e3)])
def test_spice_number(text, value):
    assert hd3.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "meg", "ten", "1e7 Hz x"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(MeasurementError):
        hd3.spice_number(text)


# ------------------------------------------------------------------------------
# FFT floor on a linear network in ngspice
# ------------------------------------------------------------------------------

def settings(path):
    """Lines of a deck that fix the transient, the record and the source."""
    keep = re.compile(r"(?i)^(\.options|tran |linearize|set wr_|vs[pn] |rs[pn] |cl[pn] )")
    return [" ".join(line.split()) for line in path.read_text().splitlines() if keep.match(line)]


def test_floor_deck_matches_hd3_bench():
    floor, bench = settings(CASES / "linear_floor.sp"), settings(ROOT / "benches" / "hd3.sp")
    assert len(bench) >= 10
    assert floor == bench


def test_floor_on_linear_network(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the floor can't be shown")
    shutil.copy(CASES / "linear_floor.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "linear_floor.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]

    time, columns = spectrum.read_record(tmp_path / "linear_floor.dat", NAMES, TONE_HZ)
    output = columns["v(outp)"] - columns["v(outn)"]
    source = columns["v(srcp)"] - columns["v(srcn)"]
    assert spectrum.floor_dbc(time, output, TONE_HZ) < -100
    assert spectrum.floor_dbc(time, source, TONE_HZ) < -100

    # half circuit: 1 kOhm into 1 kOhm || 1.2 pF || 2 pF
    omega = 2 * math.pi * TONE_HZ
    load = 1 / (1 / 1e3 + 1j * omega * 3.2e-12)
    expected = load / (1e3 + load)
    gain, phase = spectrum.transfer(spectrum.tone(time, output, TONE_HZ), spectrum.tone(time, source, TONE_HZ))
    assert gain == pytest.approx(20 * math.log10(abs(expected)), abs=1e-3)
    assert phase == pytest.approx(math.degrees(cmath.phase(expected)), abs=0.01)
