# ------------------------------------------------------------------------------
# model_bench.py    phasor model of vanlin against its own transient
# ------------------------------------------------------------------------------
"""Three ngspice runs make the model's inputs, then the model is evaluated.

The first run of the whole circuit holds the operating point, the AC runs
from the source and the transistor transient. The second, from the same
netlist and so the same mismatch sample, injects a unit AC current at each
nonlinear element and noise source in turn. The device run then sweeps a
copy of every transistor and rppd of the core and the feedback network about
its operating point, with the mismatch values that the circuit drew for it.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from vanlin import circuit, hd3, phasor, rawfile, spectrum, taylor
from vanlin.command_bench import BenchError, environment_number, environment_path, simulate

ROOT       = Path(__file__).resolve().parents[1]

# main figure
TONE_HZ     = 10e6
OUTPUT_VPPD = 1.6
SOURCE_PEAK = 0.4

# datasheet sweeps
SWEEP_HZ   = np.array([1, 1.5, 2, 3, 4, 5, 6, 7, 8, 10, 12, 15, 20, 25, 30, 35, 40, 45, 50]) * 1e6
SWEEP_VPPD = np.array([0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0])

# AC grids, points per decade
DISTORTION_GRID = (20, 1e3, 160e6)
NOISE_GRID      = (10, 1e3, 20e6)
NOISE_BAND      = (1e3, 20e6)

# device sweeps about the operating point, span each side in volts
SPAN_GATE        = 0.05
SPAN_DRAIN       = 0.30
SPAN_DRAIN_LEAST = 0.04
SPAN_BULK        = 0.05
SPAN_RESISTOR    = 0.30
STEPS            = 8
BULK_STEPS       = tuple(np.linspace(-1.0, 1.0, 7))
REST             = 3
FIT_DEGREE       = 5
JUNCTION_DEGREE  = 3
TEMPERATURES     = (-40.0, 27.0, 85.0)

# operating state, as every bench checks it
CM_TOLERANCE_V = 0.050
TAIL_NOMINAL_A = 1.2e-3
TAIL_TOLERANCE = 0.30

MOS_QUANTITIES = ("w", "l", "delvto", "factuo", "ids", "gm", "gds", "gmb",
                  "vds", "vdss", "cjd", "cjs", "sid", "sfl", "fknee")
TOP_NODES      = "inp inn outp outn vocm trim3 trim2 trim1 trim0 pd ibtest vdd 0".split()
OTA_INPUTS     = ("xdut.vip", "xdut.vin")
TAIL           = "xdut.xcore.xota.xm3"


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# Names of the core's devices as netlist/ota.sp and netlist/cmfb.sp give them;
# the extracted netlist keeps them.

GROUPS = (
    ("xota.xm1",    "M1, M2 (pair)"),
    ("xota.xm2",    "M1, M2 (pair)"),
    ("xota.xm3",    "M3 (tail)"),
    ("xota.xm4",    "M4"),
    ("xota.xm5",    "M5"),
    ("xota.xmt",    "top sources"),
    ("xota.xmcas",  "NMOS cascodes"),
    ("xota.xmc",    "top cascodes"),
    ("xota.xmsf",   "fixed sinks"),
    ("xota.xmsc",   "CMFB sinks"),
    ("xota.xml",    "common-mode load"),
    ("xota.",       "OTA bias"),
    ("xcmfb.",      "CMFB amplifier"),
    ("xfeedback.",  "R1, R2 (rppd)"),
    ("xbias.",      "bias block"),
)


def group_of(name):
    local = name.split(".", 1)[1] if name.startswith("xdut.") else name
    if local.startswith("xcore."):
        local = local[len("xcore."):]
    for prefix, group in GROUPS:
        if local.startswith(prefix):
            return group
    if local.startswith("x") and name.startswith("xdut.xcore."):
        return "core resistors"
    return "other"


# ------------------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------------------

class Plan:
    """The circuit's elements, their injections and the nodes to save."""

    def __init__(self, cells_text):
        cells = circuit.read_subcircuits(cells_text)
        # dummies, drain on source, carry no current
        everything = [element for element in circuit.elements(cells, "vanlin", "xdut", TOP_NODES)
                      if element.nodes[0] != element.nodes[2 if element.is_mos else 1]]
        self.mos = [e for e in everything if e.is_mos]
        self.resistors = [e for e in everything if not e.is_mos]
        if not any(e.name == TAIL for e in self.mos):
            raise BenchError(f"the netlist has no {TAIL}")

        # distortion: every device of the core and the feedback network
        self.distorting = [e for e in everything
                           if e.name.startswith(("xdut.xcore.", "xdut.xfeedback."))]
        if not self.distorting:
            raise BenchError("no core or feedback element in the netlist")

        self.injections = []          # (plus, minus)
        self.nonlinear = []           # (element, kind, injection)
        for element in self.distorting:
            if element.is_mos:
                drain, gate, source, bulk = element.nodes
                self.nonlinear.append((element, "channel", self.add(drain, source)))
                if drain != bulk:
                    self.nonlinear.append((element, "drain junction", self.add(drain, bulk)))
                if source != bulk:
                    self.nonlinear.append((element, "source junction", self.add(source, bulk)))
            else:
                plus, minus, _ = element.nodes
                self.nonlinear.append((element, "resistor", self.add(plus, minus)))
        self.distortion_count = len(self.injections)

        # noise: every channel and rppd of the circuit, and the source resistors
        self.noisy = []               # (name, group, kind, injection, element)
        for element, kind, injection in self.nonlinear:
            if kind in ("channel", "resistor"):
                self.noisy.append((element.name, group_of(element.name), kind, injection, element))
        for element in everything:
            if element in self.distorting:
                continue
            if element.is_mos:
                drain, _, source, _ = element.nodes
                injection = self.add(drain, source)
                self.noisy.append((element.name, group_of(element.name), "channel", injection, element))
            else:
                plus, minus, _ = element.nodes
                injection = self.add(plus, minus)
                self.noisy.append((element.name, group_of(element.name), "resistor", injection, element))
        for name, plus, minus in (("rsp", "srcp", "inp"), ("rsn", "srcn", "inn")):
            self.noisy.append((name, "source, 100 Ohm", "source", self.add(plus, minus), None))

        nodes = {"outp", "outn", "inp", "inn"}
        for plus, minus in self.injections:
            nodes.update((plus, minus))
        for element in self.distorting:
            nodes.update(element.nodes)
        nodes.discard("0")
        self.nodes = sorted(nodes)

    def add(self, plus, minus):
        if plus == minus:
            raise BenchError(f"injection across one node {plus}")
        self.injections.append((plus, minus))
        return len(self.injections) - 1


