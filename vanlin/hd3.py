# ------------------------------------------------------------------------------
# hd3.py    distortion, gain and power from the hd3 bench
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

from vanlin import spectrum

RECORD         = "hd3.dat"
TAIL_NOMINAL_A = 1.2e-3
TAIL_TOLERANCE = 0.30
CM_TOLERANCE_V = 0.050

TONE    = "tone"
COLUMNS = ["v(outp)", "v(outn)", "v(srcp)", "v(srcn)", "v(vocm)", "v(vdd)", "i(vdd)", "tail", TONE]

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


# ------------------------------------------------------------------------------
# Tone of the run
# ------------------------------------------------------------------------------

def spice_number(text):
    """Value of a number as ngspice reads it, with its scale suffix."""
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise spectrum.MeasurementError(f"not a number: {text!r}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def record_tone(path):
    """Tone frequency that the deck wrote in the first row of its record."""
    header, table = spectrum.read_table(path)
    if TONE not in header:
        raise spectrum.MeasurementError(f"{path}: no column {TONE}, so the tone of the run is unknown")
    if not len(table):
        raise spectrum.MeasurementError(f"{path}: no data rows")
    frequency = float(table[0, header.index(TONE)])
    if not frequency > 0:
        raise spectrum.MeasurementError(f"{path}: tone of {frequency!r} Hz")
    return frequency


def check_tone(columns, frequency, asked=None):
    """The tone column must hold one value, and agree with the run's freq."""
    if np.max(np.abs(columns[TONE] - frequency)) > 1e-9 * frequency:
        raise spectrum.MeasurementError("the tone column changes within the record")
    if asked is not None and abs(spice_number(asked) - frequency) > 1e-9 * frequency:
        raise spectrum.MeasurementError(f"record tone {frequency:g} Hz, but the run set freq = {asked}")


# ------------------------------------------------------------------------------
# Operating state
# ------------------------------------------------------------------------------

def state(columns):
    """Output common mode against VOCM, and the tail current, over the window."""
    common = 0.5 * (columns["v(outp)"] + columns["v(outn)"])
    error = float(np.mean(common - columns["v(vocm)"]))
    tail = float(np.mean(np.abs(columns["tail"])))
    faults = []
    if abs(error) > CM_TOLERANCE_V:
        faults.append(f"output common mode {error * 1e3:+.1f} mV from VOCM")
    if abs(tail / TAIL_NOMINAL_A - 1) > TAIL_TOLERANCE:
        faults.append(f"tail current {tail * 1e3:.3f} mA against {TAIL_NOMINAL_A * 1e3:.1f} mA")
    return error, tail, faults


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(time, columns, frequency):
    output = spectrum.tone(time, columns["v(outp)"] - columns["v(outn)"], frequency)
    source = spectrum.tone(time, columns["v(srcp)"] - columns["v(srcn)"], frequency)
    gain, phase = spectrum.transfer(output, source)

    # ngspice counts a supply's current into its positive terminal
    power = float(np.mean(columns["v(vdd)"] * -columns["i(vdd)"]))
    if not power > 0:
        raise spectrum.MeasurementError(f"supply delivers {power * 1e3:.3f} mW")

    return {
        "hd3_dbc":   output.dbc(3),
        "hd2_dbc":   output.dbc(2),
        "gain_db":   gain,
        "phase_deg": phase,
        "power_mw":  power * 1e3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spectrum.MeasurementError("SIGNOFF_DIR is not set")
    path = Path(folder) / RECORD
    frequency = record_tone(path)
    time, columns = spectrum.read_record(path, COLUMNS, frequency)
    check_tone(columns, frequency, os.environ.get("SIGNOFF_FREQ"))

    error, tail, faults = state(columns)
    print(f"vcm_error_mv = {error * 1e3:.3f}")
    print(f"tail_ma = {tail * 1e3:.4f}", flush=True)
    if faults:
        print("operating state out of range, no figures: " + "; ".join(faults))
        return 0

    values = figures(time, columns, frequency)
    if missing := [name for name, value in values.items() if not np.isfinite(value)]:
        raise spectrum.MeasurementError(f"no finite value for {', '.join(missing)}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spectrum.MeasurementError as error:
        print(f"hd3: {error}", file=sys.stderr)
        sys.exit(1)
