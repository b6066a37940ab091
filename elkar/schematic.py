# SPICE schematic reader

import re
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "u": 1.0, "um": 1.0, "n": 1e-3, "nm": 1e-3, "m": 1e3, "mm": 1e3}


class SchematicError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict = field(default_factory=dict)


def length_um(text):
    """A width or length as written in a kit instance (microns, or with a unit suffix)."""
    match = NUMBER.match(text.strip().lower())
    if not match or match[2] not in SCALE:
        raise SchematicError(f"cannot read {text!r} as a length in um")
    return float(match[1]) * SCALE[match[2]]


def read(path):
    """{subcircuit name: (ports, [Instance])} from a SPICE file with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"no schematic at {path}")
    lines, circuits, current = [], {}, None
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    for number, line in enumerate(lines, 1):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            if current is not None or len(words) < 2:
                raise SchematicError(f"{path}: badly formed .subckt line: {line!r}")
            current = words[1]
            circuits[current] = ([word for word in words[2:] if "=" not in word], [])
        elif first == ".ends":
            if current is None:
                raise SchematicError(f"{path}: .ends with no .subckt")
            current = None
        elif first[0] == "x":
            if current is None:
                raise SchematicError(f"{path}: instance outside a subcircuit: {line!r}")
            positional = [word for word in words[1:] if "=" not in word]
            pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
            if len(positional) < 2 or any(not key or not value for key, value in pairs):
                raise SchematicError(f"{path}: cannot read the instance line {line!r}")
            circuits[current][1].append(Instance(words[0], positional[:-1], positional[-1], {key.lower(): value for key, value in pairs}))
        elif first.startswith("."):
            continue
        else:
            raise SchematicError(f"{path}: unexpected line {line!r}; the cells hold only subcircuits of kit devices and cells")
    if current is not None:
        raise SchematicError(f"{path}: .subckt {current} has no .ends")
    if not circuits:
        raise SchematicError(f"{path}: no subcircuit found")
    return circuits
