# ------------------------------------------------------------------------------
# psrr_shares.py    supply rejection by bias line
# ------------------------------------------------------------------------------
"""Each bias line's share of the output common mode per volt of supply. A
copy of the extracted netlists holds one line to its rail with 10 nF, the
supply-rejection bench runs on it, and the share is the complex difference
of the output common mode from that of the whole circuit. The bench also
reads every line against its rail, so the table gives where the supply
enters and what it costs.

    python3 -m vanlin.psrr_shares write FOLDER [--core NETLIST] [--bias NETLIST]
    python3 -m vanlin.psrr_shares run FOLDER [--corner C] [--jobs J]
    python3 -m vanlin.psrr_shares table FOLDER [--corner C]
"""

import argparse
import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
BENCH  = ROOT / "benches" / "psrr.sp"
CORE   = ROOT / "build" / "layout" / "core_merged.spice"
BIAS   = ROOT / "build" / "layout" / "bias_merged.spice"
HOLD   = "10n"
POINTS = (("100k", "100k"), ("1m", "1meg"), ("10m", "10meg"))

# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------
# label, block, candidate nets in the extracted block (the first one present
# is taken, so a design without a gate filter falls back to the diode node),
# rail, devices that the line drives

LINES = (
    ("irefp",   "core", ("xota_irefpf", "IREFP"),         "VDD", "tail M3 and top sources"),
    ("biasp5",  "core", ("xota_biasp5",),                 "VDD", "output sources M5"),
    ("biaspc",  "core", ("xota_biaspc",),                 "VDD", "top cascodes"),
    ("irefn",   "core", ("IREFN",),                       "VSS", "NMOS cascodes, replica feed"),
    ("sinks",   "core", ("xota_replicaf", "xota_replica"), "VSS", "fixed folding sinks, M5 and top-cascode feeds"),
    ("irefc",   "core", ("xcmfb_irefcf", "IREFC"),        "VDD", "CMFB split tails"),
    ("cref",    "core", ("xcmfb_cref",),                  "VSS", "CMFB diode cascodes"),
    ("mirrors", "bias", ("psumf", "psum"),                "VDD", "PMOS output mirrors"),
    ("outputs", "bias", ("noutf", "nout"),                "VSS", "NMOS outputs to IREFP and IREFC"),
    ("pcasc",   "bias", ("pcasc",),                       "VDD", "PMOS output cascodes"),
    ("ncasc",   "bias", ("ncasc",),                       "VSS", "NMOS output cascodes and DAC cascodes"),
)

PORTS = {"IREFP": "xdut.irefp", "IREFN": "xdut.irefn", "IREFC": "xdut.irefc"}


def nets_of(text):
    return {token for line in text.splitlines() if line[:1] not in ("*", ".")
            for token in line.split()[1:] if "=" not in token}


def chosen_net(candidates, nets):
    """The first candidate net that the netlist has, or raise ValueError."""
    for net in candidates:
        if net in nets:
            return net
    raise ValueError(f"none of {', '.join(candidates)} in the netlist")


def probe_name(block, net):
    """The net as the whole-circuit bench reaches it."""
    if net in PORTS:
        return PORTS[net]
    return f"xdut.x{block}.{net}"


def held(text, net, rail):
    """The netlist with net held to rail by a capacitor inside its subcircuit."""
    if net not in nets_of(text):
        raise ValueError(f"no net {net} in the netlist")
    end = text.rfind(".ends")
    if end < 0:
        raise ValueError("no .ends in the netlist")
    return text[:end] + f"Chold {net} {rail} {HOLD}\n" + text[end:]


# ------------------------------------------------------------------------------
# Probe bench
# ------------------------------------------------------------------------------
# The supply-rejection deck with measures of the output common mode and of
# every line against its rail, real and imaginary, at 100 kHz, 1 MHz and 10 MHz.

def probe_deck(bench_text, probes):
    measures = ["", "* probes of the shares", "let cm_re = real(cm_out)", "let cm_im = imag(cm_out)"]
    for label, node, rail in probes:
        if rail == "VDD":
            measures.append(f"let line_{label} = v(vddpin) - v({node})")
        else:
            measures.append(f"let line_{label} = v({node})")
        measures.append(f"let {label}_re = real(line_{label})")
        measures.append(f"let {label}_im = imag(line_{label})")
    for suffix, frequency in POINTS:
        for name in ["cm"] + [label for label, _, _ in probes]:
            for part in ("re", "im"):
                measures.append(f"meas ac {name}_{part}_{suffix} find {name}_{part} at={frequency}")
    marker = "* curves for the datasheet"
    if marker not in bench_text:
        raise ValueError("the supply-rejection bench has changed: no datasheet curves to insert before")
    return bench_text.replace(marker, "\n".join(measures) + "\n\n" + marker)


def probe_values(log_text, names):
    """{name: complex} at each point from a run log, or raise ValueError."""
    found = {}
    for line in log_text.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and re.fullmatch(r"\w+_(re|im)_\d+[km]", fields[0]):
            try:
                value = float(fields[2])
            except ValueError:
                raise ValueError(f"{fields[0]} is not a number: {fields[2]!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{fields[0]} is not finite")
            if fields[0] in found:
                raise ValueError(f"{fields[0]} printed twice")
            found[fields[0]] = value
    result = {}
    for name in names:
        for suffix, _ in POINTS:
            parts = [f"{name}_re_{suffix}", f"{name}_im_{suffix}"]
            if missing := [part for part in parts if part not in found]:
                raise ValueError(f"no {', '.join(missing)} in the log")
            result[(name, suffix)] = complex(found[parts[0]], found[parts[1]])
    return result