# ------------------------------------------------------------------------------
# Whole-circuit run
# ------------------------------------------------------------------------------

MAIN_COMMAND = f"ac lin 3 {TONE_HZ:g} {3 * TONE_HZ:g}"


def grid_command(grid):
    points, start, stop = grid
    return f"ac dec {points} {start:g} {stop:g}"


def circuit_text(header, cells, plan, nodeset=None, code=None):
    """The whole circuit with its source, load and an idle source at every
    injection. Both runs share it, so they draw the same mismatch sample.

    The first run picks the trim code by the production rule. The second
    takes that code as it stands, to avoid the sixteen searches again.
    """
    lines = [
        "* model bench, whole circuit",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'netlist' / 'vanlin.sp'}",
        f".include {ROOT / 'benches' / 'lib' / 'drive.inc'}",
        "",
        ".param cload = 2p",
        "",
        "VCM  srccm 0     {vocm}",
        f"VSP  srcp  srccm DC 0 AC 0.5 SIN(0 {SOURCE_PEAK:g} {TONE_HZ:g})",
        f"VSN  srccm srcn  DC 0 AC 0.5 SIN(0 {SOURCE_PEAK:g} {TONE_HZ:g})",
        "RSP  srcp  inp   50",
        "RSN  srcn  inn   50",
        "",
        "Xdut " + " ".join(TOP_NODES) + " vanlin",
        "",
        "CLP  outp  0     {cload}",
        "CLN  outn  0     {cload}",
        "",
    ]
    for number, (plus, minus) in enumerate(plan.injections):
        lines.append(f"IINJ{number} {plus} {minus} DC 0 AC 0")
    if nodeset is not None:
        lines += ["", f".include {nodeset}"]
    if code is None:
        lines += ["", f".include {ROOT / 'benches' / 'lib' / 'trim.inc'}"]
    else:
        lines += ["", f".param code = {code}"]
    lines += [
        "",
        ".options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "print v(outp) v(outn) v(vocm)",
        f"print @n.{TAIL}.nsg13_hv_pmos[ids]",
    ]
    return lines


