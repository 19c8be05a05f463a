# ------------------------------------------------------------------------------
# noise_parts.py    output noise of the noise_parts bench by device group
# ------------------------------------------------------------------------------

import csv
import fnmatch
import os
import re
import sys
from pathlib import Path

import numpy as np

from vanlin.merge_fingers import subcircuits

ROOT = Path(__file__).resolve().parents[1]

DENSITY_FILE = "noise_parts_density.raw"
TOTAL_FILE   = "noise_parts_total.raw"
CELLS_FILE   = "cells.spice"
TABLE_FILE   = "noise_parts.csv"
SCHEMATICS   = ("netlist/core.sp", "netlist/ota.sp", "netlist/cmfb.sp")

SPOT_HZ   = 1e6
TOLERANCE = 0.01

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# Paths are those of the whole circuit below the bench's Xdut, with the
# extracted rppd segments of the core renamed to their schematic resistor.
# The first group that matches takes the device.

GROUPS = [
    ("pair",       "input pair M1, M2",          ["xcore.xota.xm1", "xcore.xota.xm2"]),
    ("tail",       "tail M3",                    ["xcore.xota.xm3"]),
    ("top",        "top sources",                ["xcore.xota.xmtp", "xcore.xota.xmtn"]),
    ("topcasc",    "top cascodes",               ["xcore.xota.xmcp", "xcore.xota.xmcn"]),
    ("ncasc",      "NMOS cascodes",              ["xcore.xota.xmcasp", "xcore.xota.xmcasn"]),
    ("fixedsink",  "fixed sinks",                ["xcore.xota.xmsfp", "xcore.xota.xmsfn"]),
    ("cmfbsink",   "CMFB sinks",                 ["xcore.xota.xmscp", "xcore.xota.xmscn"]),
    ("m4",         "output M4",                  ["xcore.xota.xm4p", "xcore.xota.xm4n"]),
    ("m5",         "output M5",                  ["xcore.xota.xm5p", "xcore.xota.xm5n"]),
    ("otabias",    "OTA bias branches",          ["xcore.xota.xmbp", "xcore.xota.xmb5",
                                                  "xcore.xota.xmn5c", "xcore.xota.xmn5",
                                                  "xcore.xota.xmsa", "xcore.xota.xmsb",
                                                  "xcore.xota.xmsn", "xcore.xota.xrcas",
                                                  "xcore.xota.xmrc", "xcore.xota.xmr"]),
    ("cmload",     "CM load on the M4 gates",    ["xcore.xota.xmlp", "xcore.xota.xmln",
                                                  "xcore.xota.xrlp", "xcore.xota.xrln"]),
    ("sense",      "CMFB sense resistors",       ["xcore.xcmfb.xrsp", "xcore.xcmfb.xrsn"]),
    ("cmfb",       "CMFB amplifier",             ["xcore.xcmfb.*"]),
    ("bias",       "bias block",                 ["xbias.*"]),
    ("resistors",  "R1, R2 and source",          ["xfeedback.xr1p*", "xfeedback.xr1n*",
                                                  "xfeedback.xr2p*", "xfeedback.xr2n*",
                                                  "rsp", "rsn"]),
    ("other",      "everything else",            ["*"]),
]

# Generators of the kit's PSP and r3_cmc models and of ngspice's resistor.
# Shot generators are counted with the thermal part.
FLICKER_SOURCES = {"flicker", "1overf", "body 1/f noise"}
THERMAL_SOURCES = {
    "idid", "ididedge", "igig", "igs", "igd", "ibs", "ibd",
    "rgate", "rbulk", "rwell", "rsource", "rdrain", "rjuns", "rjund",
    "thermal", "body thermal noise",
    "end 1 resistance thermal noise", "end 2 resistance thermal noise",
    "end 1 parasitic shot noise", "end 2 parasitic shot noise",
}


class NoiseError(Exception):
    pass


