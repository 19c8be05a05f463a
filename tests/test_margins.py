# ------------------------------------------------------------------------------
# test_margins.py    worst-crossing loop margins of benches/lib/margins.inc
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
FRAGMENT = ROOT / "benches" / "lib" / "margins.inc"
START_HZ = 1e3
STOP_HZ  = 100e9


# ------------------------------------------------------------------------------
# Loop gains with known answers
# ------------------------------------------------------------------------------
# A loop gain is (gain, zeros, poles), frequencies in Hz. A negative frequency
# puts the root in the right half plane.

def loop_gain(frequency, gain, zeros, poles):
    s = 1j * np.asarray(frequency, dtype=float)
    value = gain * np.ones_like(s)
    for zero in zeros:
        value = value * (1 + s / zero) if zero > 0 else value * (1 - s / -zero)
    for pole in poles:
        value = value / (1 + s / pole) if pole > 0 else value / (1 - s / -pole)
    return value


def spice_expression(gain, zeros, poles):
    def factor(root):
        sign = "+" if root > 0 else "-"
        return f"(1 {sign} s / {2 * math.pi * abs(root):.9e})"
    numerator = " * ".join([f"{gain:.9e}"] + [factor(zero) for zero in zeros])
    denominator = " * ".join(factor(pole) for pole in poles) or "1"
    return f"{numerator} / ({denominator})"


def refine(function, low, high):
    """Bisection in log frequency for a sign change of function."""
    for _ in range(100):
        middle = math.sqrt(low * high)
        if np.sign(function(middle)) == np.sign(function(low)):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def reference(gain, zeros, poles):
    """Worst margins by exact root finding on the analytic loop gain."""
    value = lambda f: loop_gain(f, gain, zeros, poles)
    grid = np.logspace(math.log10(START_HZ), math.log10(STOP_HZ), 16001)
    samples = value(grid)

    # -180 deg: imaginary part through zero with the real part negative
    gains = []
    if abs(abs(np.angle(samples[0], deg=True)) - 180) < 30:
        gains.append(abs(20 * math.log10(abs(samples[0]))))
    for low, high, first, second in zip(grid[:-1], grid[1:], samples[:-1], samples[1:]):
        if np.sign(first.imag) != np.sign(second.imag):
            crossing = refine(lambda f: value(f).imag, low, high)
            if value(crossing).real < 0:
                gains.append(abs(20 * math.log10(abs(value(crossing)))))

    # unity: angle from -1, negative once the continuous phase is below -180
    phase = np.degrees(np.unwrap(np.angle(samples)))
    phases = []
    for index, (low, high) in enumerate(zip(grid[:-1], grid[1:])):
        if np.sign(abs(samples[index]) - 1) != np.sign(abs(samples[index + 1]) - 1):
            crossing = refine(lambda f: abs(value(f)) - 1, low, high)
            margin = 180 - abs(np.angle(value(crossing), deg=True))
            phases.append(-margin if phase[index] < -180 else margin)
    return min(phases), min(gains), len(phases), len(gains)


# ------------------------------------------------------------------------------
# Running the fragment
# ------------------------------------------------------------------------------

