# ------------------------------------------------------------------------------
# offset_bench.py    output common-mode error and differential offset
# ------------------------------------------------------------------------------
"""The whole circuit sits at its trimmed operating point with the source at
VOCM and no tone. Both figures are averages over the settled end of a
transient, and the two halves of that window must agree, so that a circuit
still moving never gives a figure.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

from vanlin import circuit
from vanlin.command_bench import BenchError, environment_path

ROOT      = Path(__file__).resolve().parents[1]
NGSPICE   = "ngspice"
TIMEOUT_S = 1800

TOP_NODES = "inp inn outp outn vocm trim3 trim2 trim1 trim0 ibtest vdd 0".split()
TAIL      = "xdut.xcore.xota.xm3"
TAIL_NETS = ("xdut.xcore.xota_tail", "xdut.irefp", "vdd")

# transient, settled window in two halves
STEP_NS    = 1.0
MAX_STEP_NS = 2.0
STOP_NS    = 600.0
FROM_NS    = 300.0
MIDDLE_NS  = 450.0

# operating state, as every bench checks it
CM_TOLERANCE_V = 0.050
TAIL_NOMINAL_A = 1.2e-3
TAIL_TOLERANCE = 0.30
SETTLED_V      = 0.2e-3

MEASURES = ("outcm_early", "outcm_late", "diff_early", "diff_late", "vocm", "tail")


# ------------------------------------------------------------------------------
# Tail fingers
# ------------------------------------------------------------------------------

def tail_fingers(text):
    """Hierarchical names of the tail's transistors in the whole circuit.

    The merged netlist holds one device named after the schematic's XM3 and
    the split one its fingers XM3.1, XM3.2 and so on. Magic's own netlist
    names no device after the schematic, so there the tail is every
    transistor between the tail node and VDD with its gate on IREFP.
    """
    cells = circuit.read_subcircuits(text)
    if "vanlin" not in cells:
        raise BenchError("the netlist has no subcircuit vanlin")
    try:
        devices = [e for e in circuit.elements(cells, "vanlin", "xdut", TOP_NODES) if e.is_mos]
    except circuit.NetlistError as error:
        raise BenchError(str(error)) from None
    pattern = re.compile(re.escape(TAIL) + r"(\.\d+)?")
    named = [e.name for e in devices if pattern.fullmatch(e.name)]
    if named:
        return named
    drain, gate, source = TAIL_NETS
    return [e.name for e in devices
            if e.nodes[1] == gate and sorted(e.nodes[0:3:2]) == sorted((drain, source))]


def probe(name):
    return f"@n.{name}.nsg13_hv_pmos[ids]"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, fingers):
    lines = [
        "* offset bench, whole circuit at the common mode",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'netlist' / 'vanlin.sp'}",
        f".include {ROOT / 'benches' / 'lib' / 'drive.inc'}",
        "",
        ".param cload = 2p",
        "",
        "VCM  srccm 0     {vocm}",
        "RSP  srccm inp   50",
        "RSN  srccm inn   50",
        "",
        "Xdut " + " ".join(TOP_NODES) + " vanlin",
        "",
        "CLP  outp  0     {cload}",
        "CLN  outn  0     {cload}",
        "",
        f".include {ROOT / 'benches' / 'lib' / 'trim.inc'}",
        "",
        ".options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7",
        "",
        ".control",
        "set num_threads=1",
        "rusage elapsed",
        "save v(outp) v(outn) v(vocm) " + " ".join(probe(name) for name in fingers),
        f"tran {STEP_NS:g}n {STOP_NS:g}n 0 {MAX_STEP_NS:g}n",
        "",
        "* every finger conducts the same way, whichever side was drawn as drain",
        "let tail = " + " + ".join(f"abs({probe(name)})" for name in fingers),
        "let outcm = (v(outp) + v(outn)) / 2",
        "let diff = v(outp) - v(outn)",
        f"meas tran outcm_early avg outcm from = {FROM_NS:g}n to = {MIDDLE_NS:g}n",
        f"meas tran outcm_late avg outcm from = {MIDDLE_NS:g}n to = {STOP_NS:g}n",
        f"meas tran diff_early avg diff from = {FROM_NS:g}n to = {MIDDLE_NS:g}n",
        f"meas tran diff_late avg diff from = {MIDDLE_NS:g}n to = {STOP_NS:g}n",
        f"meas tran vocm avg v(vocm) from = {FROM_NS:g}n to = {STOP_NS:g}n",
        f"meas tran tail avg tail from = {FROM_NS:g}n to = {STOP_NS:g}n",
    ]
    lines += [f'echo "offset {name} $&{name}"' for name in MEASURES]
    lines += ["rusage time", "rusage elapsed", 'echo "offset done"', ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def parse_log(text):
    """Return the measures and the trim code from the log, or raise BenchError."""
    found, codes, done = {}, [], False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields[:2] == ["trim_code", "="]:
            if len(fields) != 3 or not fields[2].isdigit():
                raise BenchError(f"line {number}: garbled trim code: {line!r}")
            codes.append(int(fields[2]))
            continue
        if not fields or fields[0] != "offset":
            continue
        if fields[1:] == ["done"]:
            done = True
            continue
        if len(fields) != 3 or fields[1] not in MEASURES:
            raise BenchError(f"line {number}: garbled measure line: {line!r}")
        if fields[1] in found:
            raise BenchError(f"line {number}: {fields[1]} printed twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise BenchError(f"line {number}: garbled measure line: {line!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"line {number}: {fields[1]} is not finite")
        found[fields[1]] = value
    if missing := [name for name in MEASURES if name not in found]:
        raise BenchError(f"no measure {', '.join(missing)} in the log")
    if len(codes) != 1 or not 0 <= codes[0] <= 15:
        raise BenchError(f"expected one trim code in the log, found {codes}")
    if not done:
        raise BenchError("the run stopped before its last line")
    return found, codes[0]


def figures(measures):
    """Both figures in mV, or raise BenchError when the state is wrong or
    the output still moves.
    """
    faults = []
    outcm = (measures["outcm_early"] + measures["outcm_late"]) / 2
    diff = (measures["diff_early"] + measures["diff_late"]) / 2
    if abs(outcm - measures["vocm"]) >= CM_TOLERANCE_V:
        faults.append(f"output common mode {outcm:.4f} V against VOCM {measures['vocm']:.4f} V")
    if not abs(measures["tail"] / TAIL_NOMINAL_A - 1) < TAIL_TOLERANCE:
        faults.append(f"tail current {measures['tail'] * 1e3:.4f} mA")
    for name in ("outcm", "diff"):
        moved = measures[f"{name}_late"] - measures[f"{name}_early"]
        if abs(moved) > SETTLED_V:
            faults.append(f"{name} moved {moved * 1e3:.3f} mV within the window")
    if faults:
        raise BenchError("operating state wrong: " + "; ".join(faults))
    return {
        "vcm_error_mv": 1e3 * (outcm - measures["vocm"]),
        "offset_mv":    1e3 * diff,
        "tail_ma":      1e3 * measures["tail"],
    }


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run():
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    folder = environment_path("SIGNOFF_DIR")

    fingers = tail_fingers(netlist.read_text() + (ROOT / "netlist" / "vanlin.sp").read_text())
    if not fingers:
        raise BenchError(f"no transistor of {TAIL} in the netlist")

    deck_path = folder / "offset.sp"
    log_path = folder / "offset.log"
    deck_path.write_text(deck(header, netlist, fingers))
    try:
        process = subprocess.run([NGSPICE, "-b", deck_path.name], cwd=folder, capture_output=True,
                                 text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {TIMEOUT_S} s") from None
    log = process.stdout + process.stderr
    log_path.write_text(log)
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode}; see {log_path}")
    for line in log.splitlines():
        lowered = line.lstrip().lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered:
            raise BenchError(f"ngspice reported: {line.strip()}; see {log_path}")

    measures, code = parse_log(log)
    values = figures(measures)
    values["tail_fingers"] = len(fingers)
    values["code"] = code
    return values


def main():
    try:
        values = run()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
