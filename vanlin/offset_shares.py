# ------------------------------------------------------------------------------
# offset_shares.py    output offsets under mismatch, by device group
# ------------------------------------------------------------------------------
"""Each group's share of the two offsets under mismatch comes from a copy of
the circuit in which every other device has its mismatch turned off
(mm_ok=0), run with the same seeds as the whole circuit. The copies are the
split netlist of the core and the bias and feedback schematics.

    python3 -m vanlin.offset_shares write FOLDER
    python3 -m vanlin.offset_shares run FOLDER [--samples N] [--corner C] [--jobs J] [--groups A,B]
    python3 -m vanlin.offset_shares table FOLDER [--samples N] [--corner C] [--groups A,B]
    python3 -m vanlin.offset_shares summary RUN_FOLDER [--samples N] [--corner C]
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from vanlin import merge_fingers

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = "signoff/offsets.toml"
SPLIT    = ROOT / "build" / "layout" / "core_split.spice"
BLOCKS   = ("ota", "cmfb", "bias", "feedback")
FIGURES  = ("vcm_error_mv", "offset_mv")
MISMATCH = {"sg13_hv_nmos", "sg13_hv_pmos", "rppd"}

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# Core devices by their schematic names, the bias and feedback devices by
# their names in their own blocks. Every other device falls into the last
# group of its block.

GROUPS = (
    ("cmfb_pair",     "core", ("xcmfb.xmpa", "xcmfb.xmpb")),
    ("cmfb_tails",    "core", ("xcmfb.xmta", "xcmfb.xmtb")),
    ("cmfb_diodes",   "core", ("xcmfb.xmda", "xcmfb.xmdb")),
    ("diode_cascodes", "core", ("xcmfb.xmdac", "xcmfb.xmdbc")),
    ("sense_degeneration", "core", ("xcmfb.xrsp", "xcmfb.xrsn", "xcmfb.xrdeg")),
    ("pair",          "core", ("xota.xm1", "xota.xm2")),
    ("tail",          "core", ("xota.xm3",)),
    ("top_sources",   "core", ("xota.xmtp", "xota.xmtn")),
    ("top_cascodes",  "core", ("xota.xmcp", "xota.xmcn")),
    ("cascodes",      "core", ("xota.xmcasp", "xota.xmcasn")),
    ("sinks_fixed",   "core", ("xota.xmsfp", "xota.xmsfn")),
    ("sinks_cmfb",    "core", ("xota.xmscp", "xota.xmscn")),
    ("m4",            "core", ("xota.xm4p", "xota.xm4n")),
    ("m5",            "core", ("xota.xm5p", "xota.xm5n")),
    ("core_bias",     "core", ()),
    ("bias_outputs",  "bias", ("xmon", "xmonc", "xmom", "xmomc", "xmnm", "xmnmc",
                               "xmop", "xmopc", "xmoc", "xmocc")),
    ("bias_core",     "bias", ()),
    ("feedback",      "feedback", ()),
)


def group_of(block, name):
    """The group of a device, by block and schematic name."""
    rest = None
    for label, group_block, names in GROUPS:
        if group_block != block:
            continue
        if name in names:
            return label
        if not names:
            rest = label
    if rest is None:
        raise ValueError(f"no group for {block} device {name}")
    return rest


# ------------------------------------------------------------------------------
# Resistor segments
# ------------------------------------------------------------------------------
# Magic extracts each rppd of the core as series segments. A chain of
# segments joined by nets that touch nothing else is one schematic resistor,
# found by the nets at its ends.

def schematic_resistors(text, top="core"):
    """{(net, net) sorted: hierarchical name} of the schematic's rppd."""
    cells = merge_fingers.subcircuits(text)
    found = {}
    for fields in cells[top]["lines"]:
        cell = fields[-1].lower()
        if not fields[0].upper().startswith("X") or cell not in cells:
            continue
        inst = fields[0].lower()
        ports = {p.lower(): n.lower() for p, n in zip(cells[cell]["ports"], fields[1:-1])}
        for dev in cells[cell]["lines"]:
            if len(dev) >= 5 and dev[4] == "rppd":
                ends = tuple(sorted(ports.get(n.lower(), f"{inst}_{n.lower()}") for n in dev[1:3]))
                found[ends] = f"{inst}.{dev[0].lower()}"
    return found


def nodes_of(fields):
    positional = [field for field in fields if "=" not in field]
    return [node.lower() for node in positional[1:-1]]


CAPACITORS = {"cap_cmim", "cparasitic"}


def resistor_chains(lines, ports):
    """{segment name: (end, end)} for every rppd line of one subcircuit.

    Capacitors carry no DC current, so a wire capacitor on a node between two
    segments leaves them one resistor.
    """
    segments = {}
    use = {}
    for fields in lines:
        nodes = nodes_of(fields)
        if fields[0][:1].upper() == "C" or any(f in CAPACITORS for f in fields[1:]):
            continue
        if any(f == "rppd" for f in fields) and len(nodes) == 3:
            segments[fields[0]] = nodes[:2]
            for node in nodes[:2]:
                use[node] = use.get(node, 0) + 1
        else:
            for node in nodes:
                use[node] = use.get(node, 0) + 10
    inner = {node for node, count in use.items() if count == 2 and node not in ports}

    parent = {name: name for name in segments}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    by_node = {}
    for name, ends in segments.items():
        for node in ends:
            if node in inner:
                by_node.setdefault(node, []).append(name)
    for pair in by_node.values():
        if len(pair) == 2:
            parent[root(pair[0])] = root(pair[1])

    chains = {}
    for name, ends in segments.items():
        chains.setdefault(root(name), []).extend(node for node in ends if node not in inner)
    result = {}
    for name in segments:
        ends = chains[root(name)]
        if len(ends) != 2:
            raise ValueError(f"resistor chain of {name} has {len(ends)} ends")
        result[name] = tuple(sorted(ends))
    return result


# ------------------------------------------------------------------------------
# Copies
# ------------------------------------------------------------------------------

FINGER = re.compile(r"(x[a-z0-9_]+\.x[a-z0-9_]+)\.\d+")


def core_groups(text, schematic):
    """{instance name: group} for every device with mismatch in the split core."""
    resistors = schematic_resistors(schematic)
    cells = merge_fingers.subcircuits(text)
    if "core" not in cells:
        raise ValueError("no subcircuit core in the split netlist")
    core = cells["core"]
    ports = {port.lower() for port in core["ports"]}
    chains = resistor_chains(core["lines"], ports)
    groups = {}
    for fields in core["lines"]:
        model = next((f for f in fields[1:] if f in MISMATCH), None)
        if model is None:
            continue
        name = fields[0]
        if model == "rppd":
            schematic_name = resistors.get(chains[name])
            if schematic_name is None:
                raise ValueError(f"resistor segment {name} between {chains[name]} has no schematic rppd")
        else:
            match = FINGER.fullmatch(name.lower())
            schematic_name = match.group(1) if match else None
        groups[name] = group_of("core", schematic_name) if schematic_name else "core_bias"
    return groups


def block_groups(text, block):
    """{instance name: group} for the devices with mismatch of a schematic block."""
    cells = merge_fingers.subcircuits(text)
    if block not in cells:
        raise ValueError(f"no subcircuit {block}")
    return {fields[0]: group_of(block, fields[0].lower()) for fields in cells[block]["lines"]
            if any(f in MISMATCH for f in fields[1:])}


def switched_off(text, keep):
    """The netlist with mm_ok=0 on every device with mismatch not in keep."""
    lines = []
    for line in merge_fingers.logical_lines(text):
        fields = line.split()
        if fields and fields[0] not in keep and any(f in MISMATCH for f in fields[1:]) \
                and not fields[0].startswith("*"):
            if any(f.lower().startswith("mm_ok=") for f in fields):
                raise ValueError(f"device already sets mm_ok: {line}")
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write(folder):
    folder = Path(folder)
    schematic = "".join((ROOT / "netlist" / f"{cell}.sp").read_text() + "\n"
                        for cell in ("core", "ota", "cmfb"))
    split = SPLIT.read_text()
    sources = {"core_split.spice": (split, core_groups(split, schematic))}
    for block in ("bias", "feedback"):
        text = (ROOT / "netlist" / f"{block}.sp").read_text()
        sources[f"{block}.sp"] = (text, block_groups(text, block))
    for label, _, _ in GROUPS:
        target = folder / label
        target.mkdir(parents=True, exist_ok=True)
        for name, (text, groups) in sources.items():
            keep = {device for device, group in groups.items() if group == label}
            (target / name).write_text(switched_off(text, keep))
        for block in ("ota", "cmfb"):
            (target / f"{block}.sp").write_text((ROOT / "netlist" / f"{block}.sp").read_text())
    counts = {}
    for _, groups in sources.values():
        for group in groups.values():
            counts[group] = counts.get(group, 0) + 1
    return counts


# ------------------------------------------------------------------------------
# Runs and table
# ------------------------------------------------------------------------------

