"""Flattening of a SPICE netlist down to its MOS devices"""

import os
import re
from dataclasses import dataclass

# Thin-oxide MOS of the kit, the only transistors the macro may hold
MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_latch",
    "sky130_fd_pr__special_nfet_pass",
    "sky130_fd_pr__special_pfet_pass",
}

# Kit devices without a gate, which the scan passes over
OTHER_DEVICES = re.compile(r"^sky130_fd_pr__(cap_mim_m3_[12]|diode_\w+|res_\w+)$")
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


@dataclass
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def terminals(self):
        return {"d": self.drain, "g": self.gate, "s": self.source, "b": self.body}


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list


def logical_lines(text):
    """Join continuations, drop comments and control blocks, lower-case."""
    joined = []
    in_control = False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control or not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return [re.sub(r"\s*=\s*", "=", line).lower() for line in joined]


def read_text(path, pdk_root=None, root=None):
    """Read a deck and the project files that it includes, skipping kit model files.

    With root given, $ROOT in an include stands for it, as in the sign-off's run decks.
    """
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/nonexistent-kit-root")
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as handle:
        text = handle.read()
    pieces = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
        if match:
            target = match.group(1)
            if root is not None:
                target = target.replace("$ROOT", root)
            if not os.path.isabs(target):
                target = os.path.join(folder, target)
            if os.path.abspath(target).startswith(os.path.abspath(pdk_root)):
                continue
            if not os.path.exists(target):
                raise NetlistError(f"included file {target} is missing")
            pieces.append(read_text(target, pdk_root, root))
        else:
            pieces.append(line)
    return "\n".join(pieces)


def parse(text):
    """Return the top-level lines and the subcircuits of a netlist."""
    top, subckts = [], {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {tokens[1]} inside {current.name}")
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            current = Subckt(tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise NetlistError(".ends with no open .subckt")
            subckts[current.name] = current
            current = None
        elif tokens[0].startswith("."):
            continue
        elif current is not None:
            current.lines.append(tokens)
        else:
            top.append(tokens)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return top, subckts


def walk(text, on_instance=None, opaque=()):
    """Return every MOS of the netlist with full hierarchical node names.

    on_instance(path, model, ports) is called for every subcircuit instance,
    with its ports mapped to hierarchical node names. Instances of models that
    begin with a prefix in opaque are passed over without their definitions.
    """
    top, subckts = parse(text)
    devices = []

    def node_name(node, prefix, mapping):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        return prefix + node

    def descend(lines, prefix, mapping, depth):
        if depth > 30:
            raise NetlistError("subcircuit nesting deeper than 30 levels")
        for tokens in lines:
            kind = tokens[0][0]
            if kind == "x":
                plain = [token for token in tokens[1:] if "=" not in token]
                if not plain:
                    raise NetlistError(f"instance {tokens[0]} names no subcircuit")
                model, nodes = plain[-1], plain[:-1]
                nodes = [node_name(node, prefix, mapping) for node in nodes]
                path = prefix + tokens[0]
                if model in MOS_MODELS:
                    if len(nodes) != 4:
                        raise NetlistError(f"MOS {path} has {len(nodes)} nodes, not 4")
                    devices.append(Mos(path, model, *nodes))
                elif model.startswith(tuple(opaque)) and model not in subckts:
                    continue
                elif model.startswith("sky130_fd_pr__") and not OTHER_DEVICES.match(model):
                    raise NetlistError(f"{path} uses the kit device {model}, which the scan does not know")
                elif model in subckts:
                    child = subckts[model]
                    if len(child.ports) != len(nodes):
                        raise NetlistError(
                            f"{path} gives {len(nodes)} nodes to {model}, which has {len(child.ports)} ports")
                    ports = dict(zip(child.ports, nodes))
                    if on_instance is not None:
                        on_instance(path, model, ports)
                    descend(child.lines, path + ".", ports, depth + 1)
                elif not model.startswith("sky130_fd_pr__"):
                    raise NetlistError(f"{path} uses {model}, which is neither a subcircuit nor a kit device")
            elif kind == "m":
                if len(tokens) < 6:
                    raise NetlistError(f"MOS {tokens[0]} is short of nodes")
                if tokens[5] not in MOS_MODELS:
                    raise NetlistError(f"MOS {prefix + tokens[0]} uses the model {tokens[5]}, which the scan does not know")
                nodes = [node_name(node, prefix, mapping) for node in tokens[1:5]]
                devices.append(Mos(prefix + tokens[0], tokens[5], *nodes))

    descend(top, "", {}, 0)
    return devices


def flatten(text, opaque=()):
    """Return every MOS of the netlist with full hierarchical node names."""
    return walk(text, opaque=opaque)


def instances(text, models):
    """Return (path, model, ports) for every instance of the named subcircuits."""
    found = []

    def keep(path, model, ports):
        if model in models:
            found.append((path, model, ports))

    walk(text, keep)
    return found
