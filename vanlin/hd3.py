# ------------------------------------------------------------------------------
# hd3.py    distortion, gain and power from the hd3 bench
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from vanlin import spectrum

TONE_HZ        = 10e6
RECORD         = "hd3.dat"
TAIL_NOMINAL_A = 1.2e-3
TAIL_TOLERANCE = 0.30
CM_TOLERANCE_V = 0.050

COLUMNS = ["v(outp)", "v(outn)", "v(srcp)", "v(srcn)", "v(vocm)", "v(vdd)", "i(vdd)", "tail"]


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

def figures(time, columns):
    output = spectrum.tone(time, columns["v(outp)"] - columns["v(outn)"], TONE_HZ)
    source = spectrum.tone(time, columns["v(srcp)"] - columns["v(srcn)"], TONE_HZ)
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
    time, columns = spectrum.read_record(Path(folder) / RECORD, COLUMNS, TONE_HZ)

    error, tail, faults = state(columns)
    print(f"vcm_error_mv = {error * 1e3:.3f}")
    print(f"tail_ma = {tail * 1e3:.4f}", flush=True)
    if faults:
        print("operating state out of range, no figures: " + "; ".join(faults))
        return 0

    values = figures(time, columns)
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