def chosen(groups):
    labels = [label for label, _, _ in GROUPS]
    if not groups:
        return labels
    if unknown := [group for group in groups if group not in labels]:
        raise ValueError(f"no group {', '.join(unknown)}")
    return [label for label in labels if label in groups]


def run(folder, samples, corner, jobs, groups=None):
    folder = Path(folder)
    status = 0
    for label in chosen(groups):
        copy = folder / label
        if not (copy / "core_split.spice").is_file():
            raise ValueError(f"no copy for {label}; write the copies first")
        command = ["signoff", "sim", CONFIG, "offset", "--corner", corner,
                   "--samples", str(samples), "-j", str(jobs),
                   "-D", f"core_netlist={copy / 'core_split.spice'}", "-D", f"blocks={copy}",
                   "--out", str(folder / "runs" / label)]
        print(" ".join(command), flush=True)
        if subprocess.run(command, cwd=ROOT).returncode != 0:
            status = 1
    return status


def sample_figures(log):
    """The two figures of one sample's command log, or raise ValueError."""
    found = {}
    for line in log.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in FIGURES and fields[1] == "=":
            if fields[0] in found:
                raise ValueError(f"{log}: {fields[0]} printed twice")
            value = float(fields[2])
            if not math.isfinite(value):
                raise ValueError(f"{log}: {fields[0]} is not finite")
            found[fields[0]] = value
    if missing := [name for name in FIGURES if name not in found]:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return found


def series(run_folder, samples, corner):
    """Every sample's two figures, in sample order, or raise ValueError."""
    values = {name: [] for name in FIGURES}
    for sample in range(1, samples + 1):
        log = Path(run_folder) / "spec" / "offset" / f"{corner}_sample_{sample}" / "command.log"
        if not log.is_file():
            raise ValueError(f"no run of sample {sample} in {run_folder}")
        for name, value in sample_figures(log).items():
            values[name].append(value)
    return values


def statistics(values):
    """Mean, sample sigma, least and greatest of one figure's samples."""
    if len(values) < 2:
        raise ValueError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma, min(values), max(values)


def sigmas(run_folder, samples, corner):
    """Sample standard deviation of each figure over every sample, or raise."""
    return {name: statistics(values)[1]
            for name, values in series(run_folder, samples, corner).items()}


def summary(run_folder, samples, corner):
    lines = [f"{'figure':14s} {'mean':>8s} {'sigma':>8s} {'least':>8s} {'greatest':>9s}"]
    for name, values in series(run_folder, samples, corner).items():
        mean, sigma, least, greatest = statistics(values)
        lines.append(f"{name:14s} {mean:8.3f} {sigma:8.3f} {least:8.3f} {greatest:9.3f}")
    return "\n".join(lines)


def table(folder, samples, corner, groups=None):
    folder = Path(folder)
    rows = [(label, sigmas(folder / "runs" / label, samples, corner)) for label in chosen(groups)]
    total = {name: sum(sigma[name] ** 2 for _, sigma in rows) for name in FIGURES}
    lines = [f"{'group':20s} {'vcm sigma':>10s} {'share':>7s} {'offset sigma':>13s} {'share':>7s}"]
    for label, sigma in rows:
        cells = [f"{sigma[name]:10.3f} {100 * sigma[name] ** 2 / total[name]:6.1f}%"
                 if total[name] > 0 else f"{sigma[name]:10.3f}     - " for name in FIGURES]
        lines.append(f"{label:20s} {cells[0]} {cells[1]:>21s}")
    lines.append(f"{'root sum of squares':20s} {math.sqrt(total['vcm_error_mv']):10.3f}"
                 f" {'':7s} {math.sqrt(total['offset_mv']):13.3f}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="vanlin.offset_shares")
    parser.add_argument("action", choices=("write", "run", "table", "summary"))
    parser.add_argument("folder")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--groups", default="", help="comma-separated groups, default all")
    args = parser.parse_args(argv[1:])
    groups = [group for group in args.groups.split(",") if group]
    try:
        if args.action == "write":
            for group, count in sorted(write(args.folder).items()):
                print(f"{group:20s} {count:5d} devices with mismatch")
            return 0
        if args.action == "run":
            return run(args.folder, args.samples, args.corner, args.jobs, groups)
        if args.action == "summary":
            print(summary(args.folder, args.samples, args.corner))
            return 0
        print(table(args.folder, args.samples, args.corner, groups))
        return 0
    except (OSError, ValueError) as error:
        print(f"offset shares: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
