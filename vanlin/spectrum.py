# ------------------------------------------------------------------------------
# spectrum.py    coherent FFT of a simulated tone
# ------------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy as np

MINIMUM_SAMPLES = 64
GRID_TOLERANCE  = 1e-6
CYCLE_TOLERANCE = 1e-6


class MeasurementError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Tone:
    frequency: float
    periods:   int
    amplitude: float
    phase_deg: float
    levels:    dict

    def dbc(self, harmonic):
        return self.levels[harmonic]


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def read_table(path):
    """Header and rows of a wrdata file written with wr_singlescale and
    wr_vecnames, every value finite.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").rstrip().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty")

    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(words)} fields, header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    table = np.array(rows, dtype=float).reshape(-1, len(header))
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    return [name.lower() for name in header], table


def read_record(path, names, frequency):
    """Columns of a wrdata record, time first.

    linearize writes both ends of the window, so the closing sample must lie
    a whole number of periods after the first one and is dropped here.
    """
    have, table = read_table(path)
    if have[0] != "time":
        raise MeasurementError(f"{path}: header starts with {have[0]!r}, not time")
    wanted = [name.lower() for name in names]
    if missing := [name for name in wanted if name not in have]:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    if len(table) < MINIMUM_SAMPLES + 1:
        raise MeasurementError(f"{path}: {len(table)} samples, at least {MINIMUM_SAMPLES + 1} needed")

    time = table[:, 0]
    span = (time[-1] - time[0]) * frequency
    if time[-1] <= time[0] or abs(span - round(span)) > CYCLE_TOLERANCE * max(1.0, span):
        raise MeasurementError(f"{path}: window holds {span:.6f} periods of {frequency:g} Hz, not a whole number")
    columns = {name: table[:-1, have.index(name.lower())] for name in names}
    return time[:-1], columns


# ------------------------------------------------------------------------------
# Record checks
# ------------------------------------------------------------------------------

def coherent_periods(time, frequency):
    """Number of whole periods in a uniform record of 2**k samples."""
    time = np.asarray(time, dtype=float)
    count = len(time)
    if count < MINIMUM_SAMPLES:
        raise MeasurementError(f"{count} samples, at least {MINIMUM_SAMPLES} needed")
    if count & (count - 1):
        raise MeasurementError(f"{count} samples, not a power of two")
    if not np.all(np.isfinite(time)):
        raise MeasurementError("NaN or infinite time")

    steps = np.diff(time)
    step = (time[-1] - time[0]) / (count - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise MeasurementError("time grid is not uniform")

    cycles = count * step * frequency
    periods = round(cycles)
    if periods < 1 or abs(cycles - periods) > CYCLE_TOLERANCE * cycles:
        raise MeasurementError(f"record holds {cycles:.6f} periods of {frequency:g} Hz, not a whole number")
    return periods


def _bins(time, signal, frequency):
    signal = np.asarray(signal, dtype=float)
    if signal.shape != np.shape(time):
        raise MeasurementError(f"{signal.size} values against {np.size(time)} times")
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("NaN or infinite value in the signal")
    periods = coherent_periods(time, frequency)
    return periods, np.fft.rfft(signal) * (2.0 / len(signal))


# ------------------------------------------------------------------------------
# Tone and harmonics
# ------------------------------------------------------------------------------

def tone(time, signal, frequency, harmonics=5):
    """Fundamental and harmonic levels of a coherently sampled tone.

    The rectangular window is exact here because the record holds a whole
    number of periods, so every harmonic falls on its own bin.
    """
    periods, spectrum = _bins(time, signal, frequency)
    if harmonics * periods >= len(spectrum) - 1:
        raise MeasurementError(f"harmonic {harmonics} lies at or above Nyquist")

    magnitude = np.abs(spectrum)
    fundamental = magnitude[periods]
    others = np.delete(magnitude[1:], periods - 1)
    if not fundamental > others.max():
        raise MeasurementError(f"no tone at {frequency:g} Hz: another bin is as large as the fundamental")

    # phase against t = 0, not against the first sample
    shift = 2 * math.pi * frequency * float(time[0])
    phase = _wrap(math.degrees(np.angle(spectrum[periods]) - shift))

    levels = {h: _dbc(magnitude[h * periods], fundamental) for h in range(2, harmonics + 1)}
    return Tone(frequency, periods, float(fundamental), phase, levels)


def floor_dbc(time, signal, frequency):
    """Largest bin other than DC and the fundamental, in dBc."""
    periods, spectrum = _bins(time, signal, frequency)
    magnitude = np.abs(spectrum)
    fundamental = magnitude[periods]
    if not fundamental > 0:
        raise MeasurementError(f"no tone at {frequency:g} Hz")
    return _dbc(np.delete(magnitude[1:], periods - 1).max(), fundamental)


def transfer(output, source):
    """Gain in dB and phase in degrees of one tone against another."""
    if output.frequency != source.frequency or output.periods != source.periods:
        raise MeasurementError("tones of different records")
    if not source.amplitude > 0:
        raise MeasurementError("source tone has no amplitude")
    gain = 20 * math.log10(output.amplitude / source.amplitude)
    return gain, _wrap(output.phase_deg - source.phase_deg)


def _dbc(level, fundamental):
    if level == 0:
        return -math.inf
    return 20 * math.log10(level / fundamental)


def _wrap(degrees):
    wrapped = math.fmod(degrees, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped
