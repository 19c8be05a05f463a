"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic extracts every finger of the drawn core as its own transistor, about a
thousand PSP instances where the schematic has about sixty, and each operating
point and AC point then costs about twenty times as much. With capacitance
only extracted, fingers that share drain, gate, source and bulk lie between
the same nodes, so one device of the summed width, ng the number of fingers,
and the summed junction areas and perimeters carries the same currents and
charges. A finger whose drain and source are swapped is the same device.
Every capacitor and resistor is kept as Magic wrote it.

Each merged group is m fingers of the average finger (m passes straight to
the kit's PSP model, so each finger keeps its own width and junctions), and
the kit scales its mismatch by the summed area, as for the schematic device.
Where the schematic of the core has a transistor between the same nets, the
group takes that transistor's hierarchical name (xota.xm3), so that a bench
probes the same device in both views.

    python3 -m vanlin.merge_fingers IN.spice OUT.spice [SCHEMATIC.sp ...]

The schematic files are the core and its blocks (netlist/core.sp and the
files of the subcircuits that it calls).

    python3 -m vanlin.merge_fingers --split IN.spice OUT.spice SCHEMATIC.sp ...

keeps every finger its own transistor, in Magic's order, so that a seed draws
the same mismatch numbers as for Magic's own netlist. The kit draws the
length and width offsets once per instance without scaling them by its size,
so only this netlist has the layout's mismatch statistics. Each finger is
named after its schematic transistor with an index (xota.xm3.1 to
xota.xm3.72) and turned so that its drain is the schematic's drain; fingers
with no schematic transistor (dummies) keep Magic's names.

The output is generated; it says so in its first line.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """A SPICE number with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    """Join '+' continuation lines to the line they continue."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """Terminals, model and parameters of a transistor line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"unreadable parameter '{field}' in: {line}")
        key, val = field.split("=", 1)
        params[key.lower()] = val
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"transistor without {key}: {line}")
    return fields[0], fields[1:5], fields[5], params


def subcircuits(text):
    """Ports and element lines of each subcircuit in a netlist."""
    cells, name = {}, None
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1].lower()
            cells[name] = {"ports": fields[2:], "lines": []}
        elif fields[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name]["lines"].append(fields)
    return cells


def extracted_cell(text):
    """Name of the first subcircuit of an extracted netlist."""
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            return fields[1].lower()
    raise ValueError("no subcircuit in the extracted netlist")


def schematic_names(text, top="core"):
    """Device keys of the flattened schematic, mapped to hierarchical names.

    A net inside a called block is named as Magic names it (xota_tail); a
    port takes the net of the level above. A transistor of the top cell
    itself keeps its own name and nets (xm1 of the bias block).
    """
    cells = subcircuits(text)
    if top not in cells:
        raise ValueError(f"no subcircuit {top} in the schematic")
    names = {}

    def add(name, model, d, g, s, b, params):
        length = dict(f.split("=", 1) for f in params if "=" in f)["l"]
        key = device_key(model, d, g, s, b, length)
        if key in names:
            raise ValueError(f"two schematic transistors between the same nets: {key}")
        names[key] = (name, d, s)

    for fields in cells[top]["lines"]:
        if len(fields) >= 6 and fields[5] in MOS_MODELS:
            add(fields[0].lower(), fields[5], *fields[1:5], fields[6:])
            continue
        cell = fields[-1].lower()
        if not fields[0].upper().startswith("X") or cell not in cells:
            continue
        inst = fields[0].lower()
        ports = {p.lower(): n for p, n in zip(cells[cell]["ports"], fields[1:-1])}
        net = lambda n: ports.get(n.lower(), f"{inst}_{n}")
        for dev in cells[cell]["lines"]:
            if len(dev) < 6 or dev[5] not in MOS_MODELS:
                continue
            add(f"{inst}.{dev[0].lower()}", dev[5], *(net(n) for n in dev[1:5]), dev[6:])
    return names


def device_key(model, d, g, s, b, length):
    """What makes two fingers parallel: model, drain-source pair, gate, bulk, length."""
    return (model, tuple(sorted((d.lower(), s.lower()))), g.lower(), b.lower(), value(length))


def merge(text, names=None):
    """Return the netlist with parallel fingers merged, and the counts.

    A finger's drain area and perimeter belong to its drain net and its
    source's to its source net, whichever way round it was drawn.
    """
    out, groups, order = [], {}, []
    fingers = 0
    for line in logical_lines(text):
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            if line.lower().startswith(".ends"):
                out[-1:-1] = [("MOS", key) for key in order]
                order = []
            continue
        name, (d, g, s, b), model, params = mos
        fingers += 1
        if "m" in params:
            raise ValueError(f"extracted transistor with m: {line}")
        key = device_key(model, d, g, s, b, params["l"]) + (params.get("pre_layout"),)
        if key not in groups:
            groups[key] = {"name": name, "nodes": [d, g, s, b], "model": model, "w": 0.0,
                           "count": 0, "area": {}, "perim": {}, "params": params}
            order.append(key)
        group = groups[key]
        group["w"] += value(params["w"]) * int(params.get("ng", "1"))
        group["count"] += int(params.get("ng", "1"))
        for net, area, perim in ((d, "ad", "pd"), (s, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(params.get(area, "0"))
            group["perim"][net] = group["perim"].get(net, 0.0) + value(params.get(perim, "0"))
    if order:
        raise ValueError("transistors outside a subcircuit")
    names = dict(names or {})
    lines = ["* generated by vanlin.merge_fingers from Magic's extraction: "
             "parallel fingers merged, capacitors and resistors as extracted"]
    for item in out:
        if not isinstance(item, tuple):
            lines.append(item)
            continue
        group = groups[item[1]]
        d, g, s, b = group["nodes"]
        key = device_key(group["model"], d, g, s, b, group["params"]["l"])
        if key in names:
            group["name"], sch_d, _ = names.pop(key)
            if sch_d.lower() != d.lower():
                d, s = s, d
        count = group["count"]
        if d == s:
            area = {"ad": group["area"][d] / 2, "as": group["area"][d] / 2}
            perim = {"pd": group["perim"][d] / 2, "ps": group["perim"][d] / 2}
        else:
            area = {"ad": group["area"][d], "as": group["area"][s]}
            perim = {"pd": group["perim"][d], "ps": group["perim"][s]}
        each = [f"w={group['w'] / count:.6g}"]
        each += [f"{k}={v / count:.6g}" for k, v in (*area.items(), *perim.items())]
        extra = [f"{k}={v}" for k, v in group["params"].items()
                 if k not in ("w", "ng", "ad", "as", "pd", "ps")]
        lines.append(" ".join([group["name"], d, g, s, b, group["model"]] + each
                              + [f"m={count}"] + extra))
    if names:
        raise ValueError("schematic transistors with no drawn match: "
                         + ", ".join(sorted(n for n, _, _ in names.values())))
    return "\n".join(lines) + "\n", fingers, len(groups)


def split(text, names):
    """Return the netlist with every finger named after its schematic
    transistor, and the counts of fingers and of named transistors.
    """
    lines = ["* generated by vanlin.merge_fingers from Magic's extraction: "
             "fingers renamed, capacitors and resistors as extracted"]
    index, fingers, inside = {}, 0, False
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
        elif lowered.startswith(".ends"):
            inside = False
        mos = parse_mos(line)
        if mos is None:
            lines.append(line)
            continue
        if not inside:
            raise ValueError("transistors outside a subcircuit")
        name, (d, g, s, b), model, params = mos
        fingers += 1
        if "m" in params or int(params.get("ng", "1")) != 1:
            raise ValueError(f"extracted transistor of more than one finger: {line}")
        key = device_key(model, d, g, s, b, params["l"])
        if key in names:
            base, sch_d, _ = names[key]
            index[key] = index.get(key, 0) + 1
            name = f"{base}.{index[key]}"
            if sch_d.lower() != d.lower():
                d, s = s, d
                params = OrderedDict((swap_side(k), v) for k, v in params.items())
        fields = [name, d, g, s, b, model] + [f"{k}={v}" for k, v in params.items()]
        lines.append(" ".join(fields))
    if missing := sorted(names[key][0] for key in names.keys() - index.keys()):
        raise ValueError("schematic transistors with no drawn match: " + ", ".join(missing))
    return "\n".join(lines) + "\n", fingers, len(index)


def swap_side(key):
    """The junction parameter of the other side of a turned finger."""
    return {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key)


def main(argv):
    arguments = argv[1:]
    splitting = bool(arguments) and arguments[0] == "--split"
    if splitting:
        arguments = arguments[1:]
    if len(arguments) < (3 if splitting else 2):
        print("usage: python3 -m vanlin.merge_fingers [--split] IN.spice OUT.spice "
              "[SCHEMATIC.sp ...]", file=sys.stderr)
        return 2
    source, target = arguments[:2]
    names = None
    if len(arguments) > 2:
        schematic = ""
        for path in arguments[2:]:
            with open(path) as handle:
                schematic += handle.read() + "\n"
    with open(source) as handle:
        netlist = handle.read()
    try:
        if len(arguments) > 2:
            names = schematic_names(schematic, extracted_cell(netlist))
        if splitting:
            text, fingers, devices = split(netlist, names)
        else:
            text, fingers, devices = merge(netlist, names)
    except ValueError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"no transistor in {source}", file=sys.stderr)
        return 1
    with open(target, "w") as handle:
        handle.write(text)
    if splitting:
        print(f"{target}: {fingers} fingers named after {devices} schematic transistors")
    else:
        print(f"{target}: {fingers} fingers merged into {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
