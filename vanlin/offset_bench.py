# ------------------------------------------------------------------------------
# offset_bench.py    output common-mode error and differential offset
# ------------------------------------------------------------------------------
"""The whole circuit sits at its trimmed operating point with the source at
VOCM and no tone. Both figures are averages over the settled end of a
transient, and the two halves of that window must agree, so that a circuit
still moving never gives a figure.

Every operating point of the split netlist takes about 25 s of gmin stepping
from zero, and the trim needs sixteen. The production trim (trim.inc)
therefore runs on the same circuit with the core's parallel fingers merged.
The bias block is the first block of the top level, so it draws the same
mismatch sample in both runs, and the main run checks that IBTEST agrees.
The trim run's node voltages at the corner seed the main run's operating
point as nodesets. They only set where Newton starts.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

from vanlin import circuit, merge_fingers
from vanlin.command_bench import BenchError, environment_path, simulate

ROOT      = Path(__file__).resolve().parents[1]

TOP_NODES = "inp inn outp outn vocm trim3 trim2 trim1 trim0 pd ibtest vdd 0".split()
TAIL      = "xdut.xcore.xota.xm3"
TAIL_NETS = ("xdut.xcore.xota_tail", "xdut.irefp", "vdd")

DRIVEN    = re.compile(r"v\((vdd|vocmsrc|srccm|fixed|ibtest|trimsrc\d|trim\d)\)")

# transient, settled window in two halves
STEP_NS     = 2.0
MAX_STEP_NS = 4.0
STOP_NS     = 400.0
FROM_NS     = 200.0
MIDDLE_NS   = 300.0

# operating state, as every bench checks it
CM_TOLERANCE_V = 0.050
TAIL_NOMINAL_A = 1.2e-3
TAIL_TOLERANCE = 0.30
SETTLED_V      = 0.2e-3

# IBTEST of the two runs, relative; a redrawn bias sample moves it by about 1e-2
SAME_SAMPLE    = 1e-4

MEASURES = ("outcm_early", "outcm_late", "diff_early", "diff_late", "vocm", "tail", "ibtest")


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

def circuit_lines(header, netlist):
    return [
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
        ".options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7",
        "",
    ]


def trim_deck(header, merged):
    """Production trim of the merged circuit, then its operating point at the
    corner, written as .ic lines.
    """
    lines = ["* offset bench, production trim"] + circuit_lines(header, merged)
    lines += [
        f".include {ROOT / 'benches' / 'lib' / 'trim.inc'}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "wrnodev seed.ic",
        "let ibtest = i(vtest)",
        'echo "offset ibtest $&ibtest"',
        'echo "offset done"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def nodesets(text):
    """The seed's node voltages as .nodeset lines, or raise BenchError.

    Nodes that the supply, trim and tester sources set are left out, because
    the sources hold them anyway.
    """
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in text.splitlines()
             if line.startswith(".ic v(") and not DRIVEN.fullmatch(line.split()[1])]
    if len(lines) < 50:
        raise BenchError(f"only {len(lines)} node voltages in the seed")
    return "\n".join(lines) + "\n"


def deck(header, netlist, nodeset, fingers, code):
    lines = ["* offset bench, whole circuit at the common mode"] + circuit_lines(header, netlist)
    lines += [
        f".include {nodeset}",
        f".param code = {code}",
        "",
        ".control",
        "set num_threads=1",
        "save v(outp) v(outn) v(vocm) i(vtest) " + " ".join(probe(name) for name in fingers),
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
        f"meas tran ibtest avg i(vtest) from = {FROM_NS:g}n to = {STOP_NS:g}n",
    ]
    lines += [f'echo "offset {name} $&{name}"' for name in MEASURES]
    lines += ["rusage time", 'echo "offset done"', ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def parse_trim(text):
    """Return the trim code and IBTEST at the corner from the trim log."""
    codes, ibtest, done = [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields[:2] == ["trim_code", "="]:
            if len(fields) != 3 or not fields[2].isdigit():
                raise BenchError(f"line {number}: garbled trim code: {line!r}")
            codes.append(int(fields[2]))
        elif fields[:2] == ["offset", "ibtest"]:
            ibtest.append(number_of(fields, number, line))
        elif fields == ["offset", "done"]:
            done = True
    if len(codes) != 1 or not 0 <= codes[0] <= 15:
        raise BenchError(f"expected one trim code in the trim log, found {codes}")
    if len(ibtest) != 1:
        raise BenchError(f"expected one IBTEST current in the trim log, found {len(ibtest)}")
    if not done:
        raise BenchError("the trim run stopped before its last line")
    return codes[0], ibtest[0]


def number_of(fields, number, line):
    if len(fields) != 3:
        raise BenchError(f"line {number}: garbled measure line: {line!r}")
    try:
        value = float(fields[2])
    except ValueError:
        raise BenchError(f"line {number}: garbled measure line: {line!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"line {number}: {fields[1]} is not finite")
    return value


def parse_log(text):
    """Return the measures of the main log, or raise BenchError."""
    found, done = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "offset":
            continue
        if fields[1:] == ["done"]:
            done = True
            continue
        if len(fields) < 2 or fields[1] not in MEASURES:
            raise BenchError(f"line {number}: garbled measure line: {line!r}")
        if fields[1] in found:
            raise BenchError(f"line {number}: {fields[1]} printed twice")
        found[fields[1]] = number_of(fields, number, line)
    if missing := [name for name in MEASURES if name not in found]:
        raise BenchError(f"no measure {', '.join(missing)} in the log")
    if not done:
        raise BenchError("the run stopped before its last line")
    return found


def figures(measures, ibtest_trim):
    """Both figures in mV, or raise BenchError when the state is wrong, the
    output still moves or the bias block drew another sample than in the
    trim run.
    """
    if not abs(measures["ibtest"] - ibtest_trim) <= SAME_SAMPLE * abs(ibtest_trim):
        raise BenchError(f"IBTEST {measures['ibtest'] * 1e6:.6f} uA against "
                         f"{ibtest_trim * 1e6:.6f} uA in the trim run: the bias sample differs")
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

def core_and_rest(text):
    """The core's subcircuit and every other line of a netlist."""
    core, rest, inside = [], [], False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", "core"]:
            inside = True
        (core if inside else rest).append(line)
        if inside and words[:1] == [".ends"]:
            inside = False
    if not core or inside:
        raise BenchError("the netlist holds no whole subcircuit core")
    return "\n".join(core) + "\n", "\n".join(rest) + "\n"


def run():
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    folder = environment_path("SIGNOFF_DIR")

    text = netlist.read_text()
    fingers = tail_fingers(text + (ROOT / "netlist" / "vanlin.sp").read_text())
    if not fingers:
        raise BenchError(f"no transistor of {TAIL} in the netlist")

    # trim, on the netlist itself where its fingers are merged already
    merged_cells = netlist
    core, rest = core_and_rest(text)
    try:
        if not any((mos := merge_fingers.parse_mos(line)) and "m" in mos[3]
                   for line in merge_fingers.logical_lines(core)):
            merged, _, _ = merge_fingers.merge(core)
            merged_cells = folder / "merged.spice"
            merged_cells.write_text(merged + rest)
    except ValueError as error:
        raise BenchError(f"{netlist}: {error}") from None
    code, ibtest = parse_trim(simulate(folder, "trim", trim_deck(header, merged_cells),
                                       "offset done"))
    (folder / "seed.nodeset").write_text(nodesets((folder / "seed.ic").read_text()))

    log = simulate(folder, "offset", deck(header, netlist, folder / "seed.nodeset", fingers, code),
                   "offset done")
    measures = parse_log(log)
    values = figures(measures, ibtest)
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