def run_deck(tmp_path, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the margins can't be measured")
    shutil.copy(FRAGMENT, tmp_path / "margins.inc")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    figures = {name: float(number) for name, number in
               re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", done.stdout, re.M)}
    return done, figures


def synthetic_deck(gain, zeros, poles):
    template = (CASES / "margins_synthetic.sp").read_text()
    line = f"let t = {spice_expression(gain, zeros, poles)}"
    deck, count = re.subn(r"^let t = .*$", line, template, flags=re.M)
    assert count == 1
    return deck


def measure(tmp_path, gain, zeros, poles):
    done, figures = run_deck(tmp_path, synthetic_deck(gain, zeros, poles))
    assert done.returncode == 0, done.stdout + done.stderr
    return figures


def check_against_reference(tmp_path, gain, zeros, poles):
    figures = measure(tmp_path, gain, zeros, poles)
    phase, margin, unity_count, phase_count = reference(gain, zeros, poles)
    assert figures["pm_deg"] == pytest.approx(phase, abs=0.2)
    assert figures["gm_db"] == pytest.approx(margin, abs=0.1)
    assert figures["crossings_unity"] == unity_count
    assert figures["crossings_180"] == phase_count
    return figures


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

THREE_POLE = (100.0, [], [1e6, 300e6, 1e9])


def test_three_pole_loop(tmp_path):
    figures = check_against_reference(tmp_path, *THREE_POLE)
    assert figures["pm_deg"] == pytest.approx(67.62, abs=0.1)
    assert figures["gm_db"] == pytest.approx(22.32, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(94.9, rel=0.01)
    assert figures["gm_mhz"] == pytest.approx(549, rel=0.01)


def test_unstable_loop_reads_negative(tmp_path):
    figures = check_against_reference(tmp_path, 3000.0, [], [1e6, 300e6, 1e9])
    assert figures["pm_deg"] < -10


def test_conditionally_stable_lower_crossing_worst(tmp_path):
    # -180 crossings at 18 kHz (105 dB), 0.99 MHz (10.3 dB) and 98 MHz (-41.6 dB)
    figures = check_against_reference(tmp_path, 1.6e6, [1e6, 1e6], [1e4, 1e4, 1e4, 100e6, 100e6])
    assert figures["gm_db"] == pytest.approx(10.29, abs=0.1)
    assert figures["gm_mhz"] == pytest.approx(0.99, rel=0.02)


def test_conditionally_stable_upper_crossing_worst(tmp_path):
    # -180 crossings at 18 kHz (121 dB), 1.04 MHz (25.3 dB) and 28 MHz (-14.4 dB)
    figures = check_against_reference(tmp_path, 1e7, [1e6, 1e6], [1e4, 1e4, 1e4, 30e6, 30e6])
    assert figures["gm_db"] == pytest.approx(14.35, abs=0.1)
    assert figures["gm_mhz"] == pytest.approx(28, rel=0.02)


def test_unity_crossings_lower_worst(tmp_path):
    # falling at 0.56 MHz (33.8 deg), rising at 91 MHz, falling at 3.1 GHz (45.2 deg)
    figures = check_against_reference(tmp_path, 3e3, [3e6] * 3, [1e4, 1e4, 1e9, 1e9, 1e9, 20e9])
    assert figures["crossings_unity"] == 3
    assert figures["pm_deg"] == pytest.approx(33.8, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(0.56, rel=0.02)


def test_unity_crossings_upper_worst(tmp_path):
    # falling at 0.47 MHz (41.7 deg), rising at 40 MHz, falling at 4.8 GHz (22.0 deg)
    figures = check_against_reference(tmp_path, 2e3, [2e6] * 3, [1e4, 1e4, 1e9, 1e9, 1e9, 20e9])
    assert figures["crossings_unity"] == 3
    assert figures["pm_deg"] == pytest.approx(22.0, abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(4774, rel=0.02)


def test_negative_loop_gain_counts_its_start(tmp_path):
    # T(0) = -3.16: the start is the only -180 crossing, 10 dB from unity
    figures = check_against_reference(tmp_path, -3.162278, [], [1e6, 10e6])
    assert figures["gm_db"] == pytest.approx(10.0, abs=0.05)
    assert figures["gm_mhz"] == pytest.approx(START_HZ / 1e6)


def test_right_half_plane_pole_starts_at_plus_180(tmp_path):
    # broken loop that latches: negative at DC, 40 dB, then a normal roll-off
    check_against_reference(tmp_path, -100.0, [], [-1e4, 100e6, 1e9])


def test_swapped_sign_changes_the_figures(tmp_path):
    normal = measure(tmp_path, *THREE_POLE)
    gain, zeros, poles = THREE_POLE
    swapped = measure(tmp_path, -gain, zeros, poles)
    assert abs(swapped["gm_db"] - normal["gm_db"]) > 6
    assert abs(swapped["pm_deg"] - normal["pm_deg"]) > 6


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def assert_fails(done, figures, message):
    assert done.returncode != 0
    assert "pm_deg" not in figures and "gm_db" not in figures
    assert message in done.stdout + done.stderr


def test_missing_loop_gain_fails(tmp_path):
    done, figures = run_deck(tmp_path, (CASES / "margins_missing.sp").read_text())
    assert_fails(done, figures, "missing")


def test_garbled_loop_gain_fails(tmp_path):
    done, figures = run_deck(tmp_path, (CASES / "margins_garbled.sp").read_text())
    assert_fails(done, figures, "Error: margins")


def test_loop_gain_below_unity_fails(tmp_path):
    done, figures = run_deck(tmp_path, synthetic_deck(0.5, [], [1e6, 300e6, 1e9]))
    assert_fails(done, figures, "never crosses unity")


def test_phase_that_never_reaches_180_fails(tmp_path):
    done, figures = run_deck(tmp_path, synthetic_deck(100.0, [], [1e6]))
    assert_fails(done, figures, "never crosses -180")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["loop_dm", "loop_cm"])
def test_loop_benches_use_the_fragment(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ".include benches/lib/margins.inc" in deck
    assert "ac dec 40 1k 100g" in deck