def db(value):
    return 20 * math.log10(abs(value)) if value != 0 else -math.inf


# ------------------------------------------------------------------------------
# Copies and runs
# ------------------------------------------------------------------------------

def lines_of(core_text, bias_text):
    """[(label, block, net, rail, devices)] for the lines of this design."""
    nets = {"core": nets_of(core_text), "bias": nets_of(bias_text)}
    return [(label, block, chosen_net(candidates, nets[block]), rail, devices)
            for label, block, candidates, rail, devices in LINES]


def write(folder, core=CORE, bias=BIAS):
    folder = Path(folder)
    core_text, bias_text = Path(core).read_text(), Path(bias).read_text()
    lines = lines_of(core_text, bias_text)
    probes = [(label, probe_name(block, net), rail) for label, block, net, rail, _ in lines]
    copies = {"whole": (core_text, bias_text)}
    for label, block, net, rail, _ in lines:
        if block == "core":
            copies[label] = (held(core_text, net, rail), bias_text)
        else:
            copies[label] = (core_text, held(bias_text, net, rail))
    for label, (core, bias) in copies.items():
        target = folder / label
        target.mkdir(parents=True, exist_ok=True)
        (target / "core.spice").write_text(core)
        (target / "bias.spice").write_text(bias)
    (folder / "psrr_probe.sp").write_text(probe_deck(BENCH.read_text(), probes))
    (folder / "probe.toml").write_text(
        'include = "signoff/vanlin.toml"\nname    = "vanlin-psrr-shares"\n\n'
        f'[[bench]]\nname = "psrr_probe"\ndeck = "{folder.resolve() / "psrr_probe.sp"}"\n')
    return lines


def run(folder, corner, jobs):
    folder = Path(folder)
    labels = ["whole"] + [label for label, *_ in LINES]
    commands = []
    for label in labels:
        copy = folder / label
        if not (copy / "core.spice").is_file():
            raise ValueError(f"no copy for {label}; write the copies first")
        commands.append(["signoff", "sim", str(folder / "probe.toml"), "psrr_probe", "--corner", corner,
                         "--samples", "0", "-j", "1",
                         "-D", f"core_netlist={copy / 'core.spice'}",
                         "-D", f"bias_netlist={copy / 'bias.spice'}",
                         "--out", str(folder / "runs" / f"{label}_{corner}")])
    status = 0
    running = []
    for command in commands:
        print(" ".join(command), flush=True)
        running.append(subprocess.Popen(command, cwd=ROOT, stdout=subprocess.DEVNULL))
        if len(running) >= jobs:
            status |= running.pop(0).wait() != 0
    for process in running:
        status |= process.wait() != 0
    return int(status)


def run_log(folder, label, corner):
    log = Path(folder) / "runs" / f"{label}_{corner}" / "spec" / "psrr_probe" / corner / "run.log"
    if not log.is_file():
        raise ValueError(f"no run of {label} at {corner}: {log}")
    return log.read_text()


def shares(whole, held_runs):
    """{label: (share, rejection with the line held)} at each point, from the
    whole circuit's values and those of each copy with one line held."""
    result = {}
    for label, values in held_runs.items():
        for suffix, _ in POINTS:
            base = whole[("cm", suffix)]
            kept = values[("cm", suffix)]
            result[(label, suffix)] = (base - kept, -db(kept))
    return result


def table(folder, corner):
    folder = Path(folder)
    labels = [label for label, *_ in LINES]
    names = ["cm"] + labels
    whole = probe_values(run_log(folder, "whole", corner), names)
    held_runs = {label: probe_values(run_log(folder, label, corner), ["cm"]) for label in labels}
    found = shares(whole, held_runs)
    heads = {"100k": "100k", "1m": "1M", "10m": "10M"}
    suffixes = [suffix for suffix, _ in POINTS]
    head = " ".join(f"{kind + ' ' + heads[suffix]:>10s}" for kind in ("line", "share", "held") for suffix in suffixes)
    lines = [f"{'line':8s} {'rail':4s} {head}  devices"]
    whole_row = [""] * len(suffixes) + [f"{db(whole[('cm', s)]):.1f}" for s in suffixes] \
        + [f"{-db(whole[('cm', s)]):.1f}" for s in suffixes]
    lines.append(f"{'whole':8s} {'':4s} " + " ".join(f"{cell:>10s}" for cell in whole_row))
    for label, block, candidates, rail, devices in LINES:
        row = [f"{db(whole[(label, s)]):.1f}" for s in suffixes] \
            + [f"{db(found[(label, s)][0]):.1f}" for s in suffixes] \
            + [f"{found[(label, s)][1]:.1f}" for s in suffixes]
        lines.append(f"{label:8s} {rail:4s} " + " ".join(f"{cell:>10s}" for cell in row) + f"  {devices}")
    phases = ", ".join(f"{label} {math.degrees(cmath.phase(found[(label, '1m')][0])):.0f}" for label in labels)
    lines.append(f"phase of each share at 1 MHz in degrees: {phases}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="vanlin.psrr_shares")
    parser.add_argument("action", choices=("write", "run", "table"))
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--core", default=str(CORE), help="merged core netlist to copy")
    parser.add_argument("--bias", default=str(BIAS), help="merged bias netlist to copy")
    args = parser.parse_args(argv[1:])
    try:
        if args.action == "write":
            for label, block, net, rail, devices in write(args.folder, args.core, args.bias):
                print(f"{label:8s} {block:5s} {net:16s} held to {rail}")
            return 0
        if args.action == "run":
            return run(args.folder, args.corner, args.jobs)
        print(table(args.folder, args.corner))
        return 0
    except (OSError, ValueError) as error:
        print(f"psrr shares: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
