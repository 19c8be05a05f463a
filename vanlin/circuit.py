# ------------------------------------------------------------------------------
# circuit.py    netlist reader and node names of the whole circuit
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

MOS_MODELS      = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd", "rhigh")
LINEAR_MODELS   = ("cap_cmim", "cparasitic")
GROUND          = ("0", "gnd")


class NetlistError(ValueError):
    """A netlist that can't be read as the model needs it."""


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Element:
    """A transistor or resistor of the kit, with its nodes as ngspice names them."""
    name: str          # hierarchical, as in @n.NAME.nsg13_hv_nmos
    model: str
    nodes: tuple       # d g s b, or plus minus body
    params: dict

    @property
    def is_mos(self):
        return self.model in MOS_MODELS

    @property
    def is_pmos(self):
        return self.model == "sg13_hv_pmos"

    def probe(self, quantity):
        """The ngspice vector of a device quantity (ids, gm, cjd, delvto...)."""
        if not self.is_mos:
            raise NetlistError(f"{self.name} is not a transistor")
        return f"@n.{self.name}.n{self.model}[{quantity}]"

    def model_probe(self, parameter):
        """The ngspice vector of a parameter of the transistor's model card."""
        if not self.is_mos:
            raise NetlistError(f"{self.name} is not a transistor")
        card = self.model.replace("sg13_", "sg13g2_") + "_psp"
        return f"@{self.name}:{card}[{parameter}]"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.lower().splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped.split(" $")[0].split(";")[0].strip())
    return lines


def read_subcircuits(text):
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends with no subcircuit open")
            cells[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} is never closed")
    return cells


def split_instance(line):
    """Return (name, nodes, model, params) of an X line."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"instance with no nodes: {line!r}")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
    return words[0], tuple(positional[:-1]), positional[-1], params


# ------------------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------------------

def elements(cells, top, instance, top_nodes):
    """Every kit transistor and rppd below one instance of a subcircuit.

    top_nodes are the nodes of that instance's line in the deck. Ports are
    followed up to the deck, so each node is named as ngspice saves it.
    """
    found = []

    def walk(cell_name, path, port_map):
        cell = cells.get(cell_name)
        if cell is None:
            raise NetlistError(f"subcircuit {cell_name} is not in the netlist")
        if len(port_map) != len(cell.ports):
            raise NetlistError(f"{path}: {len(port_map)} nodes for {len(cell.ports)} ports")
        mapping = dict(zip(cell.ports, port_map))

        def resolve(node):
            if node in GROUND:
                return "0"
            if node in mapping:
                return mapping[node]
            return f"{path}.{node}"

        for line in cell.lines:
            if not line.startswith("x"):
                continue
            name, nodes, model, params = split_instance(line)
            global_nodes = tuple(resolve(node) for node in nodes)
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise NetlistError(f"{name}: a transistor needs four nodes")
                found.append(Element(f"{path}.{name}", model, global_nodes, params))
            elif model in RESISTOR_MODELS:
                if len(nodes) != 3:
                    raise NetlistError(f"{name}: a resistor needs three nodes")
                found.append(Element(f"{path}.{name}", model, global_nodes, params))
            elif model in cells:
                walk(model, f"{path}.{name}", list(global_nodes))
            elif model not in LINEAR_MODELS:
                raise NetlistError(f"{path}.{name}: {model} is neither a cell nor a kit device")

    walk(top, instance, [node if node not in GROUND else "0" for node in top_nodes])
    return found


def node_vector(node):
    """The ngspice vector of a node voltage, ground included."""
    return "0" if node == "0" else f"v({node})"


SAFE = re.compile(r"[^a-z0-9_]")


def safe_name(name):
    """A name that ngspice accepts as a source or vector name."""
    return SAFE.sub("_", name.lower())
