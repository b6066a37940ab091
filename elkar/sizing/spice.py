# ngspice decks and raw files

import re
import subprocess
from pathlib import Path

import numpy as np

from .errors import OutputError, SimulationError
from .kit import DEVICE, PDEVICE

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NAMES_PER_LINE = 8
PLOT_NAMES = {"op": "Operating Point", "dc": "DC transfer characteristic"}


def device_vector(instance, parameter):
    """Raw-file name of an internal parameter of one kit transistor instance."""
    return f"@m.{instance.lower()}.m{DEVICE}[{parameter}]"


def kit_nfet(instance, drain, gate, source, width_um, length_um, bulk="0"):
    return f"{instance} {drain} {gate} {source} {bulk} {DEVICE} w={width_um:g} l={length_um:g} nf=1"


def kit_pfet(instance, drain, gate, source, width_um, length_um, bulk="vdd"):
    return f"{instance} {drain} {gate} {source} {bulk} {PDEVICE} w={width_um:g} l={length_um:g} nf=1"


class Deck:
    def __init__(self, title, kit, section, temperature_c, seed=None):
        self.title = title
        self.kit = kit
        self.section = section
        self.temperature_c = temperature_c
        self.seed = seed
        self.lines = []
        self.saved = []

    def add(self, *lines):
        self.lines.extend(lines)

    def save(self, *vectors):
        self.saved.extend(vectors)

    def text(self, analysis, raw_name):
        out = [
            self.title,
            f'.lib "{self.kit.library}" {self.section}',
            f".temp {self.temperature_c:g}",
        ]
        if self.seed is not None:
            out.append(f".option seed={self.seed}")
        out += self.lines

        # spread the save list over continuation lines
        if self.saved:
            for start in range(0, len(self.saved), NAMES_PER_LINE):
                chunk = " ".join(self.saved[start:start + NAMES_PER_LINE])
                out.append((".save " if start == 0 else "+ ") + chunk)

        out += [".control", analysis, "set filetype=ascii", f"write {raw_name}", ".endc", ".end"]
        return "\n".join(out) + "\n"

    def run(self, folder, name, analysis="op", points=None):
        """Run the deck in its own folder and return the parsed raw file."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck_path = folder / f"{name}.sp"
        raw_path = folder / f"{name}.raw"
        log_path = folder / f"{name}.log"
        deck_path.write_text(self.text(analysis, raw_path.name))
        if raw_path.exists():
            raw_path.unlink()

        try:
            result = subprocess.run(
                ["ngspice", "-b", deck_path.name],
                cwd=folder, capture_output=True, text=True, errors="replace",
            )
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not on PATH") from error
        log_path.write_text(result.stdout + result.stderr)

        # reject failed runs
        if result.returncode != 0 or not raw_path.exists():
            tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-12:])
            raise SimulationError(
                f"ngspice run {deck_path} failed (exit {result.returncode}, raw file "
                f"{'written' if raw_path.exists() else 'missing'}):\n{tail}"
            )
        fatal = [line for line in (result.stdout + result.stderr).splitlines()
                 if re.match(r"\s*(error|fatal)\b", line, re.I) or "aborted" in line.lower()]
        if fatal:
            raise SimulationError(f"ngspice run {deck_path} reported: {fatal[0].strip()}")

        raw = read_raw(raw_path)
        kind = analysis.split()[0].lower()
        if kind in PLOT_NAMES and raw.plot != PLOT_NAMES[kind]:
            raise OutputError(f"{raw_path} holds plot {raw.plot!r}, expected {PLOT_NAMES[kind]!r}")
        if points is not None and raw.values.shape[0] != points:
            raise OutputError(f"{raw_path} holds {raw.values.shape[0]} points, expected {points}")
        missing = [vector for vector in self.saved if vector.lower() not in raw.index]
        if missing:
            raise OutputError(f"{raw_path} lacks {len(missing)} saved vectors, first {missing[0]}")
        return raw


class Raw:
    def __init__(self, path, plot, names, values):
        self.path = path
        self.plot = plot
        self.names = names
        self.values = values
        self.index = {name: position for position, name in enumerate(names)}

    def vector(self, name):
        key = name.lower()
        if key not in self.index:
            raise OutputError(f"{self.path} has no vector {name}")
        return self.values[:, self.index[key]]

    def scalar(self, name):
        return float(self.vector(name)[0])

    @property
    def scale(self):
        return self.values[:, 0]


def _plain_name(name):
    # ngspice wraps saved device parameters as v(@...) or i(@...)
    match = re.fullmatch(r"[vi]\((@.*)\)", name)
    return (match.group(1) if match else name).lower()


def read_raw(path):
    """Parse an ngspice ASCII raw file, refusing any line that does not fit the format."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"ngspice result {path} is missing")
    lines = path.read_text(errors="replace").splitlines()

    # read the header
    header = {}
    position = 0
    while position < len(lines) and lines[position].strip() != "Variables:":
        line = lines[position]
        if ":" not in line:
            raise OutputError(f"{path} line {position + 1} is garbled: {line!r}")
        key, value = line.split(":", 1)
        header[key.strip()] = value.strip()
        position += 1
    if position == len(lines):
        raise OutputError(f"{path} has no variable list")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise OutputError(f"{path} header lacks a valid variable or point count") from error
    if header.get("Flags", "real") != "real":
        raise OutputError(f"{path} holds {header['Flags']} data, expected real")

    # read the variable list
    names = []
    for offset in range(count):
        number = position + 1 + offset
        fields = lines[number].split() if number < len(lines) else []
        if len(fields) != 3 or fields[0] != str(offset):
            text = lines[number] if number < len(lines) else "<end of file>"
            raise OutputError(f"{path} line {number + 1} is garbled: {text!r}")
        names.append(_plain_name(fields[1]))
    position += 1 + count
    if position >= len(lines) or lines[position].strip() != "Values:":
        raise OutputError(f"{path} has no value section after its {count} variables")

    # read the values, one point after another
    values = []
    for number in range(position + 1, len(lines)):
        line = lines[number]
        if not line.strip():
            continue
        fields = line.split()
        expected = 2 if len(values) % count == 0 else 1
        try:
            if len(fields) != expected:
                raise ValueError
            if expected == 2 and int(fields[0]) != len(values) // count:
                raise ValueError
            values.append(float(fields[-1]))
        except ValueError:
            raise OutputError(f"{path} line {number + 1} is garbled: {line!r}") from None
    if len(values) != count * points:
        raise OutputError(
            f"{path} holds {len(values)} values where its header promises {count * points}, so the run output is cut short"
        )
    array = np.array(values, dtype=float).reshape(points, count)
    if not np.all(np.isfinite(array)):
        raise OutputError(f"{path} holds values that are not finite")
    return Raw(path, header.get("Plotname", ""), names, array)