# ------------------------------------------------------------------------------
# ngspice ASCII raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Names and values (points x variables) of a real ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} is missing")
    lines = path.read_text().splitlines()

    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        if ":" in lines[index]:
            key, text = lines[index].split(":", 1)
            header[key.strip()] = text.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no variable or point count in its header") from None
    if header.get("Flags") != "real":
        raise NoiseError(f"{path}: flags '{header.get('Flags')}', a real plot is needed")

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split("\t")
        if len(fields) < 4 or fields[1] != str(len(names)):
            raise NoiseError(f"{path}: unreadable variable line '{line}'")
        name = fields[2]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    values_at = index + 1 + count
    if len(names) != count or values_at >= len(lines) or lines[values_at] != "Values:":
        raise NoiseError(f"{path}: {len(names)} of {count} variables, then no values")

    tokens = " ".join(lines[values_at + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: points out of order")
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    return names, table[:, 1:]


def devices(names, prefix):
    """{device: [(generator, column), ...]} from the vectors after prefix.

    ngspice lists each device's total (generator "") followed by its
    generators, whose names add an underscore and the generator's name. PSP
    names two of its generators "flicker", so a name may repeat.
    """
    found, current = {}, None
    for column, name in enumerate(names):
        if not name.startswith(prefix) or name[len(prefix):] == "spectrum":
            continue
        name = name[len(prefix):]
        if current is not None and name.startswith(current + "_"):
            found[current].append((name[len(current) + 1:], column))
        else:
            current = name
            found[current] = [("", column)]
    return found


def kind(source):
    if source in FLICKER_SOURCES:
        return "flicker"
    if source in THERMAL_SOURCES:
        return "thermal"
    raise NoiseError(f"noise generator '{source}' is neither thermal nor flicker")


# ------------------------------------------------------------------------------
# Device names
# ------------------------------------------------------------------------------

def path_of(device):
    """Instance path below Xdut of an ngspice noise device name.

    An OSDI model (n.xdut.xcore.xota.xm1.nsg13_hv_pmos) sits inside the kit's
    subcircuit, whose path is kept. A plain resistor (r.xdut.xcore.rfloat0)
    keeps its own name, and a bench element (rsp) has no path.
    """
    parts = device.split(".")
    if len(parts) == 1:
        return device
    letter, parts = parts[0], parts[1:]
    if parts[0] == "xdut":
        parts = parts[1:]
    if letter == "n":
        parts = parts[:-1]
    if not parts:
        raise NoiseError(f"no instance path in device name '{device}'")
    return ".".join(parts)


def resistor_names(simulated, schematic, top="core", prefix="xcore"):
    """Schematic names of the extracted rppd segments of the core.

    Magic cuts each rppd into segments joined by nets that meet two segments
    and no transistor. A chain of segments is named by its two end nets,
    which the schematic resistor shares (a port by the core's net, an inner
    net as xcmfb_sense).
    """
    drawn = subcircuits(simulated).get(top)
    cells = subcircuits(schematic)
    if drawn is None or top not in cells:
        raise NoiseError(f"no subcircuit {top} in the simulated or the schematic netlist")

    # schematic resistors by their end nets
    wanted = {}
    for fields in cells[top]["lines"]:
        cell = fields[-1].lower()
        if not fields[0].lower().startswith("x") or cell not in cells:
            continue
        inst = fields[0].lower()
        ports = {p.lower(): n.lower() for p, n in zip(cells[cell]["ports"], fields[1:-1])}
        for line in cells[cell]["lines"]:
            if len(line) >= 5 and line[4].lower() == "rppd":
                ends = frozenset(ports.get(n.lower(), f"{inst}_{n.lower()}") for n in line[1:3])
                wanted[ends] = f"{prefix}.{inst}.{line[0].lower()}"

    # drawn segments and their joints
    segments = {}
    counts = {}
    for line in drawn["lines"]:
        nets = [n.lower() for n in line[1:3]]
        if len(line) >= 5 and line[4].lower() == "rppd":
            segments[line[0].lower()] = nets
            for net in nets:
                counts[net] = counts.get(net, 0) + 1
        elif len(line) >= 6 and line[5].lower().startswith("sg13_"):
            for net in line[1:5]:
                counts[net.lower()] = counts.get(net.lower(), 0) + 100
    ports = {p.lower() for p in drawn["ports"]}
    joints = {net for net, count in counts.items() if count == 2 and net not in ports}

    # chains
    names, seen = {}, set()
    for start in segments:
        if start in seen:
            continue
        chain, ends, queue = [], [], [start]
        while queue:
            segment = queue.pop()
            if segment in seen:
                continue
            seen.add(segment)
            chain.append(segment)
            for net in segments[segment]:
                if net in joints:
                    queue += [s for s, nets in segments.items() if net in nets and s not in seen]
                else:
                    ends.append(net)
        if len(ends) != 2 or frozenset(ends) not in wanted:
            raise NoiseError(f"rppd segments {', '.join(sorted(chain))} between "
                             f"{', '.join(sorted(ends))} match no schematic resistor")
        name = wanted.pop(frozenset(ends))
        names.update({f"{prefix}.{segment}": name for segment in chain})
    if segments and wanted:
        raise NoiseError("schematic resistors with no drawn segment: "
                         + ", ".join(sorted(wanted.values())))
    return names


def group_of(path):
    for key, _, patterns in GROUPS:
        if any(fnmatch.fnmatchcase(path, pattern) for pattern in patterns):
            return key
    raise NoiseError(f"device {path} is in no group")


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def corner_hz(frequency, flicker, thermal):
    """Where the flicker density falls to the thermal one, log-interpolated."""
    above = flicker > thermal
    if not above[0]:
        return 0.0
    if above.all():
        return float("inf")
    index = int(np.argmin(above))
    ratio = np.log(flicker / thermal)
    step = ratio[index - 1] / (ratio[index - 1] - ratio[index])
    low, high = np.log(frequency[index - 1]), np.log(frequency[index])
    return float(np.exp(low + step * (high - low)))


def analyse(density_raw, total_raw, renames=None):
    """Figures of each group and of the whole, from the two raw files."""
    renames = renames or {}
    names, density = density_raw
    total_names, integrated = total_raw
    if names[0] != "frequency":
        raise NoiseError("the density file has no frequency scale")
    frequency = density[:, 0]
    spot = np.flatnonzero(np.abs(frequency / SPOT_HZ - 1) < 1e-9)
    if len(spot) != 1:
        raise NoiseError("the density file has no point at 1 MHz")
    spot = int(spot[0])

    # The total plot has no scale, so ngspice writes one of its generators
    # first, out of order. Its columns are found by name, repeats in order.
    by_density = devices(names, "onoise_")
    if not by_density:
        raise NoiseError("the density file holds no device")
    columns = {}
    for column, name in enumerate(total_names):
        columns.setdefault(name, []).append(column)
    by_total = {}
    for device, sources in by_density.items():
        by_total[device] = []
        for source, _ in sources:
            name = "onoise_total_" + device + ("_" + source if source else "")
            taken = sum(1 for s, _ in by_total[device] if s == source)
            if len(columns.get(name, [])) <= taken:
                raise NoiseError(f"{name} is missing from the total file")
            by_total[device].append((source, columns[name][taken]))
    listed = sum(len(sources) for sources in by_total.values())
    if listed != sum(1 for name in total_names if name.startswith("onoise_total_")):
        raise NoiseError("the total file holds generators that the density file lacks")

    for wanted, where in (("onoise_spectrum", names), ("onoise_total", total_names)):
        if wanted not in where:
            raise NoiseError(f"{wanted} is missing")
    spectrum = density[:, names.index("onoise_spectrum")]
    total = float(integrated[0, total_names.index("onoise_total")])

    groups = {key: {"power": 0.0, "flicker": 0.0, "thermal": 0.0, "devices": [],
                    "density": np.zeros(len(frequency)),
                    "flicker_density": np.zeros(len(frequency)),
                    "thermal_density": np.zeros(len(frequency))}
              for key, _, _ in GROUPS}

    for device, sources in by_density.items():
        path = renames.get(path_of(device), path_of(device))
        if device.endswith(".nr1") and re.fullmatch(r"x\d+", path.rsplit(".", 1)[-1]):
            raise NoiseError(f"rppd {path} keeps its layout name")
        group = groups[group_of(path)]
        group["devices"].append(path)

        # ngspice's integrated total of a PSP or r3_cmc device is not the sum
        # of its generators, so devices are summed from the generators
        power, summed_density = 0.0, np.zeros(len(frequency))
        for (source, column), (_, total_column) in zip(sources[1:], by_total[device][1:]):
            share = kind(source)
            group[share] += integrated[0, total_column] ** 2
            group[share + "_density"] += density[:, column] ** 2
            power += integrated[0, total_column] ** 2
            summed_density += density[:, column] ** 2
        check(f"generators of {device}", np.sqrt(summed_density), density[:, sources[0][1]])
        group["power"] += power
        group["density"] += summed_density

    parts_power = sum(group["power"] for group in groups.values())
    parts_density = sum(group["density"] for group in groups.values())
    check("sum of the parts", np.sqrt(parts_density), spectrum)
    check("sum of the parts", np.sqrt(parts_power), total)

    rows = []
    for key, label, _ in GROUPS:
        group = groups[key]
        rows.append({
            "group":        key,
            "label":        label,
            "devices":      len(group["devices"]),
            "uv":           1e6 * np.sqrt(group["power"]),
            "share_pct":    100 * group["power"] / parts_power,
            "nv":           1e9 * np.sqrt(group["density"][spot]),
            "thermal_uv":   1e6 * np.sqrt(group["thermal"]),
            "flicker_uv":   1e6 * np.sqrt(group["flicker"]),
            "thermal_nv":   1e9 * np.sqrt(group["thermal_density"][spot]),
            "flicker_nv":   1e9 * np.sqrt(group["flicker_density"][spot]),
            "corner_khz":   1e-3 * corner_hz(frequency, group["flicker_density"],
                                             group["thermal_density"])
                            if group["power"] > 0 else float("nan"),
        })
    flicker = sum(group["flicker"] for group in groups.values())
    thermal = sum(group["thermal"] for group in groups.values())
    whole = {
        "onoise_uv":  1e6 * total,
        "parts_uv":   1e6 * np.sqrt(parts_power),
        "nv":         1e9 * spectrum[spot],
        "thermal_uv": 1e6 * np.sqrt(thermal),
        "flicker_uv": 1e6 * np.sqrt(flicker),
        "corner_khz": 1e-3 * corner_hz(frequency,
                                       sum(g["flicker_density"] for g in groups.values()),
                                       sum(g["thermal_density"] for g in groups.values())),
    }
    return rows, whole


def check(what, parts, total):
    parts, total = np.atleast_1d(parts), np.atleast_1d(total)
    scale = np.maximum(np.abs(total), 1e-30)
    error = np.max(np.abs(parts - total) / scale)
    if not error <= TOLERANCE:
        raise NoiseError(f"{what}: {100 * error:.2f} % off the total")


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def corner_text(khz):
    if np.isnan(khz):
        return "-"
    if khz == 0:
        return "< 1 kHz"
    if np.isinf(khz):
        return "> 20 MHz"
    return f"{khz:.0f} kHz"


def table(rows, whole):
    head = (f"{'group':<26}{'uVrms':>8}{'share %':>9}{'nV/rtHz':>9}"
            f"{'thermal uV':>12}{'flicker uV':>12}{'1/f corner':>12}")
    lines = [head]
    for row in rows:
        lines.append(f"{row['label']:<26}{row['uv']:>8.2f}{row['share_pct']:>9.1f}{row['nv']:>9.2f}"
                     f"{row['thermal_uv']:>12.2f}{row['flicker_uv']:>12.2f}"
                     f"{corner_text(row['corner_khz']):>12}")
    lines.append(f"{'sum of the parts':<26}{whole['parts_uv']:>8.2f}{100.0:>9.1f}{whole['nv']:>9.2f}"
                 f"{whole['thermal_uv']:>12.2f}{whole['flicker_uv']:>12.2f}"
                 f"{corner_text(whole['corner_khz']):>12}")
    return "\n".join(lines)


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise NoiseError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    density_raw = read_raw(folder / DENSITY_FILE)
    total_raw = read_raw(folder / TOTAL_FILE)

    # extracted rppd segments carry layout names
    if not (folder / CELLS_FILE).is_file():
        raise NoiseError(f"{folder / CELLS_FILE} is missing")
    schematic = "\n".join((ROOT / name).read_text() for name in SCHEMATICS)
    renames = resistor_names((folder / CELLS_FILE).read_text(), schematic)

    rows, whole = analyse(density_raw, total_raw, renames)
    for name in ("parts_uv", "thermal_uv", "flicker_uv"):
        print(f"{name} = {whole[name]:.4f}")
    if 0 < whole["corner_khz"] < np.inf:
        print(f"corner_khz = {whole['corner_khz']:.1f}")
    for row in rows:
        for name in ("uv", "share_pct", "nv", "thermal_uv", "flicker_uv"):
            print(f"{row['group']}_{name} = {row[name]:.4f}")
    print(table(rows, whole))
    write_csv(folder / TABLE_FILE, rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NoiseError as error:
        print(f"noise_parts: {error}", file=sys.stderr)
        sys.exit(1)
