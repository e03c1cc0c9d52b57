"""SPICE netlist reading: subcircuits, instances and capacitor plates."""

import re
from pathlib import Path


def logical_lines(text):
    """Return the netlist's lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"a continuation line opens the netlist: '{stripped}'")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.lines = []


def subcircuits(text):
    """Return {name: Subcircuit} of every .subckt in the text, names in lower case."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current.name} has no .ends before {words[1]}")
            if len(words) < 2:
                raise ValueError("a .subckt line has no name")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1].lower(), ports)
            continue
        if keyword == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            found[current.name] = current
            current = None
            continue
        if current is not None:
            current.lines.append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return found


def defined_names(path, seen=None):
    """Return the subcircuit names that a netlist file defines, through its .include lines."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return set()
    seen.add(path.resolve())
    text = path.read_text()
    names = set(subcircuits(text))
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".include" and len(words) > 1:
            included = Path(words[1].strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            names |= defined_names(included, seen)
    return names


def instance(line):
    """Return (name, nodes, model) of an X line; parameters are left out."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise ValueError(f"instance without a model: '{line}'")
    return words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower()


def primitives(cells, top):
    """Yield (path, nodes, model, line) of every instance of a model that the netlist
    does not define, below subcircuit top, with nodes named as at the top level.

    A node inside an instance that is no port of it is named path_node, as an
    extraction names the inner nets of a flattened instance.
    """
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")

    def walk(cell, path, names):
        for line in cell.lines:
            found = instance(line)
            if found is None:
                continue
            name, nodes, model = found
            mapped = [names.get(node, node) for node in nodes]
            if model in cells:
                child = cells[model]
                if len(child.ports) != len(mapped):
                    raise ValueError(f"{name} gives {model} {len(mapped)} nodes for "
                                     f"{len(child.ports)} ports")
                inner = dict(zip(child.ports, mapped))
                prefix = "_".join(part for part in (path + [name]) if part)
                for sub_line in child.lines:
                    sub = instance(sub_line)
                    if sub is not None:
                        for node in sub[1]:
                            inner.setdefault(node, f"{prefix}_{node}")
                yield from walk(child, path + [name], inner)
            else:
                yield ".".join(path + [name]), mapped, model, line

    yield from walk(cells[top], [], {})


def port_map(cells, top):
    """Return {inner net name: top-level net} for the ports of every instance in top,
    such as xoos1_rst: rst2."""
    mapped = {}
    for line in cells[top].lines:
        found = instance(line)
        if found is None:
            continue
        name, nodes, model = found
        if model in cells and len(cells[model].ports) == len(nodes):
            for port, node in zip(cells[model].ports, nodes):
                mapped[f"{name}_{port}"] = node
    return mapped


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text, line=""):
    """Return a SPICE number such as 9.95u or 1.2e-5."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum])?", text.lower())
    if not match:
        raise ValueError(f"cannot read the number '{text}' in '{line}'")
    scale = 1e6 if match.group(2) == "meg" else SCALE.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def plate_units(text, cell):
    """Return {plate net: [(w, l, m) in metres]} of the cap_cmim units in a subcircuit,
    grouped by the net of their first terminal (the top plate)."""
    cells = subcircuits(text)
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell}")
    plates = {}
    for line in cells[cell].lines:
        found = instance(line)
        if found is None or found[2] != "cap_cmim":
            continue
        values = {}
        for key, value in re.findall(r"\b([wlm])=(\S+)", line.lower()):
            values[key] = number(value, line)
        if not {"w", "l"} <= set(values):
            raise ValueError(f"cannot read the size of '{line}'")
        multiple = values.get("m", 1.0)
        for key in ("w", "l"):
            if not 1e-7 < values[key] < 1e-3:
                raise ValueError(f"{key} of '{line}' is not a size in metres or microns")
        plates.setdefault(found[1][0], []).append((values["w"], values["l"], multiple))
    if not plates:
        raise ValueError(f"no cap_cmim in subcircuit {cell}")
    return plates