def first_deck(header, cells, plan):
    """Operating point, responses to the source, and the transient."""
    vectors = " ".join(circuit.node_vector(node) for node in plan.nodes)
    lines = circuit_text(header, cells, plan)
    for element in plan.mos:
        nodes = " ".join(circuit.node_vector(node) for node in element.nodes if node != "0")
        if nodes:
            lines.append(f"print {nodes}")
        probes = " ".join(element.probe(quantity) for quantity in MOS_QUANTITIES)
        lines.append(f"print {probes} {element.model_probe('efo')}")
    for element in plan.resistors:
        nodes = " ".join(circuit.node_vector(node) for node in element.nodes if node != "0")
        if nodes:
            lines.append(f"print {nodes}")
        lines.append(f"print @n.{element.name}.nr1[r_ac]")
    lines += [
        "wrnodev nodes.ic",
        "echo operating point done",
        "",
        f"save {vectors}",
        grid_command(DISTORTION_GRID),
        f"write source_grid.raw {vectors}",
        MAIN_COMMAND,
        f"write source_main.raw {vectors}",
        "destroy all",
        "",
        "* transient as the hd3 bench runs it, with the same record",
        f"save v(outp) v(outn) v(srcp) v(srcn) v(vocm) v(vdd) i(vdd) @n.{TAIL}.nsg13_hv_pmos[ids]",
        "tran 0.78125n 1.1u 0.3u 0.1n",
        "linearize",
        f"let tail = @n.{TAIL}.nsg13_hv_pmos[ids]",
        f"let {hd3.TONE} = {TONE_HZ:g} + 0 * time",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {hd3.RECORD} " + " ".join(hd3.COLUMNS),
        "echo transient done",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def injection_deck(header, cells, plan, nodeset, code):
    """A unit current at each injection in turn.

    Every ac analysis solves its own operating point. From the first run's
    solution, set as nodesets, that takes a few Newton steps where it took
    gmin stepping from scratch, about 20 times longer.
    """
    vectors = " ".join(circuit.node_vector(node) for node in plan.nodes)
    lines = circuit_text(header, cells, plan, nodeset, code)
    lines += [
        "alter @vsp[acmag] = 0",
        "alter @vsn[acmag] = 0",
        f"save {vectors}",
    ]
    for number in range(len(plan.injections)):
        lines.append(f"alter @iinj{number}[acmag] = 1")
        if number < plan.distortion_count:
            lines += [grid_command(DISTORTION_GRID),
                      f"write injection{number}_grid.raw {vectors}",
                      MAIN_COMMAND,
                      f"write injection{number}_main.raw {vectors}"]
        else:
            lines += [grid_command(NOISE_GRID),
                      f"write injection{number}_grid.raw {vectors}"]
        lines += [f"alter @iinj{number}[acmag] = 0", "destroy all"]
    lines += ["echo ac runs done", ".endc", ".end", ""]
    return "\n".join(lines)


def trim_code(log):
    """The code that trim.inc picked in the first run."""
    codes = [line.split("=")[1].strip() for line in log.splitlines()
             if line.startswith("trim_code = ")]
    if len(codes) != 1 or not codes[0].isdigit() or not 0 <= int(codes[0]) <= 15:
        raise BenchError(f"the first run printed no single trim code: {codes}")
    return int(codes[0])


def nodesets(folder):
    """The first run's node voltages as nodesets for the second."""
    source = folder / "nodes.ic"
    if not source.is_file():
        raise BenchError("the first run wrote no node voltages")
    lines = [line.replace(".ic ", ".nodeset ", 1) for line in source.read_text().splitlines()
             if line.startswith(".ic ")]
    if len(lines) < 10:
        raise BenchError(f"only {len(lines)} node voltages in nodes.ic")
    target = folder / "nodes.nodeset"
    target.write_text("\n".join(lines) + "\n")
    return target


def parse_prints(text):
    """Every 'name = value' line that ngspice's print wrote, as {name: float}."""
    values = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            continue
        name = name.strip().lower()
        if not (name.startswith("v(") or name.startswith("@")):
            continue
        try:
            number = float(value.split()[0].rstrip(","))
        except (ValueError, IndexError):
            raise BenchError(f"garbled print line: {line!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"value not finite: {line!r}")
        values[name] = number
    return values


def voltage(values, node):
    if node == "0":
        return 0.0
    key = f"v({node})"
    if key not in values:
        raise BenchError(f"no operating-point voltage for {node}")
    return values[key]


def quantity(values, element, name):
    key = element.probe(name) if element.is_mos else f"@n.{element.name}.nr1[{name}]"
    if key not in values:
        raise BenchError(f"no operating-point value {key}")
    return values[key]


def check_state(values):
    common = 0.5 * (voltage(values, "outp") + voltage(values, "outn")) - voltage(values, "vocm")
    tail = abs(values.get(f"@n.{TAIL}.nsg13_hv_pmos[ids]", float("nan")))
    faults = []
    if not abs(common) < CM_TOLERANCE_V:
        faults.append(f"output common mode {common * 1e3:+.1f} mV from VOCM")
    if not abs(tail / TAIL_NOMINAL_A - 1) < TAIL_TOLERANCE:
        faults.append(f"tail current {tail * 1e3:.3f} mA")
    return common, tail, faults


# ------------------------------------------------------------------------------
# Device run
# ------------------------------------------------------------------------------

def drain_span(element, values):
    """Half the room above saturation, so that a device near the triode edge
    is fitted where it works. A wide sweep across the edge skews its local
    coefficients.
    """
    room = abs(quantity(values, element, "vds")) - abs(quantity(values, element, "vdss"))
    return float(np.clip(0.5 * room, SPAN_DRAIN_LEAST, SPAN_DRAIN))


def instance_params(element, values):
    """The element's line parameters, with its drawn mismatch fixed."""
    params = dict(element.params)
    if element.is_mos:
        params["w"] = f"{quantity(values, element, 'w'):.12e}"
        params["l"] = f"{quantity(values, element, 'l'):.12e}"
        params["mm_ok"] = "0"
    return " ".join(f"{key}={value}" for key, value in params.items())


def device_deck(header, plan, values):
    lines = [
        "* model bench, device sweeps about the operating points",
        f".include {header}",
        ".options reltol=1e-8 abstol=1e-15 vntol=1e-12",
        "",
        "VSWEEPG sweepg 0 0",
        "VSWEEPD sweepd 0 0",
        "VSWEEPB sweepb 0 0",
        "",
    ]
    saved = []
    alters = []
    for number, element in enumerate(plan.distorting):
        tag = f"d{number}"
        if element.is_mos:
            drain, gate, source, bulk = (voltage(values, node) for node in element.nodes)
            lines += [
                f"VD{tag} {tag}d0 0 {drain:.12e}",
                f"ED{tag} {tag}d {tag}d0 sweepd 0 {drain_span(element, values):.6g}",
                f"VG{tag} {tag}g0 0 {gate:.12e}",
                f"EG{tag} {tag}g {tag}g0 sweepg 0 {SPAN_GATE:g}",
                f"VS{tag} {tag}s 0 {source:.12e}",
            ]
            if element.nodes[3] == element.nodes[2]:
                bulk_node = f"{tag}s"
            else:
                bulk_node = f"{tag}b"
                lines += [f"VB{tag} {tag}b0 0 {bulk:.12e}",
                          f"EB{tag} {tag}b {tag}b0 sweepb 0 {SPAN_BULK:g}"]
            lines.append(f"X{tag} {tag}d {tag}g {tag}s {bulk_node} {element.model} "
                         + instance_params(element, values))
            device = f"@n.x{tag}.n{element.model}"
            alters += [f"alter {device}[delvto] = {quantity(values, element, 'delvto'):.12e}",
                       f"alter {device}[factuo] = {quantity(values, element, 'factuo'):.12e}"]
            saved += [f"i(vd{tag})", f"{device}[cjd]", f"{device}[cjs]"]
        else:
            plus, minus, body = (voltage(values, node) for node in element.nodes)
            lines += [
                f"VP{tag} {tag}p0 0 {plus:.12e}",
                f"EP{tag} {tag}p {tag}p0 sweepd 0 {SPAN_RESISTOR:g}",
                f"VM{tag} {tag}m0 0 {minus:.12e}",
                f"EM{tag} {tag}m {tag}m0 sweepg 0 {SPAN_RESISTOR:g}",
                f"VB{tag} {tag}b 0 {body:.12e}",
                f"X{tag} {tag}p {tag}m {tag}b rppd " + instance_params(element, values),
            ]
            saved.append(f"i(vp{tag})")

    # Temperature law of the feedback resistor R2. R1 and R2 are made of one
    # unit, so any rppd of the feedback network gives it, as the schematic or
    # as Magic names it.
    r2 = next((e for e in plan.resistors if e.name.startswith("xdut.xfeedback.")), None)
    if r2 is None:
        raise BenchError("the netlist has no feedback resistor")
    lines += ["VTC tcp 0 0.1", "XTC tcp 0 0 rppd " + instance_params(r2, values), ""]

    lines += [".control", "set num_threads=1", "set filetype=binary"]
    lines += alters
    lines.append("save " + " ".join(saved))
    for number, level in enumerate(BULK_STEPS):
        lines += [f"alter vsweepb dc = {level:.12g}",
                  sweep_command(),
                  f"write sweep{number}.raw " + " ".join(saved),
                  "destroy all"]
    lines += ["alter vsweepb dc = 0", "save i(vtc)"]
    for temperature in TEMPERATURES:
        lines += [f"option temp = {temperature:g}", "op", f'echo "r2_temp {temperature:g} $&i(vtc)"']
    lines += ["echo device sweeps done", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_command():
    """The nested dc sweep of every device copy at once."""
    step = 2.0 / STEPS
    return f"dc vsweepg -1 1 {step:g} vsweepd -1 1 {step:g}"


def sweep_offsets():
    """Offsets of the grid points in the order of ngspice's nested dc sweep.

    The first source (gate, resistor minus end) is the inner sweep.
    """
    levels = np.linspace(-1.0, 1.0, STEPS + 1)
    outer, inner = np.meshgrid(levels, levels, indexing="ij")
    return inner.ravel(), outer.ravel()


def fit_devices(folder, plan, values):
    """Coefficients of every distorting element, from the device sweeps."""
    sweeps = [rawfile.read(folder / f"sweep{number}.raw") for number in range(len(BULK_STEPS))]
    gate_level, drain_level = sweep_offsets()
    fits = {}
    for number, element in enumerate(plan.distorting):
        tag = f"d{number}"
        if element.is_mos:
            device = f"@n.x{tag}.n{element.model}"
            has_bulk = element.nodes[3] != element.nodes[2]
            span = float(f"{drain_span(element, values):.6g}")
            rows, currents = [], []
            used = range(len(BULK_STEPS)) if has_bulk else [REST]
            for index in used:
                vector = sweeps[index].get(f"i(vd{tag})")
                if vector is None or len(vector) != len(gate_level):
                    raise BenchError(f"sweep {index} has no drain current of {element.name}")
                bulk_level = np.full(len(gate_level), BULK_STEPS[index])
                rows.append(np.column_stack([gate_level * SPAN_GATE, drain_level * span,
                                             bulk_level * SPAN_BULK]))
                currents.append(-np.real(vector))
            offsets = np.vstack(rows)
            current = np.concatenate(currents)
            if not has_bulk:
                offsets = offsets[:, :2]
                scale = (SPAN_GATE, span)
            else:
                scale = (SPAN_GATE, span, SPAN_BULK)
            channel = taylor.fit(offsets, current, FIT_DEGREE, scale)
            if not has_bulk:
                channel = {term + (0,) if term else term: value for term, value in channel.items()}
            # The power-down clamps carry picoamperes while running, where the
            # fit's constant term is set by its residual, so 1 nA is allowed.
            operating = abs(quantity(values, element, "ids"))
            if abs(abs(channel[()]) - operating) > max(1e-4 * operating, 1e-9):
                raise BenchError(f"the copy of {element.name} carries {abs(channel[()]):.6e} A,"
                                 f" the circuit {operating:.6e} A")

            # junctions along their own voltage, the other controls at rest
            middle = sweeps[REST]
            at_rest = np.isclose(gate_level, 0)
            cjd = np.real(middle[f"{device}[cjd]"])[at_rest]
            drain_offsets = (drain_level * span)[at_rest]
            drain_junction = np.polynomial.polynomial.polyfit(drain_offsets, cjd, JUNCTION_DEGREE)
            source_junction = None
            if has_bulk:
                center = np.flatnonzero(np.isclose(gate_level, 0) & np.isclose(drain_level, 0))[0]
                levels = np.array(BULK_STEPS) * SPAN_BULK
                cjs = np.array([np.real(sweep[f"{device}[cjs]"])[center] for sweep in sweeps])
                # v_sb moves against v_bs
                source_junction = np.polynomial.polynomial.polyfit(-levels, cjs, 2)
            fits[element.name] = {"channel": channel, "drain junction": drain_junction,
                                  "source junction": source_junction}
        else:
            vector = sweeps[REST].get(f"i(vp{tag})")
            if vector is None or len(vector) != len(gate_level):
                raise BenchError(f"sweep has no current of {element.name}")
            plus = drain_level * SPAN_RESISTOR
            minus = gate_level * SPAN_RESISTOR
            offsets = np.column_stack([plus - minus, minus])
            resistor = taylor.fit(offsets, -np.real(vector), FIT_DEGREE,
                                  (SPAN_RESISTOR, SPAN_RESISTOR))
            fits[element.name] = {"resistor": resistor}
    return fits


def temperature_law(text):
    """R2 at the three temperatures, and its tc1 and tc2 about 27 C."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "r2_temp":
            try:
                found[float(fields[1])] = 0.1 / abs(float(fields[2]))
            except (ValueError, ZeroDivisionError):
                raise BenchError(f"garbled line: {line!r}") from None
    if sorted(found) != sorted(TEMPERATURES):
        raise BenchError("the resistor temperature runs are incomplete")
    delta = np.array(TEMPERATURES) - 27.0
    ratio = np.array([found[t] for t in TEMPERATURES]) / found[27.0] - 1
    tc2, tc1 = np.linalg.solve(np.array([[d * d, d] for d in delta if d != 0]),
                               np.array([r for d, r in zip(delta, ratio) if d != 0]))
    return {"ohm": found, "tc1": float(tc1), "tc2": float(tc2)}


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def nonlinearities(plan, fits):
    elements = []
    for element, kind, injection in plan.nonlinear:
        fit = fits[element.name]
        group = group_of(element.name)
        if kind == "channel":
            drain, gate, source, bulk = element.nodes
            controls = ((gate, source), (drain, source), (bulk, source))
            coefficients = {term: value for term, value in fit["channel"].items()
                            if term and sum(term) in (2, 3)}
            elements.append(phasor.Nonlinearity(f"{element.name} channel", group, injection,
                                                controls, coefficients))
        elif kind in ("drain junction", "source junction"):
            polynomial = fit[kind]
            if polynomial is None:
                raise BenchError(f"no fit of the {kind} of {element.name}")
            drain, _, source, bulk = element.nodes
            node = drain if kind == "drain junction" else source
            coefficients = {(2,): float(polynomial[1]), (3,): float(polynomial[2])}
            label = "d" if kind == "drain junction" else "s"
            elements.append(phasor.Nonlinearity(f"{element.name} {kind}", f"{group} junctions",
                                                injection, ((node, bulk),), coefficients,
                                                labels=(f"j{label}",), charge=True))
        else:
            plus, minus, body = element.nodes
            coefficients = {term: value for term, value in fit["resistor"].items()
                            if term and sum(term) in (2, 3)}
            elements.append(phasor.Nonlinearity(f"{element.name}", group, injection,
                                                ((plus, minus), (minus, body)), coefficients,
                                                labels=("g", "gb")))
    return elements


def noise_sources(plan, values, temperature):
    sources = []
    for name, group, kind, column, element in plan.noisy:
        if kind == "channel":
            # PSP gives sfl at 1 Hz and takes its slope from the card's efo
            white = quantity(values, element, "sid")
            flicker = quantity(values, element, "sfl")
            key = element.model_probe("efo")
            if key not in values:
                raise BenchError(f"no flicker slope {key}")
            exponent = values[key]
            sources.append(phasor.NoiseSource(name, group, column, white, flicker, exponent))
        elif kind == "resistor":
            resistance = quantity(values, element, "r_ac")
            sources.append(phasor.NoiseSource(name, group, column,
                                              phasor.resistor_noise(resistance, temperature)))
        else:
            sources.append(phasor.NoiseSource(name, group, column,
                                              phasor.resistor_noise(50.0, temperature)))
    return sources


def network_from(folder, plan, injections, with_main):
    """Network of the given injections, on the grid of their first run."""
    nodes = [circuit.node_vector(node) for node in plan.nodes]

    def load(stem):
        tables = [rawfile.read(folder / f"{stem}_grid.raw")]
        if with_main:
            tables.append(rawfile.read(folder / f"{stem}_main.raw"))
        frequency = np.concatenate([np.real(table["frequency"]) for table in tables])
        for node in nodes:
            if any(node not in table for table in tables):
                raise BenchError(f"{stem}: no response at {node}")
        matrix = np.concatenate([np.column_stack([table[node] for node in nodes])
                                 for table in tables])
        return frequency, matrix

    frequency, source = load("source")
    order = np.argsort(frequency, kind="stable")
    keep = np.concatenate([[True], np.diff(frequency[order]) > 1e-9 * frequency[order][1:]])
    order = order[keep]
    responses = []
    for number in injections:
        stem = f"injection{number}"
        grid, matrix = load(stem)
        if len(grid) != len(frequency) or not np.allclose(grid, frequency, rtol=1e-9):
            raise BenchError(f"{stem}: frequency grid differs from the source run")
        responses.append(matrix[order])
    return phasor.Network(frequency[order], plan.nodes, source[order], np.stack(responses, axis=2))


def noise_network(folder, plan):
    """Every noise injection on the noise grid, the denser runs interpolated
    to it in log frequency.
    """
    nodes = [circuit.node_vector(node) for node in plan.nodes]
    if plan.distortion_count >= len(plan.injections):
        raise BenchError("no noise-only injection, so no noise grid")
    grid = np.real(rawfile.read(folder / f"injection{plan.distortion_count}_grid.raw")["frequency"])

    def thinned(table):
        frequency = np.real(table["frequency"])
        for node in nodes:
            if node not in table:
                raise BenchError(f"no response at {node}")
        if frequency[0] > grid[0] * (1 + 1e-9) or frequency[-1] < grid[-1] * (1 - 1e-9):
            raise BenchError("a run does not span the noise grid")
        position = np.interp(np.log(grid), np.log(frequency), np.arange(len(frequency)))
        lower = np.minimum(np.floor(position).astype(int), len(frequency) - 2)
        weight = (position - lower)[:, None]
        matrix = np.column_stack([table[node] for node in nodes])
        return (1 - weight) * matrix[lower] + weight * matrix[lower + 1]

    source = thinned(rawfile.read(folder / "source_grid.raw"))
    matrices = [thinned(rawfile.read(folder / f"injection{number}_grid.raw"))
                for number in range(len(plan.injections))]
    return phasor.Network(grid, plan.nodes, source, np.stack(matrices, axis=2))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def transient_figures(folder):
    path = folder / hd3.RECORD
    frequency = hd3.record_tone(path)
    time, columns = spectrum.read_record(path, hd3.COLUMNS, frequency)
    hd3.check_tone(columns, frequency, f"{TONE_HZ:g}")
    _, _, faults = hd3.state(columns)
    if faults:
        raise BenchError("transient operating state out of range: " + "; ".join(faults))
    values = hd3.figures(time, columns, frequency)
    return values["hd3_dbc"], values["hd2_dbc"]


def evaluate(folder, plan, values, fits, temperature):
    elements = nonlinearities(plan, fits)
    network = network_from(folder, plan, range(plan.distortion_count), with_main=True)

    amplitude = phasor.source_amplitude_for(network, TONE_HZ, OUTPUT_VPPD)
    main = phasor.closed_loop_harmonics(network, elements, TONE_HZ, amplitude,
                                        inputs=OTA_INPUTS)

    frequency_sweep = []
    for frequency in SWEEP_HZ:
        level = phasor.source_amplitude_for(network, frequency, OUTPUT_VPPD)
        result = phasor.closed_loop_harmonics(network, elements, frequency, level, split=False)
        frequency_sweep.append((result.hd2_dbc, result.hd3_dbc))
    amplitude_sweep = []
    for vppd in SWEEP_VPPD:
        level = phasor.source_amplitude_for(network, TONE_HZ, vppd)
        result = phasor.closed_loop_harmonics(network, elements, TONE_HZ, level, split=False)
        amplitude_sweep.append((result.hd2_dbc, result.hd3_dbc))

    noise_net = noise_network(folder, plan)
    sources = noise_sources(plan, values, temperature)
    density, groups = phasor.output_noise_density(noise_net, sources, noise_net.frequencies)
    band = (noise_net.frequencies >= NOISE_BAND[0] * (1 - 1e-9)) & \
           (noise_net.frequencies <= NOISE_BAND[1] * (1 + 1e-9))
    frequencies = noise_net.frequencies[band]
    total_rms = phasor.integrated_rms(frequencies, density[band] ** 2)
    group_rms = {group: phasor.integrated_rms(frequencies, power[band])
                 for group, power in groups.items()}
    return main, frequency_sweep, amplitude_sweep, noise_net.frequencies, density, groups, \
        total_rms, group_rms


def path_sums(main):
    """HD3 of the direct third-order terms and of the K2 mixing terms.

    In a balanced circuit the second-order voltages are common mode, so the
    mixing terms are the common-mode path of the two-input view.
    """
    direct = sum(phasor for _, label, phasor in main.third_terms if not label.startswith("K2 x"))
    mixing = sum(phasor for _, label, phasor in main.third_terms if label.startswith("K2 x"))
    return {name: 20 * np.log10(max(abs(value), 1e-300) / abs(main.fundamental))
            for name, value in (("direct", direct), ("mixing", mixing))}


def report_lines(main, fits, law, noise_total, group_rms, density_1m):
    level = lambda value: 20 * np.log10(max(abs(value), 1e-300) / abs(main.fundamental))
    sums = path_sums(main)
    lines = [
        f"HD3 {main.hd3_dbc:.2f} dBc, HD2 {main.hd2_dbc:.2f} dBc at {main.frequency / 1e6:g} MHz,"
        f" {OUTPUT_VPPD:g} Vppd",
        f"OTA input at w: Ve {level(main.input_first[0]):.2f} dB, Vcm {level(main.input_first[1]):.2f} dB"
        " of the differential output",
        f"common mode at 2w: output {level(main.output_common_second):.2f} dBc,"
        f" OTA input {level(main.input_common_second):.2f} dBc",
        f"HD3 of the direct third-order terms {sums['direct']:.2f} dBc,"
        f" of the K2 mixing terms {sums['mixing']:.2f} dBc",
        "terms of HD3, largest first (group, term, dBc)",
    ]
    for group, label, value, _ in phasor.ranked_terms(main.third_terms, main.fundamental)[:25]:
        lines.append(f"  {group:28s} {label:34s} {value:8.2f}")
    lines.append("terms of HD2, largest first (group, term, dBc)")
    for group, label, value, _ in phasor.ranked_terms(main.second_terms, main.fundamental)[:10]:
        lines.append(f"  {group:28s} {label:34s} {value:8.2f}")
    lines.append("M4 and M5 coefficients, A/V^n")
    for name in ("xdut.xcore.xota.xm4p", "xdut.xcore.xota.xm5p"):
        channel = fits[name]["channel"]
        text = ", ".join(f"{taylor.name(term)} {value:.4g}" for term, value in sorted(
            channel.items(), key=lambda item: (sum(item[0]), item[0])) if term and sum(term) <= 3)
        lines.append(f"  {name}: {text}")
    lines.append(f"R2 from -40 C to 85 C: tc1 {law['tc1']:.4g} /K, tc2 {law['tc2']:.4g} /K^2")
    lines.append(f"output noise {noise_total * 1e6:.2f} uVrms, {density_1m * 1e9:.2f} nV/rtHz at 1 MHz")
    lines.append("output noise by group, uVrms, largest first")
    for group, rms in sorted(group_rms.items(), key=lambda item: -item[1]):
        lines.append(f"  {group:28s} {rms * 1e6:8.2f}")
    return lines


def run():
    header = environment_path("SIGNOFF_HEADER")
    cells = environment_path("SIGNOFF_NETLIST")
    folder = environment_path("SIGNOFF_DIR")
    temperature = environment_number("SIGNOFF_TEMP")

    text = cells.read_text() + (ROOT / "netlist" / "vanlin.sp").read_text()
    plan = Plan(text)

    log = simulate(folder, "circuit", first_deck(header, cells, plan), "transient done")
    values = parse_prints(log)
    common, tail, faults = check_state(values)
    print(f"vcm_error_mv = {common * 1e3:.3f}")
    print(f"tail_ma = {tail * 1e3:.4f}", flush=True)
    if faults:
        print("operating state out of range, no figures: " + "; ".join(faults))
        return 0

    again = parse_prints(simulate(folder, "injections",
                                  injection_deck(header, cells, plan, nodesets(folder),
                                                 trim_code(log)),
                                  "ac runs done"))
    for key in ("v(outp)", "v(outn)", f"@n.{TAIL}.nsg13_hv_pmos[ids]"):
        if key not in again or abs(again[key] - values[key]) > 1e-6 * max(abs(values[key]), 1e-3):
            raise BenchError(f"the injection run settled elsewhere ({key})")

    device_log = simulate(folder, "devices", device_deck(header, plan, values), "device sweeps done")
    fits = fit_devices(folder, plan, values)
    law = temperature_law(device_log)

    main, frequency_sweep, amplitude_sweep, noise_frequencies, density, groups, noise_total, \
        group_rms = evaluate(folder, plan, values, fits, temperature)
    density_1m = float(np.interp(np.log(1e6), np.log(noise_frequencies), density))

    hd3_tran, hd2_tran = transient_figures(folder)
    figures = {
        "hd3_model_dbc": main.hd3_dbc,
        "hd3_tran_dbc":  hd3_tran,
        "hd3_error_db":  abs(main.hd3_dbc - hd3_tran),
        "hd2_model_dbc": main.hd2_dbc,
        "hd2_tran_dbc":  hd2_tran,
        "noise_model_uv": noise_total * 1e6,
        "density_model_nv": density_1m * 1e9,
    }
    if missing := [name for name, value in figures.items() if not math.isfinite(value)]:
        raise BenchError(f"no finite value for {', '.join(missing)}")

    lines = report_lines(main, fits, law, noise_total, group_rms, density_1m)
    (folder / "model_report.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "frequency_sweep": {"vppd": OUTPUT_VPPD, "f_hz": SWEEP_HZ.tolist(),
                            "hd2_dbc": [pair[0] for pair in frequency_sweep],
                            "hd3_dbc": [pair[1] for pair in frequency_sweep]},
        "amplitude_sweep": {"f_hz": TONE_HZ, "vppd": SWEEP_VPPD.tolist(),
                            "hd2_dbc": [pair[0] for pair in amplitude_sweep],
                            "hd3_dbc": [pair[1] for pair in amplitude_sweep]},
        "noise": {"f_hz": noise_frequencies.tolist(), "density_nv": (density * 1e9).tolist(),
                  "groups_nv": {group: (np.sqrt(power) * 1e9).tolist()
                                for group, power in groups.items()}},
        "hd3_terms": [[group, label, value] for group, label, value, _ in
                      phasor.ranked_terms(main.third_terms, main.fundamental)[:25]],
        "hd2_terms": [[group, label, value] for group, label, value, _ in
                      phasor.ranked_terms(main.second_terms, main.fundamental)[:10]],
        "noise_groups_uv": {group: rms * 1e6 for group, rms in group_rms.items()},
        **figures,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


def main():
    try:
        return run()
    except (BenchError, circuit.NetlistError, rawfile.RawFileError, taylor.FitError,
            phasor.ModelError, spectrum.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
