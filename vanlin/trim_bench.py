# ------------------------------------------------------------------------------
# trim_bench.py    production trim of the bias block in ngspice
# ------------------------------------------------------------------------------
"""Every condition is simulated in one ngspice run, because separate runs
need not draw the same mismatch sample, and the code is then picked from the
27 C, 3.3 V scan by vanlin.trim, exactly as the tester does.
"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

from vanlin import trim
from vanlin.command_bench import BenchError, environment_number, environment_path

ROOT       = Path(__file__).resolve().parents[1]
DRIVE      = ROOT / "benches" / "lib" / "drive.inc"
NGSPICE    = "ngspice"
TIMEOUT_S  = 600
SCANS_FILE = "trim_scans.json"

# the core counts as started above this IBTEST current with kick below this level
STARTED_A  = 10e-6
KICK_OFF_V = 0.3


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def conditions(vdd, temp):
    """Scans as (label, temperature, supply, codes)."""
    every = list(range(trim.CODES))
    return [
        ("trim",   trim.TRIM_TEMP, trim.TRIM_VDD, every),
        ("corner", temp,           vdd,           every),
        ("ref",    trim.TRIM_TEMP, vdd,           every),
        ("cold",   -40.0,          vdd,           every),
        ("hot",    85.0,           vdd,           every),
        ("again",  trim.TRIM_TEMP, trim.TRIM_VDD, [8]),
    ]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, scans):
    lines = [
        "* trim bench of the bias block",
        f".include {header}",
        f".include {netlist}",
        f".include {DRIVE}",
        "",
        "Xbias trim3 trim2 trim1 trim0 pd ibtest irefp irefn irefc pdh pdl pds wkn vocm vdd 0 bias",
        "",
        "* ota and cmfb ends of the reference lines",
        "VLOADP  irefp  0  {vdd-1.0}",
        "VLOADN  irefn  0  0.9",
        "VLOADC  irefc  0  {vdd-1.0}",
        "",
        ".control",
        "set num_threads=1",
    ]

    # Supply, code and temperature are changed by alter and option alone,
    # because a reset re-parses the deck and costs a gmin-stepped op each time.
    for label, temp, vdd, codes in scans:
        lines += [
            f"option temp = {temp:g}",
            f"alter vdd dc = {vdd:g}",
            f"alter vloadp dc = {vdd - 1.0:g}",
            f"alter vloadc dc = {vdd - 1.0:g}",
            f"alter vtest dc = {trim.TESTER_V:g}",
        ]
        for code in codes:
            for bit in range(4):
                level = vdd if code >> bit & 1 else 0.0
                lines.append(f"alter vtrim{bit} dc = {level:g}")
            lines += [
                "op",
                "let scan_ib = i(vtest)",
                "let scan_kick = v(xbias.kick)",
                f'echo "scan {label} {code} $&scan_ib $&scan_kick"',
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Log parser
# ------------------------------------------------------------------------------

def parse_scans(text, scans):
    """Return {label: {code: IBTEST current}} from the log, or raise BenchError.

    Every expected line must be present once, with finite numbers, and the
    core must have started in every operating point.
    """
    expected = {(label, code) for label, _, _, codes in scans for code in codes}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "scan":
            continue
        if len(fields) != 5:
            raise BenchError(f"line {number}: garbled scan line: {line!r}")
        label, code_text, current_text, kick_text = fields[1:]
        try:
            code = int(code_text)
            current = float(current_text)
            kick = float(kick_text)
        except ValueError:
            raise BenchError(f"line {number}: garbled scan line: {line!r}") from None
        if (label, code) not in expected:
            raise BenchError(f"line {number}: unexpected scan {label} {code}")
        if (label, code) in found:
            raise BenchError(f"line {number}: scan {label} {code} printed twice")
        if not (math.isfinite(current) and math.isfinite(kick)):
            raise BenchError(f"line {number}: value not finite: {line!r}")
        if current < STARTED_A or kick > KICK_OFF_V:
            raise BenchError(f"line {number}: core not started at {label} code {code}"
                             f" (IBTEST {current * 1e6:.3f} uA, kick {kick:.3f} V)")
        found[(label, code)] = current

    missing = sorted(expected - found.keys())
    if missing:
        raise BenchError(f"{len(missing)} scans missing, first {missing[0]}")

    result = {}
    for (label, code), current in found.items():
        result.setdefault(label, {})[code] = current
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(result):
    law = [result["trim"][code] for code in range(trim.CODES)]
    code = trim.pick_code(law)

    # the same sample simulated twice must agree, or the mismatch was redrawn
    if abs(result["again"][8] - law[8]) > 1e-6 * law[8]:
        raise BenchError("code 8 differs between two identical runs; mismatch redrawn")

    reference = result["ref"][code]
    cold = trim.drift_pct(result["cold"][code], reference)
    hot = trim.drift_pct(result["hot"][code], reference)
    return {
        "error_pct":      trim.error_pct(result["corner"][code]),
        "code":           code,
        "step_pct":       trim.step_near_pct(law, code),
        "step_law_pct":   trim.step_max_pct(law),
        "drift_pct":      trim.larger_drift(cold, hot),
        "drift_cold_pct": cold,
        "drift_hot_pct":  hot,
        "ibtest_ua":      result["corner"][code] * 1e6,
        "trim_low_ua":    law[0] * 1e6,
        "trim_high_ua":   law[-1] * 1e6,
    }


# ------------------------------------------------------------------------------
# Scan file
# ------------------------------------------------------------------------------

def write_scans(path, scans, result, corner):
    """IBTEST current against code of every scan, as JSON."""
    lines = [json.dumps({"label": label, "temp_c": temp, "vdd_v": vdd, "codes": list(codes),
                         "ibtest_a": [result[label][code] for code in codes]})
             for label, temp, vdd, codes in scans]
    Path(path).write_text(f'{{"corner": {json.dumps(corner)}, "scans": [\n  ' + ",\n  ".join(lines) + "\n]}\n")


def read_scans(path):
    """Return (corner, conditions, {label: {code: current}}) from a scan file."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        corner = str(record["corner"])
        scans = [(str(scan["label"]), float(scan["temp_c"]), float(scan["vdd_v"]),
                  [int(code) for code in scan["codes"]], list(scan["ibtest_a"]))
                 for scan in record["scans"]]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: garbled scan file ({type(error).__name__}: {error})") from None

    expected = {label: codes for label, _, _, codes in conditions(trim.TRIM_VDD, trim.TRIM_TEMP)}
    result = {}
    for label, _, _, codes, currents in scans:
        if label in result:
            raise BenchError(f"{path}: scan {label} appears twice")
        if codes != expected.get(label) or len(currents) != len(codes):
            raise BenchError(f"{path}: scan {label} holds {len(currents)} currents for codes {codes}")
        try:
            result[label] = {code: trim.check_number(current, f"scan {label} code {code}", positive=True)
                             for code, current in zip(codes, currents)}
        except trim.TrimError as error:
            raise BenchError(f"{path}: {error}") from None
    if missing := sorted(expected.keys() - result.keys()):
        raise BenchError(f"{path}: no scan {', '.join(missing)}")
    return corner, [scan[:4] for scan in scans], result


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run():
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    folder = environment_path("SIGNOFF_DIR")
    vdd = environment_number("SIGNOFF_VDD")
    temp = environment_number("SIGNOFF_TEMP")

    scans = conditions(vdd, temp)
    deck_path = folder / "trim.sp"
    log_path = folder / "trim.log"
    deck_path.write_text(deck(header, netlist, scans))

    error_path = folder / "trim.err"
    with open(log_path, "w") as log, open(error_path, "w") as error_file:
        process = subprocess.run([NGSPICE, "-b", str(deck_path)], cwd=folder,
                                 stdout=log, stderr=error_file, timeout=TIMEOUT_S)
    text = log_path.read_text(errors="replace")
    lines = text.splitlines() + error_path.read_text(errors="replace").splitlines()
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}; see {log_path}")
    errors = [line for line in lines if line.lstrip().lower().startswith("error")]
    if errors:
        raise BenchError(f"ngspice reported: {errors[0].strip()}; see {log_path}")

    result = parse_scans(text, scans)
    values = figures(result)
    write_scans(folder / SCANS_FILE, scans, result, os.environ.get("SIGNOFF_CORNER", ""))
    return values


def main():
    try:
        result = run()
    except (BenchError, trim.TrimError, OSError, subprocess.SubprocessError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
